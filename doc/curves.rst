.. ----------------------------------------------------------------------------
.. curves.rst
.. Efficiency and limiter curves, written by model/plot_curves.py
.. ----------------------------------------------------------------------------

=====================
nerith sweep curves
=====================

This page and its two plots are written by model/plot_curves.py from the run
in build/curves, made by ``make curves`` from 2026-12-23 05:04 UTC to
2026-12-23 06:02 UTC on the decks, cells and layout script of commit 01d4d0c.
The run took 57 minutes on three ngspice processes of one thread each, so it
is kept out of CI. Its command was ``signoff sim curves/nerith.toml
efficiency_sweep limiter_sweep clamp harvest -j 3 --out build/curves``.

1 Efficiency against available power
=====================================

The efficiency comes from the extracted multiplier core (capacitance only),
driven as in the harvest testbench: a 50 ohm source at 900 MHz, the L-match
fitted at typical and -13 dBm and held fixed at every power and corner, 20 pF
of kit MIM capacitors and a 240 kohm load. Each point is a transient from a
start state scaled to the power, run longer at the low powers, where the
output settles slowest. The efficiency is the load power over the available
power in the last 100 ns. A point gives no figure when the output has still to
move far enough to change its efficiency by more than 1% of its value, as
judged from the decay of the output over the last 2 us.

.. image:: efficiency.png

The efficiency in percent at each power and corner is given below.

===========  ====  =========  ======
Power (dBm)  tt    ss_cold    ff_hot
===========  ====  =========  ======
-20          8.2   no figure  8.0
-16          21.9  22.6       19.5
-13          30.3  32.9       26.3
-10          34.4  36.9       30.1
-6           36.8  39.2       33.1
-3           34.6  37.1       30.8
0            28.1  30.1       26.0
===========  ====  =========  ======

The output voltage in volts is given below.

===========  =====  =========  ======
Power (dBm)  tt     ss_cold    ff_hot
===========  =====  =========  ======
-20          0.445  no figure  0.438
-16          1.148  1.166      1.084
-13          1.910  1.989      1.779
-10          2.874  2.976      2.689
-6           4.712  4.860      4.465
-3           6.453  6.684      6.090
0            8.212  8.498      7.894
===========  =====  =========  ======

The testbench holds no limiter, so the output and the device voltages keep
rising with power. The largest drain-source and gate-source voltages of the
multiplier's transistors over the last 100 ns are given below in volts
(drain-source / gate-source). Where they pass 1.8 V the devices are outside
their rating, and the efficiency there says only what the models give.

===========  ===========  ===========  ===========
Power (dBm)  tt           ss_cold      ff_hot
===========  ===========  ===========  ===========
-20          0.57 / 0.55  no figure    0.51 / 0.50
-16          0.75 / 0.70  0.81 / 0.74  0.69 / 0.64
-13          1.00 / 0.81  1.02 / 0.86  0.97 / 0.76
-10          1.39 / 0.97  1.41 / 0.96  1.35 / 1.07
-6           2.13 / 1.63  2.15 / 1.60  2.08 / 1.71
-3           2.82 / 2.29  2.86 / 2.28  2.75 / 2.27
0            3.57 / 3.03  3.58 / 2.98  3.54 / 3.15
===========  ===========  ===========  ===========

The harvest testbench ran in the same run at -13 dBm. It starts every corner
from the state that its output settles to at tt and runs for 5 us, whereas a
sweep point gives a figure only once its output has settled, so the two differ
where a corner moves the output away from that state. The efficiency of both
in percent is given below.

================  =====  =======  ======
Testbench         tt     ss_cold  ff_hot
================  =====  =======  ======
harvest           30.32  32.22    26.76
efficiency_sweep  30.32  32.88    26.30
================  =====  =======  ======

2 Limiter current against VDD
==============================

The limiter current comes from the limiter's schematic, with its estimated
wire loads, on a DC sweep of VDD from 0 to 2.2 V in 10 mV steps. It is the
whole current that the limiter draws from VDD.

.. image:: limiter_current.png

The limiter current in microamperes at each VDD and corner is given below.

=======  =======  ========  =======
VDD (V)  tt       ss_cold   ff_hot
=======  =======  ========  =======
1.3      0.01068  0.007246  0.03855
1.5      0.07445  0.01928   1.72
1.75     207.8    36.87     253.3
1.8      230.1    161.3     269.7
2        289.4    254.5     329.9
2.2      342.7    303.6     388.2
=======  =======  ========  =======

The clamp level is the highest VDD of the clamp testbench in the same run,
nerith with the extracted multiplier at 0 dBm with no load, from zero. The
table below gives it with the limiter current of the sweep at that VDD.

=======  ===============  ====================
Corner   Clamp level (V)  Limiter current (uA)
=======  ===============  ====================
tt       1.698            105.6
ss_cold  1.770            79.74
ff_hot   1.598            137.9
=======  ===============  ====================

3 Failures
==========

The runs below gave no figure, and their points are missing from the plots and
tables.

================================  =========================================================================================================
Run                               Reason
================================  =========================================================================================================
efficiency_sweep ss_cold -20 dBm  output not settled, 0.000755448 V still to move, 1.84514 % of efficiency (output at 0.08189 V at the end)
================================  =========================================================================================================
