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
   hold, and ss_cold then takes only 0.19 uA at 1.75 V. Not fixed. It needs a
   sense element whose spread is a smaller share of the knee.

3 Bandgap
=========

3.1 Supply rejection at 1 MHz below 20 dB (reference, every corner)
   VREF had only its wire load against R2 of about 4.6 Mohm, so supply
   coupling through the output source reached VREF unfiltered (13.4, 14.9 and
   10.4 dB at tt, ss_cold and ff_hot). Fixed: a 20 x 20 um MIM capacitor on
   VREF, about 0.8 pF.

3.2 VREF oscillated after a supply ramp (ref_startup, tt)
   With VDD steady at 1.5 V, VREF swung between about 0.15 and 1.1 V and the
   reset released two to six times, although the loop bench showed 59 degrees
   of small-signal margin. The start-up branch pulled the source gates low, so
   VREF rose within a microsecond while branch_a, which carries the 7 pF lead
   capacitor, lagged near 0.17 V. The amplifier then saw branch_b above
   branch_a and shut the core off, VREF fell and the start-up fired again.
   Fixed: the start-up now injects current into branch_a and still senses
   VREF. At tt every ramp from 1 to 100 us gives one release and VREF within
   1.7% of 0.6 V. ss_cold and ff_hot still miss rows (3.5).

3.3 Settling time read wrong (ref_startup)
   A bare ``>`` in a ``let`` line of the deck redirected output to a file
   named after its right-hand side, so every settle_us printed before was
   wrong. Fixed: the comparison is written ``gt``.

3.4 False operating points of res_xhigh_po (vref, 1.8 V, mismatch samples)
   Some samples at 1.8 V converge to a point where a res_xhigh_po sits at
   kilovolts, in the reset's divider or in R2, R0 and the replica window, where
   the model's voltage coefficient makes the resistance negative. Nodesets and
   a retry with ``noopiter`` made 1.2 V converge in every sample, but at 1.8 V
   9 of 30 samples still fail, and which ones changes between invocations. The
   deck reports such a run as an error and prints no figure. Not fixed.

3.5 READY and start-up at the corners (ref_startup, ss_cold and ff_hot)
   At ss_cold a 1 us ramp leaves VREF at 0.734 V at the end of the run, and a
   10 us ramp gives two releases, the first at 0.60 V. At ff_hot READY crosses
   VDD/2 in the first nanosecond of the ramp, while the logic is undefined, and
   a 3 us ramp gives two releases, the first at 0.948 V. READY checks VREF
   against a replica window of 0.977 to 1.108 times VREF but has no separate
   check of the core current. Not fixed.

3.6 Quiescent current above its share (iq, tt)
   The bandgap and reset draw about 1.0 uA at 1.5 V against 0.95 uA of
   budget, and the iq bench gave 1.060 uA for reference, limiter and reset,
   inside the 1.2 uA limit. Not reduced.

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
   follows the released state through about 100 ns of RC.

4.3 Reset against a dead reference (por, every corner)
   On the second rise of the sweep READY followed VDD while VREF was still
   near zero, and on the first rise at ss_cold VREF stayed near zero up to
   1.22 V, giving three releases and a release at 1.232 V. The cause is in the
   bandgap's READY (3.5). Not fixed.

4.4 False release below 0.6 V (fast ramp, ss_cold, stand-ins)
   Below about 0.6 V the comparator does not work and its output leans
   towards released, so POR_N sits near VDD/2 when VDD passes 0.6 V. Only a
   low READY holds it, so READY must be valid at that supply. Not fixed in the
   bandgap.

5 Whole circuit
===============

5.1 Reference starts late in the start-up run (startup, tt and ss_cold)
   VDD reaches 1.08 V before 2 us, but VREF stays near 0.15 V until VDD is
   near 1.6 V, so the reset releases at 10.4 us (tt) and 10.0 us (ss_cold)
   instead of before 4 us, and VREF still moves by tens of mV from 8 to 12 us.
   The bandgap's start-up branch does not fire on the slow tail of the
   harvested ramp. Not fixed.

5.2 Single release against a dead reference (startup, ff_hot)
   At ff_hot POR_N rises at 1.33 us with VDD at 1.02 V and VREF at 0.09 V,
   then falls again and stays low to the end of the run, because READY glitches
   high near zero supply and never rises for good. The release count reads 1
   and the release voltage 1.02 V, so those rows look met, but core_load never
   runs, which the count of ACT edges shows (0 from 8 to 12 us). Not fixed.

5.3 Reference operating point not solved (startup, every corner)
   The deck saved only the plotted nodes, so after the transient the operating
   point of the second reference copy had no VREF vector, and the run was void
   although VDD had settled. The reference also has a zero-current solution.
   Fixed: the copy's VREF is saved, the supply figure is printed before the
   operating point, and nodesets start the copy near its working point (0.6007
   V at 1.73 V, tt, in a deck of that step alone).
