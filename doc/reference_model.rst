.. ----------------------------------------------------------------------------
.. reference_model.rst
.. VREF model, error budget and noise of the bandgap
.. ----------------------------------------------------------------------------

==========================================
nerith reference model and error budget
==========================================

1 Model
=======

The bandgap is a Banba current-mode reference. Its OTA holds the two branch
nodes equal, each branch carries the same current, and R2 turns a copy of
that current into VREF. The model (``model/reference.py``) states it as

.. math::

   V_{REF}(T) = R_2 \left( \frac{V_{EB1}(T)}{R_1} + \frac{\Delta V_{EB}(T)}{R_0} \right)
              + G_{os} (V_{os} + V_{leak}) + \Delta V_{src} - (R_2 + R_F) I_{reset}

where :math:`\Delta V_{EB} = V_{EB}(I_E) - V_{EB}(I_E/8)` is taken at the
emitter current :math:`I_E` that satisfies :math:`\Delta V_{EB}(I_E) = I_E
R_0`, and :math:`V_{EB1} = V_{EB}(I_E)`. For an ideal pnp :math:`\Delta
V_{EB}` is :math:`V_T \ln 8`. The first term is the CTAT part and the second
the PTAT part. The remaining terms are the loop's departures from that ideal,
each linearised at the core's own operating point:

- :math:`G_{os} V_{os}`, the OTA's systematic input offset (branch a above
  branch b) times the offset gain :math:`G_{os}`, about -6.7.
- :math:`G_{os} V_{leak}`, the further offset that the released start-up
  devices on the OTA output cause by their leakage. These are the two
  switches of the transmission gate from the gate to the clamp node
  (xclamp_p and xclamp_n) and the two that park the OTA output on the clamp
  node during the kick (xpark_p and xpark_n), all off, with the clamp node
  held at VDD.
- :math:`\Delta V_{src}`, the difference of the currents of sources b and ref
  from source a at the same gate. It is set by their drain voltages and by
  the ref source's drawing, two fingers around one shared drain.
- :math:`(R_2 + R_F) I_{reset}`, the current that the reset's comparator input
  draws from VREF through R2 and the output filter.

The same linearisation gives VREF's sensitivity to each random error (OTA
offset, VEB of Q1 and of the Q2 array, each resistor and each source), from
which the error budget of section 4 is built. The tests check every gain
against the loop's equations solved without linearising.

2 Parameters from block simulations
===================================

The model bench (``benches/model.py``, bench ``model``) simulates the
bandgap's own devices, with the sizes of ``cells/bandgap.spice`` and the reset
input of ``cells/por.spice``, through the corner's kit header, at 16
temperatures from 0 to 70 C. It runs the whole bandgap, loaded by the reset
as in the vref bench, at the same temperatures, and writes the two VREF
curves into ``vref_temperature.csv`` of its run folder. The block runs are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Run
     - Circuit
     - Gives
   * - devices
     - one W3p40L3p40 pnp swept in VEB; R1, R0, R2 and the filter resistor
       at the core's voltages; the reset input at VREF
     - VEB against emitter current, resistor values, reset current
   * - source
     - one core source drawn as sources a and b and one drawn as the ref
       source, each with its degeneration, on one gate swept at three drain
       voltages
     - gate voltage at the branch current, current of each drawing against
       drain voltage
   * - ota_bare, ota_loaded
     - the OTA alone, and the OTA with the released clamp and park switches
       on its output (clamp node at VDD, PMOS gates at VDD, NMOS gates at 0), swept in
       input difference and common mode
     - systematic offset and gain at the gate level, leakage offset
   * - mismatch
     - 40 fixed-seed samples of each matched device at the model's operating
       point, at the corner temperature
     - 1-sigma errors of each device
   * - bandgap
     - the bandgap and the reset at the corner supply, operating point swept
       from 0 to 70 C and back in 1 C steps
     - VREF of the schematic
   * - noise
     - the bandgap and the reset, ``.noise`` from 10 Hz to 10 MHz and an
       ``.ac`` transfer from each core resistor to VREF
     - output noise by device, resistor thermal noise estimate

The bandgap is compared at its operating point and not at the end of a
start-up transient. Once released, the clamp node is held at VDD by
xclamp_top, and the switches that leak into the OTA output are modelled in
that state.

The sweep starts each point from the last, but a point can still land on a
false operating point. Some draw a reversed or far too large supply current
(VREF at 1.04 V with 1.1 mA drawn at ss_cold and 2 C on the way down). The
kick latch also has two false solutions, half-way between its states and fully
set, both with READY low. Each temperature is therefore taken from a sweep
whose point draws 0.2 to 10 uA with READY high. The two sweeps must agree
within 0.1 mV where both are valid, and a temperature that neither sweep
solves voids the run. The sweeps start from the start-up nodes as released.
They run at a relative tolerance of 1e-6 with up to 1000 iterations a point,
because at ngspice's defaults VREF scattered by up to 0.13 mV from one degree
to the next at tt, and a point that ran out of iterations fell back on gmin
stepping, which often found the latch's false states. In the runs below three
points were replaced (tt at 0 C up, ss_cold at 8 C up and 2 C down), and where
both sweeps are valid they agree within 2 nV.

Note that res_xhigh_po keeps its value over temperature in ngspice, because
its body is a voltage-dependent expression that drops the kit's coefficient.
The resistor values in the model are those that ngspice gives, so model and
schematic both leave it out. Section 3 gives the model's estimate of what the
coefficient would change.

3 Agreement with the bandgap
============================

Every figure in this section comes from the model bench of the CI run
(.ci/run) on a clean clone of commit 230234e, 2026-12-24, 02:20 to 03:00 UTC
(folder ``build/signoff/nerith/spec/model``). The model agrees with the
schematic within 0.06 mV at every corner,
against the specification's 5 mV (row model_agreement).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - tt (27 C)
     - ss_cold (0 C)
     - ff_hot (70 C)
   * - agreement_mv, largest over 0 to 70 C
     - 0.034
     - 0.052
     - 0.056
   * - VREF at the corner, schematic (mV)
     - 599.99
     - 600.32
     - 597.40
   * - VREF at the corner, model (mV)
     - 599.99
     - 600.36
     - 597.36
   * - VREF span over 0 to 70 C, schematic (mV)
     - 1.64
     - 2.11
     - 2.54
   * - VREF span over 0 to 70 C, model (mV)
     - 1.65
     - 2.15
     - 2.55
   * - Span with the kit's resistor coefficient, model estimate (mV)
     - 0.79
     - 0.32
     - 1.24

.. figure:: vref_temperature.png

   VREF against temperature at the three corners, schematic (solid) and
   model (dashed), drawn by ``model/plot_vref.py`` from the model bench of
   the CI run of commit 230234e named in its title.

The model's terms at each corner's own temperature are given below (model,
same run). The VEB of Q1 at the core current falls by 2.08 mV/K at every
corner, so the CTAT part falls by 0.98 mV/K while the PTAT part rises by
1.03 to 1.04 mV/K. The measured
:math:`\Delta V_{EB}` is 1.7 to 2.0% above :math:`V_T \ln 8` because the
pnp's emitter current holds a recombination part at these currents.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Term
     - tt (27 C)
     - ss_cold (0 C)
     - ff_hot (70 C)
   * - CTAT, R2 VEB1 / R1 (mV)
     - 286.21
     - 312.59
     - 243.38
   * - PTAT, R2 dVEB / R0 (mV)
     - 314.04
     - 286.67
     - 358.20
   * - dVEB against VT ln 8 (mV)
     - 54.68 / 53.78
     - 49.92 / 48.95
     - 62.37 / 61.49
   * - OTA offset term (mV)
     - +0.98
     - +2.04
     - -1.37
   * - Start-up leakage term (mV)
     - 0.00
     - 0.00
     - -1.30
   * - Source term, drain voltage and drawing (mV)
     - -1.24
     - -0.94
     - -1.54
   * - Reset loading term (mV)
     - 0.00
     - 0.00
     - 0.00
   * - OTA systematic offset (mV) and gain (dB)
     - -0.15, 43.8
     - -0.31, 43.5
     - +0.20, 42.2
   * - Offset gain, -dVREF/dVos
     - 6.67
     - 6.66
     - 6.68
   * - Emitter and branch current (nA)
     - 63.0, 120.4
     - 50.0, 104.8
     - 84.6, 141.1

The source tables of the same run give the two-finger ref source 0.16 to
0.27% less current than source a at the same gate and drain voltage, which
accounts for most of the source term. The reset's input gate draws no DC
current in the kit's models, so its loading term is zero. The leakage term
matters at ff_hot alone, where the clamp and park switches leak into the OTA
output near 70 C.

4 Error budget before trim
==========================

The random errors are the 1-sigma spreads of the mismatch run (model, 40
fixed-seed samples a device, same run as section 3). They are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Device error, 1 sigma
     - tt
     - ss_cold
     - ff_hot
   * - VEB of Q1 (uV)
     - 68.7
     - 64.5
     - 88.6
   * - VEB of the Q2 array (uV)
     - 27.7
     - 26.9
     - 34.1
   * - R1, R0, R2 (%)
     - 0.165, 0.385, 0.373
     - 0.165, 0.385, 0.373
     - 0.165, 0.385, 0.373
   * - Core source current (%)
     - 0.398
     - 0.408
     - 0.387
   * - OTA input offset (mV)
     - 0.93
     - 0.88
     - 1.08

Each error is multiplied by its gain at VREF, the errors of one group are
added in quadrature, and the groups are added as a root sum of squares. The
table sets the result (model, same run) beside the allowances of the
VREF error budget of the nerith architecture (section 3, Budgets).

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - VREF term, 3 sigma (mV)
     - tt
     - ss_cold
     - ff_hot
     - Allowance
   * - VEB spread, Q1 and the Q2 array
     - 1.4
     - 1.3
     - 1.8
     - 2
   * - Resistor ratio, R1 pair, R0, R2
     - 8.0
     - 7.9
     - 8.2
     - 5
   * - OTA offset
     - 18.6
     - 17.5
     - 21.7
     - 10
   * - Source mismatch, three core sources
     - 13.7
     - 14.0
     - 13.3
     - 12
   * - Root sum of squares
     - 24.5
     - 23.8
     - 26.8
     - 17

The OTA offset is the largest term. Its input offset is 2.8 mV at 3 sigma
against the 1.5 mV that the architecture assumed, and the source mismatch
also exceeds its allowance, as does the resistor ratio since R2 was narrowed
to 0.35 um (0.373% at one sigma), so the random total is 7 to 10 mV above its
17 mV. The systematic terms stay small. The corners move VREF from 597.4 to
600.3 mV and the curvature spans at most 2.5 mV (section 3). The model runs
at each corner's own supply only, so the supply term is taken from the vref
bench below.

The vref bench measures the spread on the schematic with 30 fixed-seed
samples at each corner and supply, in rows vref_high and vref_low of the CI
run (.ci/run) on a clean clone of commit 230234e, 2026-12-24, 02:20 to 03:00
UTC. Every sample gave a value. The table gives the spreads (schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - Corner and supply
     - Samples
     - vref_max, 1 sigma (mV)
     - vref_max, mean and 3 sigma (mV)
     - vref_min, 1 sigma (mV)
     - vref_min, mean less 3 sigma (mV)
   * - tt, 1.2 V
     - 30
     - 7.85
     - 624.5
     - 7.80
     - 574.6
   * - tt, 1.8 V
     - 30
     - 7.92
     - 624.7
     - 7.68
     - 575.2
   * - ss_cold, 1.2 V
     - 30
     - 8.05
     - 625.3
     - 8.05
     - 573.9
   * - ss_cold, 1.8 V
     - 30
     - 8.13
     - 625.6
     - 7.90
     - 574.7
   * - ff_hot, 1.2 V
     - 30
     - 7.50
     - 623.0
     - 7.90
     - 573.3
   * - ff_hot, 1.8 V
     - 30
     - 7.56
     - 623.2
     - 7.75
     - 574.0

The model's random totals, 8.2, 7.9 and 8.9 mV at 1 sigma (tt, ss_cold,
ff_hot at their own supplies), lie slightly above the 7.5 to 8.1 mV measured.
Against the specification's 570 to 630 mV, the low side is met by 3.3 to
5.2 mV and the high side by 4.4 to 7.0 mV. The margins were 7.3 and 10.9 mV
at least before R2 was narrowed; 30 samples give each sigma to about 13%. The
mean of vref_max moves by at most 0.06 mV from 1.2 to 1.8 V, which is the
supply term of the budget.

5 Noise
=======

VREF noise is an estimate from ``.noise`` of the bandgap loaded by the
reset, from 10 Hz to 10 MHz at each corner's operating point (schematic, same
run as section 3). The total at tt is 690.0 uV rms. It was 604.3 uV with a
30 fF filter capacitor and 532.3 uV with a 7 x 7 um one, whose lower poles cut
more of the band. The table gives the devices' shares, summed as powers in
groups.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - OTA input pair and tail
     - 444.2
     - 416.9
     - 469.6
   * - pnps, Q1 and the Q2 array
     - 385.2
     - 395.5
     - 352.8
   * - Core sources and their degeneration
     - 306.8
     - 260.8
     - 374.3
   * - Reset, its load and the supply's 10 ohm, outside the bandgap
     - 176.0
     - 164.9
     - 200.2
   * - OTA mirror load
     - 69.1
     - 55.6
     - 95.2
   * - Core and filter resistors
     - 5.9
     - 5.9
     - 5.5
   * - Start-up, bias and ready
     - 23.4
     - 13.1
     - 36.1
   * - Total
     - 690.0
     - 654.7
     - 731.8

At tt each half of the input pair gives 310 to 318 uV and Q1 296.5 uV, so
the pair together outweighs Q1, and at ff_hot it gives 330 to 334 uV a
device. Each of the eight Q2 devices gives 86.9 uV, and the sources b and ref
172.4 and 245.7 uV. The ref source's share rose from 147.5 uV with the
narrower R2 and the smaller filter capacitor, which pass more of its noise to
VREF.

The poly resistors are silent in ngspice. The body of res_xhigh_po is a
voltage-dependent expression with no noise, so only its two contact heads
(about 90 ohm each) make thermal noise, hence the 5 uV of the resistor
group. Silicon resistors of these values would be noisy. The bench estimates
their share from ``.ac`` runs that inject a current across each resistor,
times 4kT/R, over the same band (model estimate, same run).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Resistor thermal noise at VREF, estimate (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - R0
     - 358.2
     - 368.3
     - 316.9
   * - R2
     - 225.1
     - 203.5
     - 254.0
   * - Output filter resistor
     - 216.1
     - 202.3
     - 233.5
   * - R1 on branch b
     - 151.8
     - 155.9
     - 134.7
   * - R1 on branch a
     - 54.7
     - 56.3
     - 48.8
   * - Total with the simulated noise
     - 853.1
     - 821.0
     - 880.6

R0 would be the largest single source, since its noise reaches VREF with the
offset gain. The noise of the degeneration resistors is not estimated.

6 Verification
==============

``tests/test_reference.py`` checks the equations against known answers (a
VEB slope of -2 mV/K, :math:`V_T \ln 8 / R_0`, a doubled R2), every error
gain against the unlinearised loop, the devices of the source and loaded OTA
decks against the netlist's lines, and the bench's readers against missing
and garbled outputs. The planted fault ``tests/faults/q2_array_one_short.patch``
leaves one of the eight Q2 devices out. Applied to a copy of the project at
commit c0daa75 and run with
``signoff sim -j 1 signoff/nerith.toml model --corner tt,ss_cold,ff_hot``,
it gave agreement_mv = 23.5 at every corner (23.53, 23.54 and 23.50, the
largest gap over 0 to 70 C), and model_agreement failed at every corner as it
must. At 27 C and tt the schematic gave 580.5 mV against the model's
601.1 mV. In the CI run of commit 230234e, on the rebuilt start-up, the same
fault gave 23.53, 23.54 and 23.50 mV and the faults check passed.
