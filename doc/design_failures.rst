.. ----------------------------------------------------------------------------
.. design_failures.rst
.. Design failures met while building nerith
.. ----------------------------------------------------------------------------

=========================
nerith design failures
=========================

Each note gives the bench and corner where the failure showed, its cause and
the fix, or says plainly that it is not fixed yet. All figures are from the
schematic, run with ``signoff sim`` or a small deck of one block.

1 Multiplier
============

1.1 Output sank from its initial condition (harvest, tt)
   The harvest deck starts near the settled output to save run time. With
   only the stage outputs set, the PMOS gate hold nodes started at 0 V, so
   every peak PMOS conducted both ways until its 5.7 Mohm feed recharged the
   gate. Fixed: the initial condition sets every gate, hold and pump node.

1.2 Input resistance far above its target (harvest, tt)
   A fundamental fit at a 0.6 V drive gave 14.6 kohm in parallel with 68 fF,
   against the 1.5 to 2.5 kohm of the budget. The 8 um rectifier pairs with
   threshold generators of a few nA draw little power per volt of drive. Not
   fixed. The L-match was designed for the measured input instead (150 nH,
   0.138 pF), and its coil takes about 20% of the available power, at the edge
   of the matching budget.

1.3 Settled output above the device rating (harvest, every corner run)
   Into 240 kohm at -13 dBm the output settles near 1.87 V, above the 1.8 V
   rating of the core devices. Not fixed. In the whole circuit the limiter
   holds VDD lower.

1.4 Harvest not settled in 1 us (harvest, tt)
   From an initial condition of 1.37 V the output still rose 12 mV in 100 ns,
   and the deck printed its not-settled error rather than a figure. Fixed: a
   5 us run from an initial condition nearer the settled level.

2 Limiter
=========

2.1 Passive stack gain below one
   A three-diode nfet_01v8 stack into 0.74 Mohm reaches a largest sense gain
   of 0.25 between 0.5 and 2.0 V at tt (.dc of that stack alone). Fixed by the
   topology: the stack is fed through a resistor and drives the gate of a
   PMOS common-source stage, whose drain drives the pull-down and the shunt.

2.2 Knee above 1.9 V (limiter_loop, tt)
   The first cut of that topology, with two nfet_01v8 diodes of 4/1 um and a
   4 Mohm feed, drew only 0.13 uA at 1.75 V, and the clamp bench peaked at
   2.28 V at 0 dBm. The diodes ran at too high a current density. Fixed: two
   12/0.5 um lvt diodes on a 40 Mohm feed put the 25 uA point near 1.73 V.

2.3 Phase margin of 13 degrees at 250 uA (limiter_loop, tt)
   The shunt's transconductance at the largest current put the crossover at
   25 MHz, above the pole of the 0.57 Mohm gate node. Fixed: 2 kohm of source
   degeneration on the shunt and a 0.29 Mohm pull-down give 53 degrees at tt.

2.4 Knee moves by the whole window (limiter_loop, ss_cold)
   Two NMOS thresholds and one PMOS threshold move together from ff_hot to
   ss_cold, by about 0.45 V, which is the whole window between 1 uA at 1.3 V
   and 25 uA at 1.75 V. The knee is placed so that the leakage and idle rows
   hold, and ss_cold then takes only 0.19 uA at 1.75 V. Not fixed. It needs a
   sense element whose spread is a smaller share of the knee.

3 Bandgap
=========

3.1 Supply rejection at 1 MHz below 20 dB (reference, every corner)
   VREF had only its wire load against R2 of about 4.6 Mohm, so supply
   coupling through the output source reached VREF unfiltered (13.4, 14.9 and
   10.4 dB at tt, ss_cold and ff_hot). Fixed: a 20 x 20 um MIM capacitor on
   VREF, about 0.8 pF.
