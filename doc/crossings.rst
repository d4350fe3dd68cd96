.. ----------------------------------------------------------------------------
.. crossings.rst
.. Shortest benches at the crossings of the specified ranges
.. ----------------------------------------------------------------------------

==========================
nerith crossing corners
==========================

1 Run
=====

The sign-off corners pair slow process with cold, low supply and high
resistors and capacitors, and fast process with hot, high supply and low
resistors and capacitors. The specified ranges also allow the other pairings,
so each block's shortest bench was run once at six crossings, outside CI,
and the whole-circuit start-up at the three crossings of process and
temperature. Each bench ran through
``signoff sim crossings/nerith.toml BENCH --corner NAME`` (the lanes of
``make crossings``), on the schematics of the limiter, bandgap and reset, the
extracted multiplier and, in the start-up, core_load's kit cells. Every
figure below is from one run of ``make crossings`` on a clean clone of commit
7823e95, from 14:09 to 14:40 UTC on 2026-12-24, and each log is kept under
build/crossings/. The figures of the five earlier corners are the same, to
the digits below, as those of the earlier runs of the same netlists.

The configuration crossings/nerith.toml includes the sign-off configuration,
and through it the locked limits, so every row is the specification's own and
no number is copied. It adds the corners below.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 16

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - R and C
   * - ss_cold_low_rc
     - ss
     - 1.2
     - 0
     - low
   * - ss_cold_high_supply
     - ss
     - 1.8
     - 0
     - high
   * - ff_hot_low_supply
     - ff
     - 1.2
     - 70
     - high
   * - tt_cold
     - tt
     - 1.5
     - 0
     - typical
   * - tt_hot
     - tt
     - 1.5
     - 70
     - typical
   * - ss_hot
     - ss
     - 1.2
     - 70
     - high

The corner supply reaches only the benches that use it. limiter_loop and por
set VDD themselves, and harvest and startup make their own, so for
limiter_loop the corner ss_cold_high_supply is the sign-off corner ss_cold
again. The vref bench sweeps temperature from 0 to 70 C itself and was run
without mismatch samples, so its tt_cold and tt_hot runs are the same deck.
The start-up takes about 35 minutes a run, so it ran at ss_hot, tt_hot and
tt_cold alone. Fast transistors at 0 C are not among the corners, and the
clamp, ref_startup, supply_dip, loop and iq benches were not run at any
crossing.

``signoff sim`` judges every row at every corner it runs. Rows that the
specification states at typical alone (shunt_idle, efficiency_stretch) are
printed at these corners too, and their figures there are for information.

2 Limiter
=========

The limiter meets every row at four crossings, misses shunt_high at
ss_cold_low_rc and gives no judged figure at ss_hot. The table gives the
figures of limiter_loop.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 14 16

   * - Corner
     - ishunt_1v3_ua
     - ishunt_1v5_ua
     - ishunt_1v75_ua
     - phase_margin_deg
     - ishunt_ramp_ua
     - Rows
   * - ss_cold_low_rc
     - 0.0095
     - 0.0198
     - 1.41
     - 48.9
     - 1.9e-7
     - shunt_high missed
   * - ss_cold_high_supply
     - 0.0072
     - 0.0193
     - 36.9
     - 47.5
     - 2.0e-7
     - met
   * - ff_hot_low_supply
     - 0.0439
     - 26.9
     - 211.3
     - 51.1
     - 4.3e-4
     - met
   * - tt_cold
     - 0.0087
     - 0.0284
     - 94.6
     - 47.2
     - 4.8e-7
     - met
   * - tt_hot
     - 0.0262
     - 0.422
     - 217.7
     - 52.1
     - 1.1e-4
     - met
   * - ss_hot
     - 0.0179
     - 0.214
     - 188.6
     - none
     - 5.4e-5
     - not measured

At ss_cold_low_rc the 25 uA point lies near 1.78 V. Low resistors lower both
the pull-down, so the PMOS must carry more current for the same shunt gate
voltage, and the feed, so the diode runs at a higher current. Together they
raise the knee by about 36 mV against the high resistors of ss_cold, on top of
the process shift. The rows leave 0.25 V between 0.1 uA at 1.5 V (tt) and
25 uA at 1.75 V, and this crossing needs 0.26 V. It is not mended. The three
attempts are recorded in nerith design failures, 2.9.

At ss_hot the bench's largest feed, 250 uA, settles VDD at 2.003 V, outside
the bench's window of 1 to 2 V, so the run reports an error and signoff
takes none of its figures. The figures in the table are those that the same
run printed. The loop's margin is 50.9 degrees at 100 uA and 102.7 degrees
at 250 uA. The shunt's current flattens above about 190 uA at slow
transistors and 70 C, and the same feed gives 1.86 to 1.98 V at the other
crossings. The clamp bench, which judges VDD at 0 dBm, was not run at any
crossing. This is not mended.

3 Reference
===========

The reference meets psrr_dc at every crossing and psrr_1mhz at five. At
ss_cold_low_rc it gives 17.3 dB at 1 MHz against 20 dB, because the low
resistors lower the output filter's 2 Mohm and the supply reaches VREF
through the output source's drain junction (nerith design failures, 3.27).
That crossing found no true operating point before the start-up was rebuilt.
The table gives the figures of the reference bench and, from the vref bench
run without mismatch samples, the VREF range over 0 to 70 C, which is reached
by supply ramps. The vref rows are stated with 30 samples at the sign-off
corners, so these VREF figures judge no row. The noise is from .noise and is
printed only.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12

   * - Corner
     - psrr_dc_db
     - psrr_1mhz_db
     - noise_uvrms
     - vref_min (V)
     - vref_max (V)
   * - ss_cold_low_rc
     - 62.2
     - 17.3
     - 674
     - 0.5964
     - 0.5986
   * - ss_cold_high_supply
     - 84.8
     - 25.0
     - 654
     - 0.5987
     - 0.6002
   * - ff_hot_low_supply
     - 61.2
     - 25.2
     - 710
     - 0.5985
     - 0.6016
   * - tt_cold
     - 80.5
     - 22.7
     - 686
     - 0.5985
     - 0.6001
   * - tt_hot
     - 64.3
     - 26.4
     - 698
     - 0.5985
     - 0.6001
   * - ss_hot
     - 58.6
     - 23.8
     - 669
     - 0.5982
     - 0.6003

The tt_cold and tt_hot vref runs are the same deck, because the bench sweeps
temperature itself.

4 Power-on reset
================

The reset meets por_release, por_hysteresis, por_releases and the VREF floor
row at every crossing. The table gives the figures of the por sweep.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 14 10 16

   * - Corner
     - release_v
     - assert_v
     - hysteresis_mv
     - releases
     - vref_at_0v99_v
   * - ss_cold_low_rc
     - 1.076
     - 1.002
     - 74.5
     - 2
     - 0.597
   * - ss_cold_high_supply
     - 1.081
     - 1.004
     - 77.0
     - 2
     - 0.599
   * - ff_hot_low_supply
     - 1.095
     - 1.014
     - 80.8
     - 2
     - 0.599
   * - tt_cold
     - 1.083
     - 1.006
     - 76.5
     - 2
     - 0.601
   * - tt_hot
     - 1.086
     - 1.007
     - 79.1
     - 2
     - 0.598
   * - ss_hot
     - 1.083
     - 1.003
     - 80.1
     - 2
     - 0.598

5 Multiplier
============

The extracted multiplier meets the efficiency row at every crossing. The
table gives the figures of harvest at -13 dBm into 240 kohm.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 16 18

   * - Corner
     - efficiency_pct
     - vout_v
     - reflected_pct
     - match_loss_pct
   * - ss_cold_low_rc
     - 31.9
     - 1.960
     - 4.0
     - 25.9
   * - ss_cold_high_supply
     - 32.2
     - 1.969
     - 4.4
     - 25.2
   * - ff_hot_low_supply
     - 27.7
     - 1.826
     - 4.7
     - 24.7
   * - tt_cold
     - 31.2
     - 1.936
     - 4.6
     - 24.9
   * - tt_hot
     - 28.9
     - 1.865
     - 4.0
     - 25.9
   * - ss_hot
     - 30.4
     - 1.911
     - 3.7
     - 26.5

The output settles above the 1.8 V device rating at every crossing, as at the
sign-off corners (nerith design failures, 1.3), because this bench has no
limiter. The stretch row (30% at tt) is printed at these corners too, and is
below 30% at ff_hot_low_supply and tt_hot.

6 Whole circuit
===============

The whole circuit starts from zero at -10 dBm, releases the reset once and
runs core_load at the three crossings of process and temperature, but the
release comes after the 4 us of release_time at ss_hot. The table gives the
figures of the start-up bench, and the VDD columns give the supply at the
release and at the end of the 12 us run.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 10 14 14 12 12

   * - Corner
     - ready_us
     - release_us
     - releases
     - release_vdd_v
     - vref_at_release_v
     - vref_dev_mv
     - act_edges
   * - ss_hot
     - 4.365
     - 4.374
     - 1
     - 1.550
     - 0.5956
     - 1.07
     - 8
   * - tt_hot
     - 3.616
     - 3.622
     - 1
     - 1.540
     - 0.6044
     - 1.10
     - 8
   * - tt_cold
     - 3.133
     - 3.137
     - 1
     - 1.708
     - 0.6098
     - 0.99
     - 8

VDD settles at 1.578, 1.553 and 1.711 V. At ss_hot VREF is within 5% for
good from 2.70 us, earlier than at ss_cold (2.90 us in the clean-clone CI
run of commit 8d76842), but READY rises only at 4.36 us,
so release_time is missed there by 0.37 us. The timer that READY waits for
copies the OTA's current, and with slow transistors its node charges about
30% more slowly at 70 C than at 0 C (decks of the bandgap and reset on a
1 us supply ramp), while the reference itself is no slower. A faster timer made
VREF at release leave its window on the fast supply ramps at ff_hot, and
none of three attempts kept every row (nerith design failures, 5.8), so
the miss stands in the project's pending list. ready_time, itself pending at
the sign-off corners, is missed at ss_hot and tt_hot and met at tt_cold.
