.. ----------------------------------------------------------------------------
.. multiplier_layout.rst
.. Drawn multiplier core, its match and its figures
.. ----------------------------------------------------------------------------

==========================
nerith multiplier layout
==========================

1 Design
========

The multiplier core is drawn by ``layout/multiplier.py``, a gdstk script that
places every device from the kit's layers and rules, and ``make layout``
writes it to ``build/layout/multiplier.gds``. The three stages stand side by
side at a 60 um pitch. Each stage holds, from the bottom up, its four
transistors, a routing channel, its two feed resistors, its hold and gate hold
capacitors, and its pump capacitor under the RF line.

.. figure:: multiplier_layout.png

   The drawn core, written by ``make layout_png`` (``layout/plot.py``) from
   ``build/layout/multiplier.gds``.

The rectifying transistors are drawn as four fingers of 2 um by 0.35 um. The
stage's DC node takes the two outer strips and the middle one, and the pump
node takes the two strips between them, so each device is symmetric about its
centre (Analysis and optimisation of remote powering for UHF RFID systems,
Chapter II, 2.3.3). A poly bar joins the finger tops and is contacted along its
whole length. The NMOS pair of each stage sits in a substrate ring 0.27 um
from its diffusion, the smallest spacing the kit allows between diffusion and
a tap that does not abut it. The PMOS pair sits in an n-well ring at the same
distance, tied to its own stage output, with a substrate ring around the well
(same reference, Chapter II, 2.3.1).

The feeds are res_xhigh_po of 0.35 um width, each a serpentine of 24 legs of
40.95 um. The schematic gives them the length that LVS reports, 1000.05 um.
Every capacitor is a cap_mim_m3_1 with its top plate on metal 4. RF runs on
metal 5 over the three pump capacitors only, so it crosses no other node
(same reference, Chapter II, 2.2). Each net has one metal 2 track in the
channel, reached by metal 3 stubs from the devices and capacitors.

Two measures of the reference are not taken. There is no metal 1 shield under
the RF line, and the NMOS bodies stay on VSS rather than in an isolated
p-well (same reference, Chapter II, 3), as in the schematic.

2 Ports
=======

The ports are labelled on metal in the top cell, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 12 14 50

   * - Port
     - Layer
     - Use
   * - RF
     - metal 5
     - RF input, the line over the pump capacitors
   * - VOUT
     - metal 2
     - Output of stage 3, its channel track
   * - VSS
     - metal 1
     - Substrate bus under the stages, joined to every substrate ring

3 Matching network
==================

The L-match of the testbench (series inductor with a Q of 30, series
resistance omega L / 30, and a shunt capacitor at RF) was fitted once on the
extracted core at tt and -13 dBm, into 240 kohm and 20 pF, and is held fixed
at every corner and power. The core's input was taken as the parallel
resistance that draws its real power and the capacitance that draws its
reactive current at its rms input voltage, over the last 100 ns of a harvest
run. A grid search over L and C then gave the most power into that load, and
the fit was repeated on the run with the new values until they moved by under
1%. ``make match`` (``model/match.py``) repeats this fit from the committed
values on the current extraction. Its last run gave 7.57 kohm in parallel
with 105.0 fF, and 107.9 nH with 0.181 pF, within 1% of the committed values,
so they were kept. The table gives the committed result.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Quantity
     - Value
   * - Core input, parallel resistance
     - 7.5 kohm
   * - Core input, parallel capacitance
     - 105 fF
   * - Series inductor
     - 107.3 nH
   * - Its series resistance
     - 20.2 ohm
   * - Shunt capacitor
     - 0.182 pF

The input resistance stays well above the 1.5 to 2.5 kohm of the power
budget, so the coil takes about 25% of the available power rather than 20%.
Wider rectifiers and more threshold generator current lowered it only to 6.3
to 6.9 kohm and cost more conversion than the coil gained (design failure
note 1.2).

4 Results
=========

``signoff run signoff/multiplier.toml`` judges DRC in the kit's KLayout deck
and in Magic, LVS by Magic and netgen, and the efficiency row on the netlist
extracted with capacitance, at the three corners of the locked limits. It
gave SIGNOFF PASS with the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - Area (multiplier.area_um2)
     - 18049 um²
   * - Wiring capacitance (multiplier.wiring_fF)
     - 443.7 fF
   * - Devices matched by LVS
     - 30

The harvest bench on the extracted core, from that run, gave the following
figures at -13 dBm. The efficiency row asks at least 15% at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18

   * - Corner
     - efficiency_pct
     - vout_v
     - reflected_pct
     - match_loss_pct
   * - tt
     - 30.3
     - 1.910
     - 4.3
     - 25.3
   * - ss_cold
     - 32.2
     - 1.969
     - 4.4
     - 25.2
   * - ff_hot
     - 26.8
     - 1.794
     - 4.5
     - 25.0

``signoff sim signoff/nerith.toml harvest --corner`` at each corner, which
simulates the same extracted netlist through the ``[[cell]]`` entry of
``signoff/nerith.toml``, gave the same figures to four digits.

The output settles with a time constant of about 3 us, so the deck starts
every node at its average at 14 us of a tt run. A 14 us run at tt gave
30.34%, against 30.32% from the 5 us deck.

5 Planted fault
===============

``tests/faults/pump_plates_swapped.patch`` draws every pump capacitor with
its plates swapped, which shorts RF to the pump nodes through the top plate
and leaves the bottom plate open. The configuration's ``[[fault]]`` rebuilds
the layout with ``make layout`` and expects LVS to fail, which it did in the
sign-off run above. DRC stays clean with the fault.
