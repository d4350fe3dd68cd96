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
so each block's shortest bench was run once at five crossings, outside CI.
Each bench ran through
``signoff sim crossings/nerith.toml BENCH --corner NAME`` (the lanes of
``make crossings``), on the schematics of the limiter, bandgap and reset and
the extracted multiplier, and each log is kept under build/crossings/. The
runs were made in two parts on 2026-12-23: harvest and limiter_loop from
01:29 UTC on the netlists of commit 79acbd9 (recorded at commit 128ce8c,
whose cells are the same and whose layout script draws the same GDS), and
reference, vref and por by ``make crossings`` from 02:30 UTC on 2026-12-24 at
commit 230234e, on the bandgap of its second rebuilt start-up and the reset
without its tail boost. In that run limiter_loop gave the same figures as
the earlier one, to the digits below, and harvest gave none, because its
clone held no drawn multiplier; the multiplier is unchanged since the
earlier run, whose harvest figures stand below.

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

The corner supply reaches only the benches that use it. limiter_loop and por
set VDD themselves, and harvest makes its own, so for limiter_loop the corner
ss_cold_high_supply is the sign-off corner ss_cold again. The vref bench
sweeps temperature from 0 to 70 C itself and was run without mismatch
samples, so its tt_cold and tt_hot runs are the same deck.

``signoff sim`` judges every row at every corner it runs. Rows that the
specification states at typical alone (shunt_idle, efficiency_stretch) are
printed at these corners too, and their figures there are for information.

2 Limiter
=========

The limiter meets every row at four crossings and misses shunt_high at
ss_cold_low_rc. The table gives the figures of limiter_loop.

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

At ss_cold_low_rc the 25 uA point lies near 1.78 V. Low resistors lower both
the pull-down, so the PMOS must carry more current for the same shunt gate
voltage, and the feed, so the diode runs at a higher current. Together they
raise the knee by about 36 mV against the high resistors of ss_cold, on top of
the process shift. The rows leave 0.25 V between 0.1 uA at 1.5 V (tt) and
25 uA at 1.75 V, and this crossing needs 0.26 V. It is not mended. The three
attempts are recorded in nerith design failures, 2.9.

3 Reference
===========

The reference meets psrr_dc at every crossing and psrr_1mhz at four. At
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

5 Multiplier
============

The extracted multiplier meets the efficiency row at every crossing. The
table gives the figures of harvest at -13 dBm into 240 kohm, from the run
named in section 1 for harvest.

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

The output settles above the 1.8 V device rating at every crossing, as at the
sign-off corners (nerith design failures, 1.3), because this bench has no
limiter. The stretch row (30% at tt) is printed at these corners too, and is
below 30% at ff_hot_low_supply and tt_hot.
