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
whole length. The NMOS pair of each stage sits in a substrate ring at the
kit's smallest diffusion-to-tap distance of 0.27 um, and the PMOS pair sits in
an n-well ring at the same distance, tied to its own stage output, with a
substrate ring around the well (same reference, Chapter II, 2.3.1).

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
