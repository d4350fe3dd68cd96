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

Every figure in this section comes from the run
``signoff sim -j 1 signoff/nerith.toml model --corner tt,ss_cold,ff_hot``
(folder ``build/signoff/nerith.sim.model``) at commit 3f77b0d. The model agrees with the schematic within 0.06 mV at every corner,
against the specification's 5 mV (row model_agreement).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - tt (27 C)
     - ss_cold (0 C)
     - ff_hot (70 C)
   * - agreement_mv, largest over 0 to 70 C
     - 0.035
     - 0.052
     - 0.047
   * - VREF at the corner, schematic (mV)
     - 599.83
     - 600.16
     - 597.88
   * - VREF at the corner, model (mV)
     - 599.83
     - 600.20
     - 597.84
   * - VREF span over 0 to 70 C, schematic (mV)
     - 1.58
     - 2.11
     - 1.92
   * - VREF span over 0 to 70 C, model (mV)
     - 1.59
     - 2.15
     - 1.92
   * - Span with the kit's resistor coefficient, model estimate (mV)
     - 0.81
     - 0.32
     - 0.89

.. figure:: vref_temperature.png

   VREF against temperature at the three corners, schematic (solid) and
   model (dashed), drawn by ``model/plot_vref.py`` from the model bench of
   the CI run of commit 351884c named in its title.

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
     - 286.13
     - 312.50
     - 243.31
   * - PTAT, R2 dVEB / R0 (mV)
     - 313.95
     - 286.59
     - 358.10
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
     - -0.65
   * - Source term, drain voltage and drawing (mV)
     - -1.23
     - -0.93
     - -1.54
   * - Reset loading term (mV)
     - 0.00
     - 0.00
     - 0.00
   * - OTA systematic offset (mV) and gain (dB)
     - -0.15, 43.8
     - -0.31, 43.5
     - +0.21, 42.3
   * - Offset gain, -dVREF/dVos
     - 6.67
     - 6.66
     - 6.68
   * - Emitter and branch current (nA)
     - 63.0, 120.4
     - 50.0, 104.8
     - 84.6, 141.2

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
     - 0.165, 0.385, 0.174
     - 0.165, 0.385, 0.174
     - 0.165, 0.385, 0.174
   * - Core source current (%)
     - 0.398
     - 0.408
     - 0.386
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
     - 5.4
     - 5.3
     - 5.7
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
     - 23.8
     - 23.1
     - 26.1
     - 17

The OTA offset is the largest term. Its input offset is 2.8 mV at 3 sigma
against the 1.5 mV that the architecture assumed, and the source mismatch
also exceeds its allowance, so the random total is 6 to 9 mV above its 17 mV.
The systematic terms stay small. The corners move VREF from 597.9 to
600.2 mV and the curvature spans at most 2.2 mV (section 3). The model runs
at each corner's own supply only, so the supply term is taken from the vref
bench below.

The vref bench measures the spread on the schematic with 30 fixed-seed
samples at each corner and supply, in rows vref_high and vref_low of the CI
run (.ci/run) on a clean clone of commit 351884c, 2026-12-23, 16:05 to 16:33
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
     - 5.81
     - 618.0
     - 6.65
     - 577.9
   * - tt, 1.8 V
     - 30
     - 5.93
     - 618.4
     - 6.45
     - 579.0
   * - ss_cold, 1.2 V
     - 30
     - 5.88
     - 618.4
     - 6.82
     - 577.5
   * - ss_cold, 1.8 V
     - 30
     - 6.01
     - 619.1
     - 6.68
     - 578.5
   * - ff_hot, 1.2 V
     - 30
     - 5.73
     - 617.5
     - 6.65
     - 577.3
   * - ff_hot, 1.8 V
     - 30
     - 5.78
     - 617.7
     - 6.53
     - 578.0

The model's random totals, 7.9, 7.7 and 8.7 mV at 1 sigma (tt, ss_cold,
ff_hot at their own supplies), lie above the 5.7 to 6.8 mV measured. Against
the specification's 570 to 630 mV, the low side is met by 7.3 to 9.0 mV and
the high side by 10.9 to 12.5 mV. The mean moves by at most 0.3 mV from 1.2
to 1.8 V, which is the supply term of the budget.

5 Noise
=======

VREF noise is an estimate from ``.noise`` of the bandgap loaded by the
reset, from 10 Hz to 10 MHz at each corner's operating point (schematic, same
run as section 3). The total at tt is 604.3 uV rms. At commit c0daa75 it
was 532.3 uV, with a 7 x 7 um filter capacitor whose lower pole cut more of
the band. The table gives the devices' shares, summed as powers in
groups.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - OTA input pair and tail
     - 402.9
     - 362.2
     - 451.0
   * - pnps, Q1 and the Q2 array
     - 365.7
     - 366.5
     - 345.8
   * - Core sources and their degeneration
     - 221.1
     - 191.0
     - 259.2
   * - Reset, its load and the supply's 10 ohm, outside the bandgap
     - 127.4
     - 117.6
     - 145.6
   * - OTA mirror load
     - 62.3
     - 48.0
     - 91.1
   * - Core and filter resistors
     - 5.4
     - 5.1
     - 5.2
   * - Start-up, bias and ready
     - 9.8
     - 5.5
     - 15.6
   * - Total
     - 604.3
     - 564.1
     - 648.0

At tt each half of the input pair gives about 285 uV, mostly channel thermal
noise (260 uV) beside 113 uV of flicker. Q1 gives 282.0 uV, mostly its
flicker noise (219.4 uV) beside its collector shot noise (170.4 uV). The
pair together therefore outweighs Q1, and at ff_hot it dominates with
319 uV a device. Each of the eight Q2 devices gives 82.3 uV, and the
sources b and ref 154.8 and 147.5 uV.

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
     - 324.9
     - 319.0
     - 305.4
   * - R2
     - 159.8
     - 143.6
     - 182.0
   * - Output filter resistor
     - 210.8
     - 194.4
     - 231.1
   * - R1 on branch b
     - 137.7
     - 135.1
     - 129.8
   * - R1 on branch a
     - 49.4
     - 48.5
     - 46.7
   * - Total with the simulated noise
     - 749.7
     - 706.4
     - 786.6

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
601.1 mV.
