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
       rows ramp_release_vdd and ramp_releases). Met at tt; at ss_cold and
       ff_hot the reset still releases at 0.60 and 0.95 V, so both rows are
       pending.
   * - S3
     - If ACT were the clock gate's enable and the start-up deck loaded it
       as an output, the inverters would never toggle and every start-up row
       would still pass, with VREF at its quietest.
     - major
     - ACT is an output of core_load, the end of its last inverter chain,
       and the clock gate is enabled by the synchronised reset. The
       start-up bench counts full-swing ACT edges from 8 to 12 us.
     - startup act_edges (own row logic_edges, exactly 8 at every corner).
       The row is pending, since the reset releases after 10 us at tt and
       ss_cold and falls back at ff_hot, and it is the row that shows the
       ff_hot failure.
