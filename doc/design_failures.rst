.. ----------------------------------------------------------------------------
.. design_failures.rst
.. Design failures met while building nerith
.. ----------------------------------------------------------------------------

=========================
nerith design failures
=========================

Each note gives the bench and corner where the failure showed, its cause and
the fix, or says plainly that it is not fixed yet. Figures are from the
schematic, run with ``signoff sim`` or a small deck of one block, unless a note
says they are from the extracted core.

1 Multiplier
============

1.1 Output sank from its initial condition (harvest, tt)
   The harvest deck starts near the settled output to save run time. With
   only the stage outputs set, the PMOS gate hold nodes started at 0 V, so
   every peak PMOS conducted both ways until its 5.7 Mohm feed recharged the
   gate. Fixed: the initial condition sets every gate, hold and pump node.

1.2 Input resistance far above its target (harvest, tt)
   A fundamental fit at a 0.6 V drive gave 14.6 kohm in parallel with 68 fF,
   against the 1.5 to 2.5 kohm of the budget. At the harvest operating point
   the schematic drew its power like 8.0 kohm. Three changes were measured on
   the schematic at tt, each with the match refitted to its own input
   (harvest deck extended to 6 us, input sampled through a 0 V source):

   - 16 um rectifiers with 250 um feeds (four times the generator current):
     6.3 kohm, 42.8% conversion, 30.5% efficiency against 33.4% for the
     drawn sizes.
   - 250 um feeds alone: 6.9 kohm and 46.3% conversion against 48.8%.
   - 12 um rectifiers, 2 um generators and 15 um pumps: 7.2 kohm and 34.5%
     efficiency, against 34.0% for 8 um rectifiers with the same pumps; 6 um
     rectifiers gave 32.4%.

   Wider devices and more generator current lower the input resistance a
   little but lose more in conversion than the coil gains. The 15 um pump
   was taken (7.1 kohm, 34.0%). Not fixed. The extracted core draws its power
   like 7.5 kohm in parallel with 105 fF, and the coil of the refitted match
   takes about 25% of the available power at tt, above the 20% of the budget.

1.3 Settled output above the device rating (harvest, every corner run)
   Into 240 kohm at -13 dBm the output settles near 1.87 V, above the 1.8 V
   rating of the core devices. The extracted core with the refitted match
   settles at 1.910 V (tt), 1.969 V (ss_cold) and 1.794 V (ff_hot). Not
   fixed. In the whole circuit the limiter holds VDD lower.

1.4 Harvest not settled in 1 us (harvest, tt)
   From an initial condition of 1.37 V the output still rose 12 mV in 100 ns,
   and the deck printed its not-settled error rather than a figure. Fixed: a
   5 us run from an initial condition nearer the settled level. On the
   extracted core the output settles with a time constant of about 3 us, and
   a start at 1.97 V passed the deck's 2 mV check at 1.921 V, 11 mV above the
   1.910 V of a 14 us run. The initial condition is now the 14 us state.

1.5 MIM spacing in the first drawing (signoff drc)
   The top-plate landings sat 1.3 um below their bottom plates and the two
   gate hold capacitors 1.3 um apart, so KLayout gave capm.2b (1.2 um from a
   bottom plate to other metal 3) and Magic gave capm.11 (1.34 um from capm
   to unrelated metal 3). Fixed: the landings are 2 um below the plates and
   the capacitors 1.8 um apart.

1.6 Resistor implants too close (signoff drc)
   With 1000 um feeds the two serpentines of a stage were 0.48 um apart at
   their URPM edges, where urpm.2 asks 0.84 um. Fixed: the second serpentine
   moved 0.5 um.

1.7 Extracted core on the old match (harvest, tt, extracted)
   With the match refitted on the schematic (104 nH, 0.224 pF) the extracted core
   gave 22.4% with 22.4% reflected. Its input capacitance is 105 fF rather
   than 71 fF. The extraction gives 17 fF from RF to VSS, 20 fF from RF to
   each pump node beside its capacitor, and 11 to 15 fF from each pump node
   to VSS. Fixed: the match was refitted on the extracted core (107.3 nH,
   0.182 pF).

1.8 False operating point of the start-up deck (startup, ss_cold, extracted)
   With the extracted core the start-up run at ss_cold began at VDD = -1.37 V
   and printed "VDD never built up". The initial operating point had found a
   false res_xhigh_po solution in the limiter (its degeneration resistor's
   ends at -8.0 and +4.8 V). The schematic core gives 0 V in the same deck,
   since only the order and splitting of equal devices differ in DC. Fixed: a
   nodeset of VDD at 0 V in the start-up deck, which gives 0 V at the initial
   point with the extracted core (operating point alone, signoff's start-up
   file).

2 Limiter
=========

2.1 Passive stack gain below one
   A three-diode nfet_01v8 stack into 0.74 Mohm reaches a largest sense gain
   of 0.25 between 0.5 and 2.0 V at tt (.dc of that stack alone). Fixed by the
   topology: the stack is fed through a resistor and drives the gate of a
   PMOS common-source stage, whose drain drives the pull-down and the shunt.

2.2 Knee above 1.9 V (limiter_loop, tt)
   The first cut of that topology, with two nfet_01v8 diodes of 4/1 um and a
   4 Mohm feed, drew only 0.13 uA at 1.75 V, and the clamp bench peaked at
   2.28 V at 0 dBm. The diodes ran at too high a current density. Fixed: two
   12/0.5 um lvt diodes on a 40 Mohm feed put the 25 uA point near 1.73 V,
   and the clamp bench then peaked at 1.72 V at tt.

2.3 Phase margin of 13 degrees at 250 uA (limiter_loop, tt)
   The shunt's transconductance at the largest current put the crossover at
   25 MHz, above the pole of the 0.57 Mohm gate node. Fixed: 2 kohm of source
   degeneration on the shunt and a 0.29 Mohm pull-down give 53 degrees at tt.

2.4 Knee moves by the whole window (limiter_loop, ss_cold)
   Two NMOS thresholds and one PMOS threshold move together from ff_hot to
   ss_cold, by about 0.45 V, which is the whole window between 1 uA at 1.3 V
   and 25 uA at 1.75 V. The knee is placed so that the leakage and idle rows
   hold, and ss_cold then takes only 0.19 uA at 1.75 V. Fixed: one long
   nfet_01v8 diode (0.42/15 um at 12 nA) replaces the two lvt diodes, and the
   pull-down is raised to 1.1 Mohm so that the shunt gate rises as an
   exponential of the PMOS current. The 25 uA point moves 85 mV from tt to
   ss_cold, and limiter_loop gives 0.074 uA at 1.5 V (tt) and 36.9 uA at
   1.75 V (ss_cold).

2.5 Shunt on during a fast supply ramp (limiter_loop ramp, every corner)
   On a 0 to 1.5 V ramp of 1 us the first design shunted 107 uA (tt), 53 uA
   (ss_cold) and 176 uA (ff_hot) below 1.3 V. The feed charges the sense
   node and its parasitic with a time constant of tens of microseconds, so
   the node stayed near VSS and the PMOS saw the whole supply. Fixed: a MIM
   capacitor from VDD to the sense node. The shunt now takes at most 2e-4 uA
   below 1.3 V on that ramp.

2.6 Overshoot at 0 dBm with the coupling capacitor alone (clamp, tt)
   With only a 1 pF capacitor from VDD to the sense node, the node rose with
   VDD during the 0 dBm rise (about 2.6 V/us) and drove the diode to
   microamps, so the shunt stayed off and VDD peaked at 2.35 V before
   settling at 1.63 V. Fixed: a second capacitor from the sense node to VSS
   sets the capacitive ratio to the diode's share of VDD at the knee (0.34).
   On a fast edge the node then lands at the diode voltage, neither below nor
   above it. The clamp bench peaks at 1.68 V (tt), 1.76 V (ss_cold) and
   1.59 V (ff_hot), within 12 mV of the settled value.

2.7 Phase margin of 17 degrees with a 1.7 Mohm pull-down (limiter_loop, every corner)
   With the sharper knee the loop crosses near 10 MHz at 100 uA, above the
   gate pole of 1.7 Mohm against about 15 fF. A capacitor from VDD to the
   gate would add a lead, but on a 1 us ramp it lifts the gate through the
   pull-down and switches the shunt on. Fixed: 1.1 Mohm, a 3/0.35 um shunt
   and 2.7 kohm of degeneration give 48.8 (tt), 47.5 (ss_cold) and 52.2 deg
   (ff_hot). A larger pull-down would sharpen the knee further but costs
   this margin (40.5 deg at 1.47 Mohm, ss_cold).

2.8 False operating points reported as a low loop gain (limiter_loop, tt and ss_cold)
   At 250 uA the feed stand-in has 2.5 kV of open-circuit voltage, and the
   operating point sometimes landed at -0.9 V or 110 V, where the deck
   printed "loop gain below 1" and went on. Fixed: the operating point starts
   from nodesets near the knee with gmin stepping first, and a supply outside
   1 to 2 V is printed as an error.

2.9 Too little current at 1.75 V at ss, 0 C, low resistors (limiter_loop, crossing ss_cold_low_rc)
   The crossing gives 1.4 uA at 1.75 V against 25 uA. From high to low
   resistors the 25 uA point moves up 36 mV, of which the pull-down (more
   PMOS current for the same gate voltage) gives about 23 mV and the feed
   (more diode current) about 15 mV, on top of the process shift. The rows
   leave 0.25 V between 0.1 uA at 1.5 V (tt) and 25 uA at 1.75 V, and this
   crossing needs 0.26 V. Three attempts, each from a DC sweep and the loop
   bench of the block alone:
   (1) a 1.47 Mohm pull-down brings that span to 0.243 V, but the phase
   margin at 100 uA falls to 40.5 deg at ss_cold;
   (2) a resistor in the PMOS source, to make the gate voltage a ratio of
   resistors, linearises the gain stage, and the span grows to 0.37 V;
   (3) a compensated resistive divider in place of the diode cuts the
   resistor dependence to about 30 mV but divides the PMOS slope by the tap
   ratio, and the span grows to 0.31 V.
   Not fixed.

3 Bandgap
=========

3.1 Supply rejection at 1 MHz below 20 dB (reference, every corner)
   VREF had only its wire load against R2 of about 4.6 Mohm, so supply
   coupling through the output source reached VREF unfiltered (13.4, 14.9 and
   10.4 dB at tt, ss_cold and ff_hot). Fixed first by a 20 x 20 um MIM
   capacitor on VREF, about 0.8 pF, which was later removed because it held
   the start-up back (3.8). The present fix is in 3.14.

3.2 VREF oscillated after a supply ramp (ref_startup, tt)
   With VDD steady at 1.5 V, VREF swung between about 0.15 and 1.1 V and the
   reset released two to six times, although the loop bench showed 59 degrees
   of small-signal margin. The start-up branch pulled the source gates low, so
   VREF rose within a microsecond while branch_a, which carried a 7 pF lead
   capacitor, lagged near 0.17 V. Fixed at the time by injecting into
   branch_a. The phase-lead capacitor and that injector are gone in the present
   design (3.8).

3.3 Settling time read wrong (ref_startup)
   A bare ``>`` in a ``let`` line of the deck redirected output to a file
   named after its right-hand side, so every settle_us printed before was
   wrong. Fixed: the comparison is written ``gt``.

3.4 False operating points of res_xhigh_po (vref, 1.8 V, mismatch samples)
   Some samples converged to a point where a res_xhigh_po sat at kilovolts,
   in the reset's divider or in R2, R0 and the replica window. Nodesets and a
   retry with ``noopiter`` left 53 of 180 runs without a figure. A DC sweep
   of the supply from zero at each temperature was tried next and stalled in
   gmin stepping near zero, about 4 minutes a run, and still ended outside
   the current window. Fixed: each temperature is reached by a 2 us supply
   ramp from zero in a 16 us transient with no node hints, and a run that
   ends outside 0.2 to 10 uA, with VREF still moving by more than 1 mV, or
   with READY low is an error. In that form 21 of 180 runs at 1.8 V (17 at
   ss_cold, 4 at tt) were still moving by about 1 mV in 2 us at 16 us, so a
   sample that moves is run again for 40 us. Of the 60 runs at 1.8 V at tt
   and ss_cold run that way, 3 still move by 1 to 3 mV in 2 us at 40 us and
   give no value, so vref_high and vref_low are not yet measured in full. Not
   fixed. The first temperature of one such run (tt, 1.8 V, sample 25, 0 C)
   ended at 0.6155 V in one invocation and at 0.5952 V in another, while a
   single 100 us transient of the same deck settled at 0.6115 V within 12 us,
   so that sample's start-up at 1.8 V is not repeatable and needs a look at
   its kick and boost.

3.5 READY and start-up at the corners (ref_startup, ss_cold and ff_hot)
   READY checked VREF against a replica window of the same source current,
   which agrees at any current, and its NAND had pfet_01v8 pull-ups that are
   undriven below about 1 V. Fixed by the present ready flag (3.13).

3.6 Quiescent current (iq, tt)
   The iq bench gave 1.060 uA with the replica window. With the window gone
   and the start-up pull-ups, the supply check and the boost added, it gives
   1.068 uA, inside the 1.2 uA limit. The kick pull-ups take 55 nA and the
   supply check 9 nA once started.

3.7 Reference dead below 1.1 V (por, every corner)
   The kick pull-ups and the injector were pfet_01v8 and conducted only above
   about 1.1 V. Fixed: the start-up is built on low-threshold devices and
   starts the core from about 0.4 to 0.6 V of supply. VREF when VDD first
   passes 0.99 V on the slow sweep is 0.6013, 0.6030 and 0.5969 V at tt,
   ss_cold and ff_hot.

3.8 Overshoot from a free pull on the gate (ref_startup 1 us ramp, tt)
   With the phase-lead and filter capacitors gone, a low-threshold NMOS pulled the
   source gates down until VREF passed the kick threshold. VREF lags the core
   current by about a microsecond through R2, so the gate ran far past its
   working point and VREF overshot to 1.0 to 1.4 V, and at ff_hot the kick
   fired again and again. Fixed in part: a diode-connected PMOS of the
   sources' length clamps the gate while the kick is high (3.15).

3.9 Clamp level pinned near 0.65 V (ref_startup 1 us ramp, every corner)
   An NMOS switch between the clamp and the gate sat at a source voltage near
   VDD, and its body effect set the gate at about 0.65 V below VDD at every
   corner instead of the clamp. Fixed: a transmission gate with a PMOS half
   at the clamp's side.

3.10 VREF 40 mV low at ff_hot (ref_startup, ff_hot)
   A 4/0.5 um low-threshold PMOS in the clamp path leaked about 20 nA at
   70 C with its gate at VDD, which the OTA had to sink. Fixed: the switch is
   2/1 um and the final VREF at ff_hot is 0.598 V again.

3.11 OTA driven the wrong way during start-up (ref_startup 1 us ramp, tt)
   The Q2 array behind R0 adds capacitance to branch_b, so branch_a charged
   first and the OTA kept pulling the gate down while the current was already
   above its working value. Precharging Q1 and each Q2 with equal currents
   overshot the other way by the R0 drop. Fixed: one matched current into Q1
   and one into the whole Q2 array while the kick is high.

3.12 Boosted loop unstable (loop, every corner)
   A boost of 2.5 times the OTA tail gave 12 degrees at tt and no crossing at
   ss_cold, because the second pole at the branch nodes and the mirror does
   not move with the OTA current. Fixed: the mirror load is 6/2 um, the input
   pair 10/4 um, and the boost adds about 37%. The loop bench now gives 57.7,
   52.6 and 66.9 degrees boosted and 63.5, 58.6 and 71.4 quiescent.

3.13 READY at 0.67 V on the slow sweep (por, ss_cold)
   The new timer ran out while VDD was 0.67 V and the reset comparator does
   not work there, so POR_N released at 0.70 V. Fixed: READY also needs a
   supply check, a low-threshold PMOS from VDD with its gate on IBIAS against
   a fifth of bias_n. With the check on VREF instead, the release moved to
   1.228 V at ss_cold, and a 0.42/8 um sense was too weak.

3.14 Supply rejection at 1 MHz without the VREF capacitor (reference, every corner)
   With the degeneration resistors' bodies on VDD the rejection was 11.8,
   13.7 and 11.5 dB. The supply check's gate on VREF coupled VDD in, and
   moving it to IBIAS gave 17.8 dB at tt and 18.6 dB at ff_hot. The rest is
   the drain junction of the output source to its n-well. A 14/4 um output
   source gave 19.7 dB at ss_cold and only 41 dB at DC. Fixed: a 2 Mohm and
   0.1 pF output filter after R2, which gives 29.4, 27.9 and 29.2 dB and
   carries no DC current.

3.15 Settling on a 1 us ramp above 4 us (ref_startup, every corner)
   settle_us is 5.6, 8.7 and 8.3 us at tt, ss_cold and ff_hot. Not fixed.
   The clamp holds the gate 80 mV (tt), 20 mV (ss_cold) and 110 mV (ff_hot)
   beyond its working level, because its current follows VDD and it runs in
   moderate inversion, and the OTA then removes the error with a time
   constant of about 1 us. Attempts, all with a 1 us ramp at the three
   corners:

   a. Free pull of the gate until VREF passes the kick threshold, with and
      without a 2.5 times OTA boost: overshoot to 0.8 to 1.4 V and repeated
      kicks, settle_us above 6 us.
   b. Clamps of 8 to 80 um width and 1 to 8 um length, switched at the top,
      at the gate or through a transmission gate, with pull-down resistors of
      0.25 to 1 Mohm: best 4.5, 6.2 and 6.1 us before the output filter.
   c. A pull-down current set by the precharged branch_a, and a pull-down
      resistor returned to a diode stack below VDD, both to make the clamp
      current independent of VDD: 4.7 to 10.7 us, no better.

3.16 READY late at ss_cold (ref_startup 1 us ramp, ss_cold)
   READY rises at 4.4, 6.5 and 4.4 us at tt, ss_cold and ff_hot, so the
   3.2 us READY budget of the whole circuit is missed at every corner on this
   ramp. It follows 3.15. Not fixed.

3.17 Start-up current starves the harvested supply (startup, tt and ff_hot)
   While the kick is high, the bandgap and reset draw 18 to 20 uA from
   VDD = 1.0 V (a 2 us ramp to 1.5 V at tt, bandgap and reset alone), against
   15 to 20 uA harvested at -10 dBm, so VDD slows near 1.2 V and jumps by
   about 0.2 V when the kick ends. Most of it is the supply check's PMOS
   running into the kick's reset NMOS while IBIAS is still near zero, and
   through current in the two inverters that the timer crosses slowly. Not
   fixed in this netlist. A trial that switched the supply check off during
   the kick, gave those inverters 0.42/20 um pull-ups and a 4/4 um timer
   capacitor cut the draw from 10.6 to 5.7 uA (0.2 us average, tt) in a
   hand deck of the reference, reset, limiter and storage fed by 18 uA behind
   200 kohm, and kept the ramp, por, loop, reference and iq rows. Its
   whole-circuit run at ss_cold still released at 7.39 us with VREF 6.06 mV
   off at 8 us, and it had no whole-circuit run at tt or ff_hot, so it was
   not taken into the netlist.

3.18 READY by 3.2 us (ref_startup 1 us ramp and the hand deck of 3.17)
   READY that early needs the sources conducting from a lower VDD, so the
   gate, which carries about 7 pF to VDD, must be pulled down harder. The
   clamp then holds it about 0.2 V beyond its working level, the OTA takes
   about a microsecond to pull it back, and VREF overshoots at ff_hot and
   undershoots at ss_cold. Not fixed. Three attempts, on the trial of 3.17:

   a. Pull-down resistor of 8 um instead of 67.8 um, a 24/1 um R2 sense and
      a 1.5/4 um timer: READY at 2.5, 3.3 and 1.9 us at tt, ss_cold and
      ff_hot in the hand deck, but VREF at release 0.647 V (tt) and 0.707 V
      (ff_hot) on the 1 us ramp of ref_startup.
   b. Resistor of 20 um with the same sense and timer: VREF at release
      0.568, 0.527 and 0.710 V on the 1 us ramp.
   c. Resistor of 40 um, sense of 2/1 to 4/1 um and timer of 2/4 to 3/4 um:
      0.711 V at ff_hot on the 3 us ramp and 0.561 V at ss_cold on the 1 us
      ramp.

   For every timer length that put READY near 3.2 us, VREF at release
   spread from 0.53 to 0.71 V over the corners, because a timer that copies
   the OTA current cannot tell the overshoot at ff_hot from the undershoot
   at ss_cold. The start-up needs a gate drive that ends at the working
   level, not a clamp that misses it by a corner-dependent amount.

3.19 VREF held back by its own node (hand decks, every corner)
   With the source gates held at their working level by a stiff source from
   0.3 us of a 1 us ramp, VREF was still 0.50 V (tt), 0.44 V (ss_cold) and
   0.55 V (ff_hot) at 2 us, and a VREF started at zero with VDD steady took
   4.9 us (tt), 5.5 us (ss_cold) and 4.0 us (ff_hot) to come within 1%. R2
   (4.6 Mohm) charges its own end, the output source's drain, the reset's
   input and, through 2 Mohm, the 0.1 pF filter capacitor, about a 1 us time
   constant, so the 4 us settling row could not be met by any gate drive.
   The Q2 array (about 0.25 pF) is a second slow node: with the source
   current right from 0.5 us, emitter_b reached its working level only after
   1.5 us. Fixed in part: the output source is two fingers around one drain
   (half the drain junction) and the filter capacitor is 30 fF, which gives
   2.1, 2.8 and 1.7 us to 1% in the same deck and a supply rejection at
   1 MHz of 36.5, 30.0 and 45.2 dB. The Q2 array is precharged (3.24). The
   source change moves VREF by -1.3 mV at tt, which the model follows.

3.20 Kick fired again every 8 us (vref, tt, 1.8 V, mismatch sample 25, 0 C)
   The sample ended at 0.5952 V drawing 1.66 uA in one run and at 0.6115 V
   drawing 1.19 uA in another. The second run had been made without the
   sign-off command's ngspice settings, which draws another mismatch sample,
   so it was a different circuit. In the sign-off draw the two IBIAS-gated
   pull-ups on weak carried 153 nA at 0 C and 1.8 V, not the 55 nA of their
   comment, while the 1/1 um vcore sense, 10 mV above its mean threshold,
   could sink 148 nA. Weak crept to the kick's trip point, the kick fired
   for 0.12 us every 8.2 us, and each time READY fell, POR_N was asserted
   for about 2 us and VREF overshot to 0.71 V. Fixed: four pull-ups in
   series and a 4/1 um sense, the kick is a latch that a settled core cannot
   set again, and the vref bench fails a run whose READY falls after 10 us.

3.21 Start-up current above the harvested supply (ref_startup, every corner)
   Besides the supply check of 3.17, the two inverters that the timer crosses
   slowly conducted through. Fixed in part: the supply check's sense is
   switched off while the kick resets it, every inverter on a
   slow node has a 0.42/4 um pull-up, and every start-up current comes from
   a bounded source named beside its devices. The largest supply current of
   bandgap and reset, averaged over 0.2 us, is still above 2 uA on the 10 and
   30 us ramps (row startup_current, figures in signoff/pending). In hand
   runs the bandgap's share was 1.9 to 4.0 uA, most of it the gate pull and
   the branch precharge while the kick is high, and the reset's share 1.0 to
   3.6 uA, at its release. Not fixed.
   With the rebuilt start-up (3.27 to 3.33) and the reset's boost removed
   (4.8) the largest share is the kick itself: the 0.8 uA hold, its
   reference, the precharge and the slope pull's floor flow together until
   the gate arrives, which on a slow ramp is at 0.6 to 0.8 V of VDD. The
   ref_startup run gives 3.76 to 5.59 uA. Not fixed.

3.22 Clamp node left to leakage after the kick (vref, tt, 1.8 V)
   The diode-connected clamp stayed on VDD with its node floating once its
   switches opened, so the node crept for hundreds of microseconds. Fixed:
   a switch holds the clamp node at VDD while the kick is low. A 2/1 um
   low-threshold PMOS switch between the clamp node and the released gate
   then leaked at 70 C and pulled VREF 3 to 4 mV low (0.5936 against
   0.5979 V at ff_hot), so that half of the switch is 0.42/2 um. The NMOS
   half, off with its gate at zero and both ends near VDD, stays 2/1 um,
   because a 0.42/2 um NMOS could not pull the gate at ss_cold and the core
   stopped at VREF 0.08 V.

3.23 Two releases after a supply dip (supply_dip, ss_cold, 0.7 V floor)
   At the floor the core stayed half on (VREF 0.47 V), so weak stayed low
   and the timer was never cleared, and on the return READY rose with the
   supply check alone. Fixed: a low supply check clears the timer, and the
   reset releases once at every floor and corner, at 1.12 V or above. VREF
   at that release is still 0.545 V at ss_cold and 0.632 V at ff_hot from
   the 0.7 V floor, because the core left half on recovers more slowly than
   the timer runs. Not fixed. Two attempts, both withdrawn:

   a. Setting the kick latch on a low supply check, so that the return
      starts from a fresh kick: the check rises above 0.99 V at ss_cold, so
      VREF was 0.50 V when the slow sweep passed 0.99 V (row vref_at_floor),
      and VREF at release after the dip was 0.539 to 0.548 V there.
   b. A 0.42/20 um pull-up on weak while the supply check is low: at
      ss_cold it held the kick on for good and POR_N was never released.

   With the rebuilt start-up the reset still releases once at every floor
   and corner, but the core left half on at a 0.7 V floor recovers through
   the loop and overshoots, and VREF at the release is 0.674 V (tt) and
   0.656 V (ff_hot) from 0.7 V, and 0.631 V (tt) from 0.95 V (supply_dip).
   Not fixed. Turning the core off on a low supply needs a supply check
   that holds below the core's floor at every corner; the present one
   tripped at 0.97, 0.80 and below 0.6 V at ss_cold, tt and ff_hot on a
   slowly falling supply (hand deck of the netlist before the rebuild).

3.24 Gate pull against the supply's slope (ref_startup 1 us ramp, every corner)
   The gate and its clamp took their charge from a resistor pull whose
   current followed VDD (V2 of the design review). The gate's charge from
   VDD to its working level, with the OTA output opened, is 0.78 pC (tt),
   0.97 pC (ss_cold) and 0.57 pC (ff_hot). The pull is now a Widlar sink
   (1.0 to 2.2 uA from 1.0 to 1.8 V) into a weak-inversion clamp whose
   switches carry no DC current, and the kick ends once a copy of the clamp
   shows the gate has arrived and VREF is above the sense. In the kick state
   held on, the core current still lands 17% low to 15% high of its working
   value over the corners and 1.0 to 1.8 V, because n Vt ln 2 of clamp level
   per doubling of the pull and the clamp's temperature slope differ from the
   degenerated sources. settle_us is 5.69 us (tt), 8.74 us (ss_cold) and
   4.83 us (ff_hot) against 4 us. At ss_cold the gate arrives near 3 us and
   the kick then waits for VREF to pass its sense, near 5.8 us, because VREF
   rises only once the current is there. An estimate from these figures
   says the 4 us does not close at ss_cold inside the 2 uA of V1: the core
   conducts from about 0.8 us of the ramp, the gate and clamp take about
   1.5 pC (1.5 us at 1 uA), and the loop then needs about 2.7 of its 0.8 us
   time constants to bring a 15% level error to 1%, with the R2 node's 0.6
   to 0.9 us in series. Not fixed. Two attempts, in hand decks of the bandgap
   and reset at the three corners:

   a. R2 node precharged from Q1 while the kick is high, kick ended by the
      clamp copy alone, 1 us and 10 us supply ramps: settle_us 3.4 to 3.7 us (tt), 4.4 to 4.9 us (ss_cold) and 2.9
      to 4.2 us (ff_hot) on the 1 us ramp, but on the 10 us ramp the kick
      ended near 1.0 V, where the clamp level is furthest off, and the reset
      released with VREF at 0.637 V (tt) or 0.540 V (ss_cold), outside the
      rows ramp_vref_at_release.
   b. Clamp widths of 20 to 56 um and pulls of 0.3 to 2.5 uA, with the kick
      held on: a width that centres tt at 1.5 V leaves ss_cold at 1.0 V 11
      to 17% low and ff_hot at 1.8 V 15 to 34% high.

3.25 Operating points on the kick latch's set state (startup and model, ss_cold)
   A DC solution of the bandgap can hold the kick latch half-way or set,
   with READY low and VREF near 0.49 V. The start-up bench's copy of the
   reference, solved at the settled supply from a zero start, landed there at
   ss_cold and gave vref_quiet as 114 mV. The model's temperature sweep landed
   there at 8 C in both directions with the planted Q2 fault, which voided
   the fault's run. Hinted toward the set state, a fresh operating point of
   the bandgap and reset at ss_cold and 1.736 V still solved released, and no
   transient of the vref, ref_startup or supply_dip benches ended set. Fixed in the
   benches: the reference, loop and model operating points start the
   start-up nodes as released, and the model needs a true point only at its
   own temperatures, not at the 1 C steps that carry its sweeps. The
   reference bench also ties kick and kick_b through 10 kohm to their
   released levels, which gave the same rejection and noise to 0.01 dB at
   the three corners and mended the crossing ss_cold_high_supply, where the
   operating point had given 17 dB. The start-up bench's copy stayed
   half-way with hints and went to zero current with ties (tt), so it is now
   brought up by a 2 us supply ramp in a second, short transient after the
   run, with the carrier and clock stopped, and must be settled within
   0.2 mV with READY high. It gave 0.5999, 0.6001 and 0.5977 V at tt,
   ss_cold and ff_hot in a deck of the bandgap and reset.

3.26 VREF high below the bandgap's floor (por, ss_cold)
   On the slow sweep at ss_cold the kick ends near 0.76 V of VDD, and from
   there to 0.96 V VREF rises to 0.80 V, because the output source has no
   drain headroom and the OTA holds the gate near ground. VREF is 0.609 V
   at 0.984 V and 0.605 V when VDD first passes 0.99 V (row vref_at_floor),
   and POR_N stays low throughout, because a high VREF keeps the comparator
   from releasing. Not a row, and left as it is.

3.27 The R2 node was the slow pole of the start-up (hand decks, every corner)
   With the gate held at its working drop by an ideal source from the kick,
   VREF came within 5% only at 3.2 to 3.5 us on the start-up VDD (design
   review X1, X2). The R2 node held 148, 166 and 130 fF at tt, ss_cold and
   ff_hot (AC current into vcore at the operating point), a time constant of
   0.73, 0.94 and 0.55 us: half of R2's poly capacitance (53 fF at 0.69 um
   wide), the vcore sense (23 fF of gate), the filter capacitor (30 fF) and
   the reset's input. Fixed: R2 at 0.35 by 675.5 um, the sense a 3/0.5 um
   low-threshold device and the filter capacitor 15 fF, which give 0.36,
   0.46 and 0.27 us. The 1 MHz rejection fell from 30 to 20.7 dB at ss_cold;
   a 30 fF filter gave 23.1 dB there but held ref_settle at 4.5 us.

3.28 A rising supply skewed the loop (hand deck, 0.55 V/us ramp, every corner)
   A steady bandgap taken from 1.1 to 1.65 V at 0.55 V/us read VREF 12 mV
   high during the ramp and put 4 to 6 mV on the OTA inputs, because the
   sources' drain junctions on VDD inject into both branches and branch_b's
   impedance is about three times branch_a's. The loop cut the current, and
   VREF fell 15 mV below its value when the ramp stopped, recovering with the
   loop's time constant. On the start-up VDD, which rises until 2.5 to 3 us,
   that tail reached the release. Fixed: 25 fF from VDD to branch_a, which
   holds the gate drop within 1 mV during the ramp. The 12 mV on vcore itself
   remains while VDD rises and ends with vcore's own time constant.

3.29 The OTA's inputs disagreed at the hand-over (hand decks, every corner)
   With the precharge ended at arrival, branch_b and the Q2 array lagged, the
   OTA saw 20 to 150 mV at the hand-over and moved VREF by up to 0.5 V. Ending
   the precharge later stepped the branches down by about 60 mV, and the
   pair's gate capacitance on branch_b made it relax over about 0.5 us.
   Switching the OTA tail off during the kick stepped both branches by 60 mV
   through the pair's gates when it came back on. Fixed: the branches are
   shorted while the kick is high, the OTA stays biased with its output
   parked on the clamp node, and the hand-over connects it to the gate.

3.30 A clamp fed by a Widlar pull misses by 15% (hand decks, every corner)
   The Widlar pull varied from 1.0 to 2.2 uA with VDD and by -16% and +26%
   at ss_cold and ff_hot at a fixed VDD, which the clamp turns into about
   +-15% of core current (3.24). Fed by a fixed current instead, the clamp
   gives the working current within 4% at the three corners and from 1.0 to
   1.8 V (a deck of one source and a 50/8 um clamp). Fixed: the clamp is
   held by 0.8 uA from a threshold over a resistor, switched by the kick, and
   a pull from the supply's slope moves the gate there first. Two attempts
   are withdrawn. A self-biased threshold reference stalled with its start-up
   injector on. A sense device of 160/2 um took about a microsecond to
   settle, so the hold rose during the kick and VREF overshot by 12% at tt;
   it is 40/0.5 um now.

3.31 Leakage into the gate and branches at 70 C (op and start-up decks, ff_hot)
   Two first cuts pulled VREF at ff_hot: a 0.42/0.5 um PMOS clamp switch by
   14 mV and a 1/0.5 um PMOS parking switch by 38 mV. The gate-drop copies
   of the arrive and taper circuits conducted at the working drop and raised
   iq to 1.44 uA. Fixed: the PMOS switches on the gate and the OTA output
   are 0.42/2 um and the copies are switched off with the kick, and iq is
   1.04 uA. The precharge node is also grounded between kicks, so its
   switches see no voltage, though no shift was traced to them.

3.32 The kick fired again after the hand-over (ramp deck, tt, 1 us ramp)
   The same deck re-kicked at a 10 ns step and not at 5 ns, a second state.
   The OTA output, open and at a rail during the kick, moved the gate by
   0.1 V when it was connected, the core current and IBIAS fell, and weak
   rose past the latch's threshold. Fixed: the OTA output is parked on the
   clamp node during the kick (3.29).

3.33 No restart after a dip to 0.3 V (supply_dip, ss_cold, 0.3 V floor)
   With the weak sense on bias_n, the core came back at 13% of its current
   (VREF 0.07 V) and stayed there, because bias_n at that current still
   outweighed the pull-ups. Fixed: the sense is back on vcore, now 3/0.5 um,
   and the reset releases once at every floor and corner.

3.34 The hold's supply node solved above VDD (vref, ff_hot, 1.2 V, one sample)
   Between kicks the hold's supply node was left floating between two
   res_xhigh_po. At 50 C one mismatch sample's transient jumped to a point
   where VDD sat 14 mV above its source and 1.4 mA flowed back into the
   supply through the switch's drain junction, and the bench refused the
   run. Fixed: the node is grounded between kicks, as the precharge node is.
   All 180 runs of the vref bench then gave a value.

3.35 VREF leaves 570 mV at mean less 3 sigma with 300 samples (vref, every corner at 70 C)
   The 30 fixed seeds of the sign-off rows gave 7.5 to 8.1 mV at one sigma,
   but 300 seeds gave 10.1 mV and a mean less 3 sigma of 567.1 mV at ss_cold
   and 1.2 V (commit 1285c4f). At 70 C the OTA's input offset, 1.4 mV at one
   sigma at ss, held 78% of the VREF variance over 200 seeds; a deck of 200
   OTAs split it into the loads' threshold (1.1 mV), the pair (0.7 mV) and
   the loads' degeneration (0.4 mV). Not fixed, after three attempts:

   a. Loads of 12/4 um and a pair of 20/4 um: 6.6 mV at one sigma over 200
      seeds at 70 C, but 29.8 degrees of phase margin at ss_cold, the pair's
      gates on the branch nodes costing most of it.
   b. Loads of 9/3 to 12/4 um alone: 46 to 51 degrees, and ref_settle of 4.35
      to 4.77 us, the undershoot after the start-up's overshoot leaving the
      6 mV band late. Halving the tail boost as well mended ss_cold and left
      VREF at 0.637 V at the release at tt.
   c. Loads of 12/4 um with their degeneration bypassed to VDD by 2 pF, and
      the timer's copy bypassed by 0.25 pF (commit 53d496f): 58.3 to 66.7
      degrees, ref_settle 3.15 to 3.62 us, 7.0 to 7.4 mV at one sigma over the
      30 seeds, but READY later, so the reset released at 4.12 us from zero at
      -10 dBm at ss_cold against the 4 us of release_time (startup, one run).
      Its ``make mismatch`` run gave no judged figure: at ff_hot, 1.2 V, seed
      41, the transients at 15 and 20 C ended at a false point with 5.48 mA
      flowing back into the supply and VDD at 1.255 V, and the bench refused
      the run. The OTA loads stayed 6/2 um.

4 Power-on reset
================

4.1 POR_N chattered at the assertion point (por with stand-ins for the reference, tt)
   One switch shorted the top divider unit for hysteresis. On assertion its
   compensation capacitor was still discharged, so the tap drifted down over
   about 1.5 us with almost no overdrive, and the tail boost switching on kicked
   the comparator's output node back. POR_N chattered three times, giving five
   releases instead of two. Fixed: a second switch shorts part of the bottom
   section while the reset is asserted, so one switch closes on each
   transition and the tap steps about 18 mV at once in the new direction.

4.2 Double release on a fast ramp (ramp of 0.6 V/us, ff_hot, stand-ins)
   After 4.1, the tail boost turning off kicked the comparator the other way
   and POR_N fell and rose again within 4 ns. Fixed: the boost switch's gate
   follows the released state through RC.

4.3 Reset against a dead reference (por, every corner)
   On the second rise of the sweep READY followed VDD while VREF was still
   near zero. Fixed by the ready flag of 3.13: two releases at every corner.

4.4 False release below 0.6 V (fast ramp, ss_cold, stand-ins)
   Below about 0.6 V the comparator does not work and leans towards
   released. Fixed by READY, which is low by construction there (3.13, 4.6).

4.5 Chatter at release without the VREF capacitor (por, ss_cold and ff_hot)
   Three releases, the extra one 0.1 us after the first. The tail boost
   turned off within 100 ns, so the tail node rose and lifted VREF by up to
   16 mV through the gate of the VREF input, which flipped the comparator
   back. With VREF held by a fixed source the tap stepped 25 mV cleanly. A
   smaller input pair made ss_cold worse. Fixed: the boost follows release_b
   through about 1.5 us, and VREF reaches the reset through the bandgap's
   output filter.

4.6 POR_N at half of VDD near 0.45 V (ref_startup 1 us ramp, tt)
   Below about 0.4 V every device is in weak inversion, and the boost delay
   drew on release_b, so POR_N rose to 0.22 V at a VDD of 0.45 V, at the edge
   of a release with the count armed at 0.4 V. Fixed: MIM capacitors hold
   release_b at VDD and POR_N at zero, and the output NMOS is 2 um wide.
   POR_N stays below 7% of VDD until READY on 1 us ramps at every corner.

4.7 VREF moved 7 to 8 mV after each release and assertion (por, every corner)
   With the 1.5 us boost delay of 4.5, the slope of the tail node still drove
   current through the gate of the VREF input into the megohms behind VREF,
   so VREF left its 1% band for about 2 us after each edge of POR_N. Fixed:
   the boost follows release_b through about 6 us. VREF now stays within
   6 mV of its working value from 0.78, 0.93 and 0.80 V of supply at tt,
   ss_cold and ff_hot, rising and falling, with at most 4.7, 4.7 and 5.6 mV
   above 0.97 V.

4.8 The tail boost turned on after power-up and disturbed VREF (start-up decks, ss_cold)
   The boost followed release_b through its 6 us RC, so after power-up it
   turned on only over the first 6 to 8 us, and the tail node's fall of
   70 mV moved VREF by 7 mV (kick held on, so the reference was otherwise
   steady). On the rebuilt start-up READY comes at least a microsecond after
   VDD passes 0.9 V, so the comparator has decided before the release it
   gates. Fixed: the boost is removed, which also cuts 0.4 uA from the
   start-up current and 0.27 pF from IBIAS.

5 Whole circuit
===============

5.1 Reference starts late in the start-up run (startup, tt and ss_cold)
   VDD reaches 1.08 V before 2 us, but VREF stays near 0.15 V until VDD is
   near 1.6 V, so the reset releases at 10.4 us (tt) and 10.0 us (ss_cold)
   instead of before 4 us, and VREF still moves by tens of mV from 8 to 12 us.
   The bandgap's start-up branch does not fire on the slow tail of the
   harvested ramp. Partly fixed: the reference now starts
   near 1.25 V, and the release comes at 4.6 to 7.1 us (5.5).

5.2 Single release against a dead reference (startup, ff_hot)
   At ff_hot POR_N rises at 1.33 us with VDD at 1.02 V and VREF at 0.09 V,
   then falls again and stays low to the end of the run, because READY glitches
   high near zero supply and never rises for good. The release count reads 1
   and the release voltage 1.02 V, so those rows look met, but core_load never
   runs, which the count of ACT edges shows (0 from 8 to 12 us). Fixed by the READY flag of 3.13 and
   the start-up of 3.7: the release now waits for VREF (5.5).

5.3 Reference operating point not solved (startup, every corner)
   The deck saved only the plotted nodes, so after the transient the operating
   point of the second reference copy had no VREF vector, and the run was void
   although VDD had settled. The reference also has a zero-current solution.
   Fixed: the copy's VREF is saved, the supply figure is printed before the
   operating point, and nodesets start the copy near its working point (0.6007
   V at 1.73 V, tt, in a deck of that step alone).

5.4 VDD stalled near 1.3 V and settled at 1.89 V at ss_cold (startup, every corner)
   Above about 1.3 V the supply rose at only 0.08 to 0.16 V/us, because the
   limiter's sense node lagged on the ramp (2.5), and at ss_cold VDD settled
   at 1.89 V, because the knee moved by the whole window (2.4). Fixed in the
   limiter. From 1.3 to 1.45 V VDD now rises at 0.50 (tt), 0.44 (ss_cold) and
   0.46 V/us (ff_hot), and it settles at 1.649, 1.734 and 1.528 V. The late
   reference start of 5.1 and the dead-reference release of 5.2 remain.

5.5 Release after 4 us with the new reference (signoff run, every corner)
   With the reference of 3.7 to 3.16, the new limiter and the extracted
   multiplier, the reset releases once with VREF at 0.573 to 0.592 V, but at
   5.5 us (tt), 7.05 us (ss_cold) and 4.62 us (ff_hot), and READY rises
   with it. VREF starts only when VDD is about 1.25 V (tt), overshoots to
   0.65 V and settles near 4.5 us (tt) and 6.4 us (ss_cold), and READY waits
   for the timer after the kick (3.15, 3.16). At ss_cold VREF is 8.1 mV from
   its operating point after 8 us and ACT makes only 6 edges from 8 to
   12 us. Not fixed.

5.6 Release after 4 us with the rebuilt start-up (signoff run, every corner)
   With the start-up of 3.20 to 3.24 the reset releases once at 5.59 us
   (tt), 7.73 us (ss_cold) and 4.35 us (ff_hot), with VREF at 0.585 to
   0.587 V, and ACT makes 8, 4 and 8 edges from 8 to 12 us (CI run of commit
   3f77b0d). VREF starts to rise only when VDD is near 1.5 V (tt), 1.7 V
   (ss_cold) and 1.3 V (ff_hot). A hand deck of the bandgap and reset fed
   with that run's VDD gave the same release times, and showed the gate
   only 0.14 V below VDD at 2.0 us at ss_cold, against 0.68 V at its
   working level, while the pull of about 1 uA moved it. The gate and clamp need about 1 pC against
   the supply, so a pull inside the 2 uA of V1 cannot place the gate before
   about a microsecond after VDD reaches 0.9 V, and VREF then takes 0.6 to
   0.9 us time constants to follow. Not fixed.

5.7 Release within 4 us with the start-up of 3.27 to 3.34 (CI run of commit 230234e, every corner)
   The reset releases once at 3.27 us (tt), 3.78 us (ss_cold) and 3.06 us
   (ff_hot), with VREF at 0.606, 0.601 and 0.606 V, VREF stays within 1.0,
   1.5 and 1.1 mV of its operating point from 8 us, and ACT makes 8 edges
   from 8 to 12 us at every corner. READY rises with the release, so
   ready_time is met at ff_hot alone. Not fixed for ready_time. The start-up
   run takes 33 minutes at one thread, so the CI run took 40 minutes.

5.8 Release at 4.37 us with slow transistors at 70 C (startup, crossing ss_hot)
   With ss, high resistors and capacitors and 70 C, a crossing that the
   sign-off corners do not hold, the reset releases once at 4.37 us with
   VDD at 1.55 V and VREF at 0.596 V, against the 4 us of release_time
   (make crossings). VDD rises as fast as at ss_cold, and VREF is within
   5% for good at 2.70 us, earlier than at ss_cold (2.90 us, CI run of
   commit 8d76842), but READY comes 2.0 us after the kick's end on a 1 us
   supply ramp, against 1.4 us at ss_cold.
   The timer copies the OTA's load current, and the OTA's resistor tail
   carries the difference of two falling voltages, VBE and the pair's VGS,
   so its node sits at 0.06 V at ss and 70 C against 0.12 V at ss_cold
   (decks of the bandgap and reset on a 1 us supply ramp through 100 ohm
   onto 20 pF).
   The same timer holds ramp_vref_at_release at ff_hot, at 0.629 V on the
   1 us ramp, where VREF overshoots to 0.72 V after the hand-over. There
   the kick ends 20 ns after the ramp, with the core current 18% high, and
   the copies of the gate's drop add about 7% more as their supply is cut,
   as they do at every corner. Three attempts, each left out:

   a. Timer fed from the gate, a 2.33/2 um copy of the core current with
      825 um of degeneration, flat over temperature: release at 3.93 us
      at ss and 70 C (deck on the crossing run's VDD), but VREF at release
      0.648 V on the 1 us ramp at ff_hot (ref_startup).
   b. As a, with the copies' supply cut at arrival instead of at the
      kick's end, so the clamp absorbs their step: 3.97 us, and 0.640 V at
      ff_hot on the 1 us ramp.
   c. OTA tail from a 5.4/2 um copy of bias_n instead of the resistor, so
      the loop and its timer keep their speed at 70 C: 3.76 us, and
      0.611 V at ff_hot on the 1 us ramp, but 0.637 V on its 3 us ramp,
      and at ss_cold ref_settle at 4.54 us, VREF at release 0.564 V on the
      3 us ramp and startup_current up to 8.6 uA. Its loop bench at ss_cold found no
      unity-gain crossing, once in the boosted and once in the quiescent
      state of the same deck, so its operating point there is not unique.
      With half the tail from the copy the release came at 4.14 us.

   A faster timer needs a hand-over at the working current first, which
   is the open fault of 3.18. Not fixed.

6 Model and logic
=================

6.1 False operating point in the model's temperature sweep (model, ff_hot)
   A DC sweep of the whole bandgap over temperature starts each point from
   the last and often falls back on gmin stepping. At ff_hot and 1 C on the
   way up it landed on a point with VREF at 1.54 V and the supply current
   reversed, which would have read as a 940 mV disagreement. Fixed in the
   bench: the bandgap is swept up and down, each temperature is taken from a
   sweep whose point draws 0.2 to 10 uA with READY high, the two sweeps must
   agree where both are valid, and a temperature that neither solves voids the
   run.

6.2 VREF still creeping at the end of the vref transient (vref, ff_hot)
   After the kick the bandgap's clamp node is charged by leakage alone, so at
   ff_hot and 70 C VREF is 0.59825 V at 16 us, where the vref bench measures,
   and 0.59747 V at 50 us, against an operating point of 0.59746 V (a hand
   run on the model bench's ff_hot header). The model is therefore compared
   with the operating point. The vref bench still reads up to 0.8 mV high at
   ff_hot. Not fixed.

6.3 POR_N constraint that could never be met (flow, slow)
   The first constraints gave POR_N an input delay of 200 ns and a 20 ns
   largest delay to the synchroniser, a path of -180 ns slack. Fixed: the
   input delay is gone, so the 20 ns bound runs from the port, and the
   asynchronous input keeps no hold check. The clock and the 5% derate are
   unchanged.

6.4 Kept inverters left unpowered (flow)
   The 32 inverters of core_load are marked dont_touch, and the stock flow's
   global connection skips such cells, so they had no VPWR or VGND in the
   routed database. Fixed: the power grid script lifts dont_touch for that
   step alone and sets it again. The pins were found connected in the final
   database.

6.5 One worst slack over both corners (flow)
   The stock final report gives the worst slack over the slow and fast
   corners together, which cannot fill slack_slow and slack_fast. Fixed: a
   script after the final report writes each corner's worst setup and hold
   slack, which the flow bench reads.

6.6 A false point with READY high in the model's temperature sweep (model, tt)
   With the rebuilt start-up the down sweep at tt landed at 0 C on a point
   with the gate at zero, branch_b at -0.29 V and VREF at 1.28 V, drawing
   2.2 uA with READY high, so the current and READY tests took it as true
   and the two sweeps disagreed. Fixed in the bench: a point with VREF
   outside 0.3 to 0.9 V is refused too, and the up sweep's point is taken.
