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
     - 0.6 V reference, high impedance (2 Mohm filter), for gates only
   * - POR_N
     - output
     - reset to the logic, low while asserted, CMOS on VDD
   * - VSS
     - ground
     - substrate and return

IBIAS and READY run between the bandgap and the reset inside the IP. READY is
low at every supply below the reference's floor and rises once the start-up
has let go, a timer that tracks the loop has run out and VDD has the reset's
headroom. POR_N stays low while READY is low.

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

The table below was written by model/datasheet.py from the CI run (.ci/run) on a clean clone of commit f62df1c on 2026-12-23, 06:12 to 06:41 UTC, whose verdict was SIGNOFF OPEN. Each row is judged at tt (1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.8 V, 70 C, low resistors and capacitors) unless it shows one corner. Where a row has several runs at a corner (ramps, supplies, mismatch samples) the range is given, and a dash means no value. The source column says whether a figure comes from the model, the schematic, the extracted layout, the RTL or the routed layout. A pending row is not met yet and is listed in section 7.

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
     - 1.698
     - 1.77
     - 1.598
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
     - 1.651
     - -
     - -
     - schematic
     - pass
   * - function
     - VDD at the end of the start-up run, -10 dBm, logic running
     - 1.2 to 1.8
     - V
     - 1.651
     - 1.737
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
     - 5.502
     - 7.05
     - 4.62
     - schematic
     - pending
   * - vref_quiet
     - VREF departure from its operating point from 8 us on, logic switching
     - at most 6
     - mV
     - 1.786
     - 8.077
     - 4.638
     - schematic
     - pending
   * - vref_high
     - Highest VREF over 0 to 70 C, mean plus 3 sigma, untrimmed
     - at most 0.63
     - V
     - -
     - -
     - -
     - no value
     - pending
   * - vref_low
     - Lowest VREF over 0 to 70 C, mean minus 3 sigma, untrimmed
     - at least 0.57
     - V
     - -
     - -
     - -
     - no value
     - pending
   * - psrr_dc
     - Reference PSRR at DC
     - at least 40
     - dB
     - 73.91
     - 59.47
     - 65.6
     - schematic
     - pass
   * - psrr_dc_stretch
     - Reference PSRR at DC, typical
     - at least 50
     - dB
     - 73.91
     - -
     - -
     - schematic
     - stretch
   * - psrr_1mhz
     - Reference PSRR at 1 MHz
     - at least 20
     - dB
     - 29.44
     - 27.87
     - 29.2
     - schematic
     - pass
   * - noise
     - VREF output noise, 10 Hz to 10 MHz, from .noise
     - printed only
     - uV
     - 532.3
     - 491.2
     - 582.8
     - schematic
     - stretch
   * - phase_margin
     - Phase margin of the bandgap loop
     - at least 45
     - deg
     - 57.74
     - 52.6
     - 66.92
     - schematic
     - pass
   * - ref_startup
     - VREF after a supply ramp from zero in 1 us and in 100 us
     - 0.57 to 0.63
     - V
     - 0.6011
     - 0.6018
     - 0.5975 to 0.5978
     - schematic
     - pass
   * - model_agreement
     - Largest model-to-transistor VREF difference over 0 to 70 C
     - at most 5
     - mV
     - 0.04772
     - 0.04963
     - 0.07291
     - model against schematic
     - pass
   * - por_release
     - VDD at reset release, rising supply
     - 0.99 to 1.17
     - V
     - 1.079
     - 1.077
     - 1.079
     - schematic
     - pass
   * - por_hysteresis
     - Reset hysteresis referred to VDD
     - at least 50
     - mV
     - 70.61
     - 70.4
     - 67.19
     - schematic
     - pass
   * - iq
     - Quiescent current of reference, limiter and reset, 1.5 V, 27 C
     - at most 1.2
     - uA
     - 1.066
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
     - 1.637
     - 1.722
     - 1.514
     - schematic
     - pass
   * - release_vref
     - VREF at the first reset release from zero at -10 dBm
     - 0.57 to 0.63
     - V
     - 0.5742
     - 0.5733
     - 0.5924
     - schematic
     - pass
   * - ready_time
     - READY rising from zero at -10 dBm
     - at most 3.2
     - us
     - 5.497
     - 7.043
     - 4.615
     - schematic
     - pending
   * - logic_edges
     - Full-swing edges at the end of the last inverter chain, 8 to 12 us
     - 8
     -  
     - 8
     - 6
     - 8
     - schematic
     - pending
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
     - 1.083 to 1.5
     - 1.082 to 1.2
     - 1.082 to 1.799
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
     - 0.6013
     - 0.603
     - 0.5969
     - schematic
     - pass
   * - ref_settle
     - Last time VREF is more than 6 mV from its final value, 1 us supply ramp
     - at most 4
     - us
     - 5.577
     - 8.686
     - 8.31
     - schematic
     - pending
   * - ramp_vref_at_release
     - VREF at reset release on supply ramps
     - 0.57 to 0.63
     - V
     - 0.5797 to 0.6024
     - 0.572 to 0.6032
     - 0.5936 to 0.6115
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
schematic within 0.073 mV over 0 to 70 C at every corner (run
``signoff sim -j 1 signoff/nerith.toml model --corner tt,ss_cold,ff_hot`` at
commit c0daa75, row model_agreement). The reference model document gives the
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
     - 5.4
     - 5.3
     - 5.7
   * - OTA offset
     - 18.6
     - 17.5
     - 21.7
   * - Source mismatch
     - 13.7
     - 14.0
     - 13.3
   * - Root sum of squares
     - 23.8
     - 23.0
     - 26.1

The vref bench measures 6.8 to 8.1 mV at 1 sigma on the schematic (30
fixed-seed samples at each corner and supply, runs named in the reference
model document), against the model's 7.7 to 8.7 mV. The mean less 3 sigma
is 572.8 to 575.6 mV and the mean plus 3 sigma 620.5 to 623.0 mV, inside the
specified 570 to 630 mV. The OTA's input offset is the largest term.

VREF noise from 10 Hz to 10 MHz is 532.3 uV rms at tt (reference bench, and
``.noise`` of the model run, schematic). It is an estimate from ``.noise``.
The OTA input pair (354.8 uV) and the pnps (342.5 uV, Q1 alone 264.9 uV,
mostly flicker) dominate. The kit's res_xhigh_po makes no body noise in
ngspice, so the resistors add only 4.4 uV there. Thermal noise of resistors of
the same values would bring the total to an estimated 642 uV at tt, R0 being
the largest share (model estimate, same run).

7 Open items
============

The rows below are not met yet and stand in the project's pending list. Their
figures are in the table of section 4.

.. list-table::
   :header-rows: 1

   * - Row
     - State
   * - release_time, ready_time
     - The reset releases after the 4 us limit (and READY rises after 3.2 us) at every corner, because the reference starts near 1.25 V of VDD and READY then waits for its timer.
   * - ref_settle, vref_quiet
     - VREF settles late on the 1 us ramp, and at ss_cold it is still more than 6 mV from its operating point after 8 us in the start-up run.
   * - logic_edges
     - With the late release at ss_cold, ACT makes fewer than 8 edges from 8 to 12 us.
   * - vref_high, vref_low
     - A few mismatch samples at 1.8 V give no value, because VREF still moves after 40 us, so the rows are not judged. The samples that settle are inside 570 to 630 mV.
   * - shunt_high at the crossing corners
     - The limiter sinks 1.41 uA at ss_cold with low resistors and capacitors, against 25 uA (crossing corners document).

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
