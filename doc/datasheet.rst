.. ----------------------------------------------------------------------------
.. datasheet.rst
.. nerith supply and reference IP datasheet
.. ----------------------------------------------------------------------------

===================================================
nerith: RF-to-DC supply and 0.6 V reference, SKY130
===================================================

1 Description
=============

nerith is the supply front end of a passive UHF RFID tag in sky130A. A
three-stage CMOS voltage multiplier with self threshold cancellation turns
the 900 MHz carrier into VDD on a 20 pF storage capacitor. A diode-referenced
shunt limiter holds VDD below 1.9 V at high field. A Banba current-mode
bandgap gives a 0.6 V reference (VREF), a 50 nA bias current (IBIAS) and a
ready flag (READY), and a power-on reset compares a divided VDD with VREF and
releases POR_N to the tag's logic at 1.08 V, with 70 mV of hysteresis.

Each block is a hand-written SPICE subcircuit in ``cells/``. The multiplier
core is drawn (``layout/multiplier.py``) and is simulated from its extracted
netlist in every bench that holds it. The limiter, bandgap and reset are
simulated from their schematics with estimated wire loads. The reference is
untrimmed, so every VREF figure below is stated before trim.

2 Pins
======

The top level, ``cells/nerith.spice``, has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RF
     - input
     - 900 MHz carrier from the antenna's L-match
   * - VDD
     - output
     - harvested supply, 1.2 to 1.8 V in operation, to the storage capacitor and the tag's logic
   * - VREF
     - output
     - 0.6 V reference, high impedance (2 Mohm, 15 fF filter), for gates only
   * - POR_N
     - output
     - reset to the logic, low while asserted, CMOS on VDD
   * - VSS
     - ground
     - substrate and return

IBIAS and READY run between the bandgap and the reset inside the IP. READY
rises once the start-up has let go, a timer that tracks the loop has run out
and VDD has the reset's headroom, and at fast corners it can already be high
with VDD below the reference's floor. It falls, with its timer cleared, when
that headroom is lost in a supply dip. POR_N stays low while READY is low.
After a supply held below the reference's floor and then raised within
microseconds, the reset can release before VREF is within 0.57 to 0.63 V, and
at ff_hot it has been seen to release with VREF above 0.63 V.

3 Operating conditions
======================

The figures of section 4 hold under the conditions below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Carrier
     - 900 MHz, from a 50 ohm source through a lumped L-match (107.3 nH with a Q of 30, 0.182 pF), fitted at tt for -13 dBm on the extracted core and held fixed
   * - Available power
     - -13 dBm for the efficiency row, -10 dBm for start-up, up to 0 dBm for the clamp
   * - Supply (VDD)
     - 1.2 to 1.8 V, harvested and limited
   * - Temperature
     - 0 to 70 C
   * - Load
     - 20 pF storage (kit MIM capacitors), and the tag's logic (core_load, clocked at 1 MHz)
   * - Corners
     - tt (1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C, high resistors and capacitors), ff_hot (ff, 1.8 V, 70 C, low resistors and capacitors)

4 Electrical characteristics
============================

.. characteristics begin: written by model/datasheet.py

The table below was written by model/datasheet.py from the CI run (.ci/run) on a clean clone of commit 8d76842 on 2026-12-24, 14:50 to 15:32 UTC, whose verdict was SIGNOFF OPEN. Each row is judged at tt (1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.8 V, 70 C, low resistors and capacitors) unless it shows one corner. Where a row has several runs at a corner (ramps, supplies, mismatch samples) the range is given, and a dash means no value. The source column says whether a figure comes from the model, the schematic, the extracted layout, the RTL or the routed layout. A pending row is not met yet and is listed in section 7.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - State
   * - efficiency
     - Conversion efficiency, 900 MHz, -13 dBm available, 240 kOhm load, extracted multiplier
     - at least 15
     - %
     - 30.32
     - 32.22
     - 26.76
     - extracted
     - pass
   * - efficiency_stretch
     - Conversion efficiency at -13 dBm, typical, extracted
     - at least 30
     - %
     - 30.32
     - -
     - -
     - extracted
     - stretch
   * - clamp
     - Highest VDD at 0 dBm available with no load
     - at most 1.9
     - V
     - 1.696
     - 1.767
     - 1.595
     - schematic
     - pass
   * - limiter_phase_margin
     - Phase margin of the limiter loop over its shunt current range
     - at least 45
     - deg
     - 48.77
     - 47.54
     - 52.24
     - schematic
     - pass
   * - function_typical
     - VDD at the end of the start-up run, -10 dBm, logic running, typical
     - 1.2 to 1.8
     - V
     - 1.65
     - -
     - -
     - schematic
     - pass
   * - function
     - VDD at the end of the start-up run, -10 dBm, logic running
     - 1.2 to 1.8
     - V
     - 1.65
     - 1.736
     - 1.53
     - schematic
     - pass
   * - releases
     - Reset releases from zero at -10 dBm
     - 1
     -  
     - 1
     - 1
     - 1
     - schematic
     - pass
   * - release_time
     - Reset release time from zero at -10 dBm
     - at most 4
     - us
     - 3.27
     - 3.783
     - 3.062
     - schematic
     - pass
   * - vref_quiet
     - VREF departure from its operating point from 8 us on, logic switching
     - at most 6
     - mV
     - 1
     - 1.463
     - 1.082
     - schematic
     - pass
   * - vref_high
     - Highest VREF over 0 to 70 C, mean plus 3 sigma, untrimmed
     - at most 0.63
     - V
     - 0.5772 to 0.6247
     - 0.5768 to 0.6256
     - 0.5778 to 0.6232
     - schematic
     - pass
   * - vref_low
     - Lowest VREF over 0 to 70 C, mean minus 3 sigma, untrimmed
     - at least 0.57
     - V
     - 0.5746 to 0.6214
     - 0.5739 to 0.6222
     - 0.5733 to 0.6207
     - schematic
     - pass
   * - psrr_dc
     - Reference PSRR at DC
     - at least 40
     - dB
     - 73.92
     - 59.41
     - 65.92
     - schematic
     - pass
   * - psrr_dc_stretch
     - Reference PSRR at DC, typical
     - at least 50
     - dB
     - 73.92
     - -
     - -
     - schematic
     - stretch
   * - psrr_1mhz
     - Reference PSRR at 1 MHz
     - at least 20
     - dB
     - 24
     - 20.72
     - 23.97
     - schematic
     - pass
   * - noise
     - VREF output noise, 10 Hz to 10 MHz, from .noise
     - printed only
     - uV
     - 690
     - 654.7
     - 731.8
     - schematic
     - stretch
   * - phase_margin
     - Phase margin of the bandgap loop
     - at least 45
     - deg
     - 61.55
     - 56.08
     - 69.65
     - schematic
     - pass
   * - ref_startup
     - VREF after a supply ramp from zero in 1 us and in 100 us
     - 0.57 to 0.63
     - V
     - 0.6
     - 0.6003
     - 0.5974
     - schematic
     - pass
   * - model_agreement
     - Largest model-to-transistor VREF difference over 0 to 70 C
     - at most 5
     - mV
     - 0.0342
     - 0.05155
     - 0.05629
     - model against schematic
     - pass
   * - por_release
     - VDD at reset release, rising supply
     - 0.99 to 1.17
     - V
     - 1.085
     - 1.081
     - 1.09
     - schematic
     - pass
   * - por_hysteresis
     - Reset hysteresis referred to VDD
     - at least 50
     - mV
     - 78.29
     - 77.04
     - 78.48
     - schematic
     - pass
   * - iq
     - Quiescent current of reference, limiter and reset, 1.5 V, 27 C
     - at most 1.2
     - uA
     - 1.038
     - -
     - -
     - schematic
     - pass
   * - logic_mismatches
     - Self-checking bench, RTL against its model
     - at most 0
     -  
     - 0
     - -
     - -
     - RTL and gates in Icarus
     - pass
   * - logic_unknowns
     - Unknown outputs during and after reset in Icarus
     - at most 0
     -  
     - 0
     - -
     - -
     - RTL and gates in Icarus
     - pass
   * - route_violations
     - Routing and DRC violations after the stock flow
     - at most 0
     -  
     - 0
     - -
     - -
     - routed layout
     - pass
   * - slack_slow
     - Worst setup or hold slack, slow corner, 5% derate
     - at least 0
     - ns
     - 2.326
     - -
     - -
     - routed layout
     - pass
   * - slack_fast
     - Worst setup or hold slack, fast corner, 5% derate
     - at least 0
     - ns
     - 0.1645
     - -
     - -
     - routed layout
     - pass
   * - release_vdd
     - VDD at the first reset release from zero at -10 dBm
     - at least 0.99
     - V
     - 1.642
     - 1.714
     - 1.531
     - schematic
     - pass
   * - release_vref
     - VREF at the first reset release from zero at -10 dBm
     - 0.57 to 0.63
     - V
     - 0.6057
     - 0.6008
     - 0.6062
     - schematic
     - pass
   * - ready_time
     - READY rising from zero at -10 dBm
     - at most 3.2
     - us
     - 3.265
     - 3.776
     - 3.058
     - schematic
     - pending
   * - logic_edges
     - Full-swing edges at the end of the last inverter chain, 8 to 12 us
     - 8
     -  
     - 8
     - 8
     - 8
     - schematic
     - pass
   * - por_releases
     - Releases over a supply swept up, down to zero and up again
     - 2
     -  
     - 2
     - 2
     - 2
     - schematic
     - pass
   * - shunt_high
     - Limiter current at 1.75 V
     - at least 25
     - uA
     - 207.8
     - 36.87
     - 253.3
     - schematic
     - pass
   * - shunt_leak
     - Limiter current at 1.3 V
     - at most 1
     - uA
     - 0.01068
     - 0.007246
     - 0.03855
     - schematic
     - pass
   * - shunt_idle
     - Limiter current at 1.5 V, typical
     - at most 0.1
     - uA
     - 0.07445
     - -
     - -
     - schematic
     - pass
   * - shunt_ramp
     - Largest shunt current below 1.3 V on a 0 to 1.5 V supply ramp of 1 us
     - at most 1
     - uA
     - 3.875e-06
     - 2.011e-07
     - 0.0001999
     - schematic
     - pass
   * - ramp_release_vdd
     - VDD at reset release on supply ramps
     - at least 0.99
     - V
     - 1.094 to 1.5
     - 1.09 to 1.2
     - 1.068 to 1.8
     - schematic
     - pass
   * - ramp_releases
     - Reset releases on supply ramps
     - 1
     -  
     - 1
     - 1
     - 1
     - schematic
     - pass
   * - vref_at_floor
     - VREF when VDD first passes 0.99 V on the slow supply sweep
     - 0.57 to 0.63
     - V
     - 0.6003
     - 0.5988
     - 0.597
     - schematic
     - pass
   * - ref_settle
     - Last time VREF is more than 6 mV from its final value, 1 us supply ramp
     - at most 4
     - us
     - 2.756
     - 3.805
     - 3.069
     - schematic
     - pass
   * - ramp_vref_at_release
     - VREF at reset release on monotonic supply ramps from zero, 1 to 100 us
     - 0.57 to 0.63
     - V
     - 0.6027 to 0.6125
     - 0.5906 to 0.6038
     - 0.5778 to 0.6293
     - schematic
     - pass
   * - startup_current
     - Largest supply current of bandgap and reset, averaged over 0.2 us, on supply ramps
     - at most 2
     - uA
     - 3.757 to 3.885
     - 5.218 to 5.589
     - 4.573 to 4.59
     - schematic
     - pending
   * - dip_releases
     - Reset releases on the return from a supply dip
     - 1
     -  
     - 1
     - 1
     - 1
     - schematic
     - pass
   * - dip_release_vdd
     - VDD at the first reset release on the return from a supply dip
     - at least 0.99
     - V
     - 1.189 to 1.637
     - 1.639
     - 1.179 to 1.633
     - schematic
     - pass
   * - dip_vref_at_release
     - VREF at the first reset release on the return from a supply dip
     - 0.57 to 0.63
     - V
     - 0.6046 to 0.6743
     - 0.595 to 0.6118
     - 0.5769 to 0.6559
     - schematic
     - pending
   * - dip_por_low
     - Lowest VDD above 0.4 V with POR_N high, from the reset's assertion in a supply dip on
     - at least 0.99
     - V
     - 1.189 to 1.637
     - 1.639
     - 1.179 to 1.631
     - schematic
     - pass

.. characteristics end

5 Typical curves
================

5.1 Efficiency against available power
--------------------------------------

.. figure:: efficiency.png

   Efficiency into 240 kohm and 20 pF against the available power at the
   three corners, from the extracted multiplier core with the L-match fitted
   at -13 dBm and held fixed. Written by ``model/plot_curves.py`` from the run
   ``make curves`` in build/curves (commit 01d4d0c, 2026-12-23 05:04 to 06:02
   UTC), which is too long for CI. The ss_cold point at -20 dBm gave no
   figure, because the output was still settling near 0.08 V after 50 us. The
   sweep has no limiter, so above -6 dBm the devices see more than 1.8 V. The
   sweep curves document gives the figures.

5.2 VREF against temperature
----------------------------

.. figure:: vref_temperature.png

   VREF against temperature at the three corners, schematic (solid) and the
   model of section 6 (dashed), each at its corner's process and supply.
   Written by ``model/plot_vref.py`` from the model bench of the run named in
   section 4.

5.3 Start-up from zero at typical
---------------------------------

.. figure:: startup_tt.png

   VDD, VREF, READY and POR_N from zero at -10 dBm and tt, the schematic
   blocks with the extracted multiplier core and core_load's kit cells.
   Written by ``model/plot_startup.py`` from the start-up bench of the run
   named in section 4. The release comes after the 4 us of release_time
   (section 7).

5.4 Limiter current against VDD
-------------------------------

.. figure:: limiter_current.png

   The limiter's shunt current against VDD at the three corners (schematic,
   DC sweep), with the clamp level that the clamp bench gives at 0 dBm marked
   on each curve. Written by ``model/plot_curves.py`` from the same
   ``make curves`` run as the efficiency curve.

5.5 Drawn multiplier core
-------------------------

.. figure:: multiplier_layout.png

   The drawn core, written by ``make layout_png`` (``layout/plot.py``) from
   the GDS that ``make layout`` writes. The layout is described in the
   multiplier layout document.

6 Reference accuracy and noise
==============================

VREF is untrimmed. The model of the reference (``model/reference.py``)
states it from the Banba equations with parameters taken from simulations of
the bandgap's own devices at the same corner, and it agrees with the
schematic within 0.057 mV over 0 to 70 C at every corner (model bench of
the run named in section 4, row model_agreement). The reference model document gives the
model, its parameters and the runs in full.

The error budget before trim is given below, in mV at 3 sigma (model, same
run). The random errors are the 1-sigma spreads of 40 fixed-seed mismatch
samples of each device, times their gains at VREF.

.. list-table::
   :header-rows: 1

   * - VREF term, 3 sigma (mV)
     - tt
     - ss_cold
     - ff_hot
   * - VEB spread, Q1 and the Q2 array
     - 1.4
     - 1.3
     - 1.8
   * - Resistor ratio
     - 8.0
     - 7.9
     - 8.2
   * - OTA offset
     - 18.6
     - 17.5
     - 21.7
   * - Source mismatch
     - 13.7
     - 14.0
     - 13.3
   * - Root sum of squares
     - 24.5
     - 23.8
     - 26.8

The vref bench measures 7.5 to 8.1 mV at 1 sigma on the schematic (30
fixed-seed samples at each corner and supply, rows vref_high and vref_low of
the run named in section 4), against the model's 7.9 to 8.9 mV. The mean
less 3 sigma is 573.3 to 575.2 mV and the mean plus 3 sigma 623.0 to
625.6 mV, inside the specified 570 to 630 mV by 3.3 mV at the closest. The
OTA's input offset is the largest term, and R2, narrowed to 0.35 um for the
start-up, raises the resistor ratio term above its allowance.

Thirty samples give each sigma to about 13%, and the rows pass by their draw.
Over the first 300 fixed seeds (the same bench and rows, run with
``signoff sim --samples 300`` at ss_cold and 1.2 V alone, schematic, commit
1285c4f) the sigma is 10.1 mV and vref_low's mean less 3 sigma is 567.1 mV,
so the specified accuracy is missed on its low side. ``make mismatch`` runs
all six corners and supplies at 300 seeds; it has not yet been run on this
circuit. Three attempts at a smaller OTA offset broke the loop's phase
margin, ref_settle or release_time (section 7 and the nerith design failures,
3.35); the one ``make mismatch`` run of the third, at commit 53d496f, gave no
judged figure.

VREF noise from 10 Hz to 10 MHz is 690.0 uV rms at tt (reference bench, and
``.noise`` of the model bench, schematic, run named in section 4). It is an
estimate from ``.noise``. The OTA input pair (444.2 uV) and the pnps
(385.2 uV) dominate. It was 604 uV with a 30 fF output filter capacitor and
the wider R2 of the previous start-up. The kit's res_xhigh_po makes no body
noise in ngspice, so the resistors add only 5.9 uV there. Thermal noise of
resistors of the same values would bring the total to an estimated 853 uV at
tt, R0 being the largest share (model estimate, same run).

7 Open items
============

The rows below are not met yet and stand in the project's pending list. Their
figures are in the table of section 4.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - ready_time
     - READY rises at 3.27 us (tt) and 3.78 us (ss_cold) against 3.2 us, and at 3.06 us at ff_hot. The reset itself releases within 4 us at every corner.
   * - startup_current
     - Bandgap and reset draw 3.8 to 5.6 uA averaged over 0.2 us on the 10 and 30 us ramps, against 2 uA, while the kick holds the gate with its 0.8 uA hold, the hold's reference, the precharge and the slope pull's floor.
   * - dip_vref_at_release
     - After a dip to 0.7 V the core is left half on and the reset releases once, but with VREF at 0.674 V (tt) and 0.656 V (ff_hot), and at 0.631 V after a dip to 0.95 V at tt.
   * - vref_low over 300 mismatch samples
     - Over 300 fixed seeds the mean less 3 sigma of the lowest VREF is 567.1 mV at ss_cold and 1.2 V, against 570 mV (section 6), so the row is missed there; the 30 seeds of the sign-off rows pass.
   * - release_time with slow transistors at 70 C
     - At ss, 70 C and high resistors and capacitors, a crossing of the specified ranges that the three corners above do not hold, the reset releases once at 4.37 us from zero at -10 dBm, against 4 us, so the row is missed there. READY's timer runs slower at 70 C while the reference does not (crossing corners document, nerith design failures 5.8).
   * - shunt_high, psrr_1mhz and the limiter loop at the crossing corners
     - At ss_cold with low resistors and capacitors the limiter sinks 1.41 uA at 1.75 V, against 25 uA, and the reference's rejection at 1 MHz is 17.3 dB, against 20 dB. At ss and 70 C the limiter bench's 250 uA feed settles VDD at 2.003 V, outside its 1 to 2 V window, so its rows give no judged figure there (crossing corners document).

The limits of the checks themselves are stated below.

- The stock flow times core_load with one parasitic extraction corner for
  both timing corners, and its slow library is the kit's ss at 1.28 V and
  -40 C, the lowest supply that the kit's libraries offer, so 1.2 to 1.28 V
  is not covered by a library.
- res_xhigh_po has no temperature coefficient and no body noise in ngspice,
  so VREF against temperature and VREF noise leave both out. Section 6 gives
  the model's estimate of each.
- The efficiency sweep has no limiter, so its points above -6 dBm stress the
  devices beyond 1.8 V. The whole circuit's clamp row covers high field.
