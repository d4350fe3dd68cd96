.. ----------------------------------------------------------------------------
.. design_review.rst
.. Faults found in the plan and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
nerith design review
=====================

1 Result
========

The plan was read against the specification and its locked limits before any
circuit was drawn. Each case below was worked by hand from the kit's model
parameters, not simulated, and the plan was changed before design. No limit
was eased. The table gives the failing case, its severity, the fix, and the
bench figure that shows the fix holding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 25% matching loss times 20% conversion gave exactly 15.0%, and with the
       match held at typical a 10% rise of input capacitance at ss_cold cut
       the delivered power by 7 to 11%.
     - critical
     - Multiplier input of 1.5 to 2.5 kohm with at most 0.4 pF, detuning
       allowance 8%, conversion at least 25% at every corner, match designed
       once at typical.
     - harvest efficiency_pct, reflected_pct and match_loss_pct at every
       corner
   * - R2
     - IBIAS and VREF share the source gates, so with the core current at 60%
       the comparator compares a 0.47 V tap with a 0.36 V VREF and releases
       near 0.85 V, then may release again.
     - critical
     - The bandgap gives READY, and POR_N stays low while READY is low.
     - startup release_vdd_v (own row release_vdd, at least 0.99 V) and
       vref_at_release_v; ref_startup ready_us
   * - R3
     - A 12.5 Mohm divider with 50 fF at its tap and a 50 nA comparator lag
       by about 140 mV of VDD on the start-up ramp, so release lands near
       1.19 V.
     - major
     - Divider of at most 10 Mohm, compensated by MIM capacitors in the
       inverse resistor ratio, comparator delay of at most 50 ns at 0.6 V/us.
     - startup release_vdd_v at every corner
   * - R4
     - At 30 to 45% conversion, -10 dBm leaves 15 to 21 uA for the limiter
       below 1.8 V, but the plan sized it for 10 uA.
     - major
     - At least 25 uA at 1.75 V at every corner.
     - limiter_loop ishunt_1v75_ua (own row shunt_high), startup vdd_final_v
   * - R5
     - A stack with unity gain at the shunt gate needs about 170 mV to go
       from 50 nA to 10 uA while its knee moves 160 to 220 mV from tt to
       ss_cold, so either function fails at ss_cold or iq fails at tt.
     - major
     - Sense gain above 2, leakage budget of 0.1 uA at 1.5 V typical and
       1 uA at 1.3 V at every corner.
     - limiter_loop ishunt figures (own rows shunt_leak, shunt_idle), iq,
       clamp at ss_cold
   * - R6
     - The OTA offset gain is 6.2 to 6.5, the small pnp has 7.7 mV of Is
       mismatch at 3 sigma, and the PMOS source mismatch alone gives 20 to
       29 mV at 3 sigma.
     - critical
     - W3p40L3p40 pnps, degenerated pfet_01v8_lvt sources, random terms as a
       root sum of squares, total 27 mV.
     - vref vref_max and vref_min with 30 samples at every corner and both
       supply ends
   * - R7
     - The matched sources put 3 to 13 pF on the OTA output, so with 0.1 uA
       the loop crosses at 17 to 60 kHz and VREF misses 6 mV at 8 us.
     - major
     - OTA tail of 240 nA, boosted until READY, unity-gain frequency of at
       least 150 kHz.
     - loop unity_gain_khz, ref_startup settle_us, startup vref_dev_mv
   * - R8
     - In a dip below about 0.8 V VREF collapses while the tap stays at
       0.556 VDD, so the comparator can release during the dip and again on
       recovery.
     - major
     - READY falls when the core current collapses and holds POR_N low.
       Bandgap floor of 0.97 V.
     - por releases over up, down to zero and up again (own row
       por_releases, exactly 2)
   * - R9
     - The first plan's allowances came to 283 core-minutes, above the 240
       of 30 minutes on 8 cores.
     - major
     - 140 core-minutes planned, no circuit fault on a start-up row, the
       start-up deck keeps the synthesised logic netlist.
     - measured run time of each bench, in the README's table of results

2 Second reading
================

A second reading of the plan against the specification found the cases below,
again by hand. Each was then shown or ruled out with the shortest run named in
the table, and the fix went into the circuit, logic or bench at the cause.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Diodes from VDD into a pull-down resistor form a divider, so the sense
       gain is below 1 and cannot be the 2 the limiter budget relies on. A
       three-diode nfet_01v8 stack into 0.74 Mohm reaches a largest gain of
       0.25 from 0.5 to 2.0 V at typical (a .dc run of that stack alone).
     - major
     - The stack is fed from VDD through a resistor and sets the gate of a
       PMOS common-source stage, whose drain drives the pull-down and the
       shunt gate. Its pole is in the limiter loop bench.
     - limiter_loop ishunt figures (own rows shunt_leak, shunt_idle,
       shunt_high) and phase_margin_deg, clamp vdd_max_v
   * - S2
     - READY at 90% of the core current comes when VREF is still near
       0.54 V, and VREF lags the current through R2. On a supply ramp of 3
       to 30 us READY can come near 0.98 V and the reset release below
       0.99 V, which neither the slow por sweep nor the -10 dBm start-up
       shows.
     - major
     - READY also waits until VREF itself is within 2% of its final value,
       compared against a fast replica of the core current into a scaled
       resistor.
     - ref_startup release_v and releases at ramps of 3, 10 and 30 us (own
       rows ramp_release_vdd and ramp_releases, now at ramps of 1, 3, 10, 30
       and 100 us). Met at every corner, with the lowest release at 1.08 V.
   * - S3
     - If ACT were the clock gate's enable and the start-up deck loaded it
       as an output, the inverters would never toggle and every start-up row
       would still pass, with VREF at its quietest.
     - major
     - ACT is an output of core_load, the end of its last inverter chain,
       and the clock gate is enabled by the synchronised reset. The
       start-up bench counts full-swing ACT edges from 8 to 12 us.
     - startup act_edges (own row logic_edges, exactly 8 at every corner).
       Met at tt and ff_hot; pending at ss_cold, where the late release
       leaves 6 edges.

3 Review of the first whole circuit
===================================

The first whole circuit was read as netlists, and its sign-off run on a clean
clone was read as figures and as the waveforms of startup, ref_startup and por
at the three corners. Cases T1 to T10 come from that run. Cases U1 to U3 come
from a reading of the changed plan, worked by hand. The table gives each case,
its severity, the fix and the bench figure that covers it. Section 1 of the
README gives the figures of the run that judged each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The start-up path was pfet_01v8 and conducted only above about 1.1 V,
       so VREF stayed below 10 mV up to 1.15 V (tt) and 1.20 V (ss_cold) on
       the por sweep, and the release followed the reference's start.
     - critical
     - A start-up path that conducts from about 0.6 V at every corner and
       lets go once the core runs.
     - por vref_at_0v99_v (own row vref_at_floor, 0.57 to 0.63 V at every
       corner), por release_v
   * - T2
     - 7.2 pF on branch_a and 0.8 pF on VREF against megohms gave time
       constants of 3.5 us, so VREF overshot and settled after 20 us, and the
       start-up rows missed by 87 mV (tt) and 373 mV (ss_cold).
     - critical
     - No picofarad capacitor on the core nodes, the OTA tail boosted until
       READY, the loop's margin shown boosted and quiescent.
     - ref_startup settle_us (own row ref_settle, at most 4 us on the 1 us
       ramp), startup release_us and vref_dev_mv
   * - T3
     - READY compared VREF with a replica of the same current, which agrees
       at any current, and its NAND had pfet_01v8 pull-ups undriven below
       1 V, so READY was high with a dead reference and POR_N released at
       1.02 V with VREF at 0.09 V (ff_hot).
     - critical
     - READY low by construction below the reference's floor, and high only
       once the core current is shown settled, with a delay that tracks the
       loop.
     - startup vref_at_release_v and ready_us (own rows), ref_startup
       vref_at_release_v, releases and release_v at five ramps, por releases
   * - T4
     - Below 1 V POR_N rose to 0.3 to 0.4 V, and the release count armed only
       at 0.6 V, so such half levels went uncounted.
     - major
     - An output stage whose pull-down wins from the lowest supply at which
       it can act, and the release count armed at 0.4 V.
     - startup, ref_startup and por release counts, tests of
       benches/measure.py
   * - T5
     - The limiter's knee rose about 0.3 V from tt to ss_cold, so ss_cold
       took 0.19 uA at 1.75 V and VDD settled at 1.89 V.
     - critical
     - A knee that rises at most about 0.15 V, with the slope after it.
     - limiter_loop ishunt figures (own rows shunt_high, shunt_leak,
       shunt_idle), clamp, startup vdd_final_v
   * - T6
     - 53 of 180 mismatch runs stopped on a false res_xhigh_po operating
       point, so vref_high and vref_low were not measured.
     - major
     - Each sample's operating point is reached as the circuit reaches it,
       from a supply rising from zero, and a false point is an error.
     - vref vref_max and vref_min, every sample giving a value
   * - T7
     - The pending list and the README quoted figures that no run made, and
       the README's table was a placeholder.
     - major
     - The README's table is written from the sign-off report by a committed
       generator that names the run, and each pending reason quotes that run.
     - ``make readme`` against build/signoff/nerith/report.json
   * - T8
     - The match lost a third of the available power (16.1% reflected, 20.4%
       in the coil), because the multiplier's input was 14.6 kohm.
     - minor
     - The match is refitted once at tt and -13 dBm on the extracted core and
       held fixed.
     - harvest efficiency_pct, reflected_pct and match_loss_pct on the
       extracted core
   * - T9
     - ``make`` stopped with an error after the start-up run and never wrote
       its plot, because a missed row makes ``signoff sim`` exit non-zero.
     - major
     - The main job writes its plot and names the missed rows whatever the
       verdict, then exits with the simulation's status.
     - ``make`` on a clean clone
   * - T10
     - VDD's rise stalled near 1.3 V at every corner, about 9 uA going to the
       limiter while its sense node lagged behind VDD through 52 Mohm.
     - major
     - A sense node that follows VDD on a ramp.
     - limiter_loop ishunt_ramp_ua (own row shunt_ramp, at most 1 uA below
       1.3 V on a 1 us ramp)
   * - U1
     - At 1 MHz the supply reaches VREF through the degeneration nodes, not
       the gates, so a gate capacitor to VDD gives no rejection.
     - critical
     - Degeneration nodes that follow VDD, or a VREF filter that fits the
       start-up.
     - reference psrr_1mhz_db at every corner, startup vref_dev_mv
   * - U2
     - Without the branch_a capacitor the loop crosses at 105 to 150 kHz,
       and buying it back costs quiescent current or mismatch.
     - major
     - Speed from the boosted OTA while the reference starts.
     - loop phase_margin_deg and unity_gain_khz boosted and quiescent,
       ref_startup settle_us, iq
   * - U3
     - A READY delay of IBIAS into a MIM capacitor follows R times C, not the
       loop, and would rise at 4.1 us at ss_cold.
     - major
     - A delay timed by a copy of the OTA tail into a MOS capacitor.
     - startup ready_us (own row ready_time, at most 3.2 us)

4 Review of the start-up as built
=================================

Once every part of the specification stood, the bandgap's start-up was read
against its own whole-circuit and reference runs at the three corners (cases
V1 to V5). A second reading worked two proposed gate drives by hand and
checked its device values against the netlist and the waveforms (cases W1 to
W5). The table gives each case, its severity, the fix and the figure that
covers it. Design failures 3.19 to 3.24 give the figures of the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Bandgap and reset drew 1.5 to 15.5 uA while the kick was high, against
       about 20 uA harvested at -10 dBm, because the supply check's PMOS,
       fully on at zero core current, drove into the kick's reset NMOS.
     - critical
     - The supply check's sense is switched off during the kick, inverters
       on slow nodes have weak pull-ups, and every start-up current comes
       from a bounded source. Still above 2 uA at times (design failure
       3.21).
     - ref_startup supply_peak_ua (own row startup_current, at most 2 uA on
       the 10 and 30 us ramps)
   * - V2
     - A resistor pulled the gate against the supply's slope, and the clamp
       held it 85 mV beyond its working level until the kick ended.
     - critical
     - A Widlar pull sized on the gate's measured charge, a weak-inversion
       clamp, and a kick that ends once the gate has arrived. The level still
       spreads over the corners (3.24).
     - ref_settle, ready_time, release_time, vref_quiet
   * - V3
     - The clamp node floated after the kick and crept for hundreds of
       microseconds.
     - major
     - A switch holds it at VDD once the kick ends.
     - iq, which fails a run whose current still moves by 1% from 200 to
       300 us, and the vref bench's drift test
   * - V4
     - The same mismatch sample ended in two states. One was another sample
       drawn without the sign-off command's settings, and in the other the
       kick fired again every 8 us.
     - major
     - Weaker pull-ups, a stronger sense and a kick latch (3.20).
     - vref_high and vref_low, and the vref bench's check that READY does
       not fall after 10 us
   * - V5
     - On the return from a dip to 0.7 V, READY rose with the supply check
       alone and the reset released twice, first against a VREF of 0.48 V.
     - critical
     - A low supply check clears the timer. One release at every floor and
       corner, but VREF at that release is still outside its window at
       ss_cold and ff_hot (3.23).
     - supply_dip (own rows dip_releases, dip_release_vdd,
       dip_vref_at_release and dip_por_low at floors of 0.3, 0.7 and 0.95 V)
   * - W1
     - A replica clamp has no end point: a fast pull drags the gate to
       ground, a slow one takes about 7 us.
     - critical
     - Not taken. The clamp carries the pull while the gate is held, and the
       gate is released once it has arrived.
     - ref_settle
   * - W2
     - An adaptive-bias OTA cannot steer the gate from below balance, where
       its inputs differ by at most Vt ln 8.
     - critical
     - Not taken. The start-up brings the gate near its working level.
     - ref_settle
   * - W3
     - A READY that waits for a small OTA imbalance has no workable setting.
     - major
     - Not taken. The timer stays held at zero while the kick is high.
     - ready_time, ramp_vref_at_release
   * - W4
     - VDD passes 1.0 V at 1.58 us at ss_cold, so a budget of 1.3 us fails
       before the reference is involved.
     - major
     - The start-up budget takes VDD's times from the whole-circuit run.
     - release_time
   * - W5
     - The gate holds about 1.9 pF, not 7 pF.
     - major
     - The gate's charge from VDD to its working level was measured with the
       OTA output opened (0.78, 0.97 and 0.57 pC at tt, ss_cold and ff_hot),
       and the pull is sized on it.
     - design failure 3.24

5 Review of the rebuilt start-up
================================

The start-up of design failures 3.20 to 3.24 was read against its clean-clone
CI run and against decks of the bandgap and reset fed with that run's VDD at
each corner (cases X1 to X7). A fresh reading worked the budget and those
cases by hand and in small decks of devices copied from the netlist (cases Y1
to Y5). The start-up was then rebuilt. Design failures 3.27 to 3.33 and 4.8
give the figures of the decks, and the README's results table those of the
CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the gate held ideally at its working drop, VREF came within 5%
       only at 3.2 to 3.5 us, so no gate drive alone met 4 us.
     - critical
     - The budget counts the R2 node, the branch nodes and the loop as well
       as the gate (X2, X3), and the steps overlap.
     - release_time, ready_time
   * - X2
     - The R2 node charged with a time constant of about 0.9 us at ss_cold.
     - critical
     - R2 at 0.35 um wide, a 1.5 um2 sense on vcore and a 15 fF filter
       capacitor: 0.36, 0.46 and 0.27 us at tt, ss_cold and ff_hot. The
       narrower R2 adds about 2 mV of VREF at one sigma, above the ratio
       allowance but with vref_high and vref_low still met; the 1 MHz
       rejection is 20.7 dB at ss_cold.
     - ref_settle, vref_high, vref_low, psrr_1mhz, noise
   * - X3
     - The OTA's inputs were up to 87 mV apart when the gate was handed over,
       and the precharge's end stepped them by about 50 mV.
     - critical
     - The branches are shorted and the OTA's output is parked on the clamp
       node while the kick is high; the precharge ends about 0.1 us after
       arrival and the hand-over comes 0.4 to 0.7 us after arrival.
     - ref_settle, release_vref, ramp_vref_at_release
   * - X4
     - READY waited a fixed 1.9 us after a kick that itself ended late.
     - major
     - The kick ends 0.4 to 0.7 us after the gate arrives, and the timer,
       still a copy of the OTA current into a MOS gate, runs about 1.3 us
       (decks of the bandgap and reset on the start-up VDD).
     - ready_time, release_vref, ramp_vref_at_release
   * - X5
     - The reset's release and its boost's end moved VREF by about 15 mV.
     - major
     - The reset's tail boost is removed (design failure 4.8). The release
       step itself is inside vref_quiet and ref_settle.
     - vref_quiet, ref_settle
   * - X6
     - The pull reached the gate late, because it charged the clamp node
       too and the clamp took it once at its own level.
     - critical
     - A pull from the supply's slope (at most 2.7 uA on the -10 dBm start
       at ss_cold, 4.5 uA on a 1 us ramp at ff_hot), tapered by a copy of
       the gate's drop and cut by the arrive latch, and a fixed 0.8 uA hold
       into the clamp.
     - release_time, startup_current
   * - X7
     - The start-up's steps ran one after another.
     - major
     - Gate pull, branch and bias precharge and the R2 node run together;
       only the settling delay follows arrival.
     - release_time
   * - Y1
     - The gate needs no displacement current while VDD rises; the first
       reading of X6 assumed 1.1 uA.
     - critical
     - The displacement term is not budgeted. The gate's 0.1 pF to ground
       does draw 60 to 80 nA through the clamp switches, which hold the gate
       8 to 16 mV beyond the clamp; the NMOS half is 8 um wide.
     - release_vref
   * - Y2
     - A gate within 10% of its drop allows 0.6 to 1.45 times the working
       current.
     - critical
     - The clamp is held by a fixed current and gives the working current
       within 4% at the three corners with an ideal hold; the hold from the
       kit's devices moves by +1% and -8% (design failure 3.30).
     - release_vref, ramp_vref_at_release
   * - Y3
     - The other start-up currents leave about 0.56 uA of the 2 uA for the
       pull on the 10 and 30 us ramps.
     - critical
     - The reset's boosted tail (0.4 uA) is removed and the slope pull is
       small on slow ramps. Still above 2 uA: the hold, its reference, the
       precharge and the slope pull's floor flow together while the kick
       is high. Not fixed.
     - startup_current (pending)
   * - Y4
     - A release that moves VREF by 15 mV fails ref_settle on the 1 us ramp
       at ss_cold.
     - major
     - As X5; the release on that ramp comes at about 3.2 us.
     - ref_settle
   * - Y5
     - A level test on VREF cannot place READY, and misses the half-on core
       after a dip.
     - major
     - READY stays a timer after the kick. The weak sense on vcore catches
       the core left at 13% after a dip to 0.3 V (design failure 3.33); the
       half-on core after a dip to 0.7 V is not turned off.
     - dip_releases, dip_vref_at_release (pending)
   * - Z1
     - With slow transistors at 70 C the timer runs 30% slower, and the
       reset releases at 4.37 us.
     - major
     - Not fixed. A faster timer breaks ramp_vref_at_release at ff_hot
       (design failure 5.8).
     - startup at ss_hot, make crossings (pending)
   * - Z2
     - The 30 seeds of vref_low pass by their draw: 300 seeds give 567.1 mV
       at ss_cold, the OTA loads' threshold mismatch leading.
     - minor
     - Not fixed. Larger OTA devices broke phase margin, ref_settle or
       release_time (design failure 3.35).
     - make mismatch (pending)
   * - Z3
     - At fast corners READY is high below the reference's floor (T3); a
       supply stalled there, then raised fast, can release the reset before
       VREF is within 5%.
     - minor
     - Not fixed; the datasheet now claims less.
     - No bench stalls the supply.

The fix of R3 held the reset's comparator at 450 nA until release for a delay
of at most 50 ns on a 0.6 V/us ramp. With the boost removed (X5) it runs at
50 nA. The rebuilt READY comes at least a microsecond after VDD passes 0.9 V,
so on the fast start the comparator has decided before the release that READY
gates; release_vdd and ramp_release_vdd cover the release point.
