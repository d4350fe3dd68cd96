* ----------------------------------------------------------------------------
* limiter.spice
* Diode-stack sense, PMOS gain stage and NMOS shunt
* ----------------------------------------------------------------------------

.subckt limiter VDD VSS

* ----------------------------------------------------------------------------
* Sense stack
* ----------------------------------------------------------------------------

* feed, about 40 Mohm
* The stack takes about 12 nA at the knee, which keeps the idle current at
* 1.5 V typical near 50 nA. The resistor is long (7 mm of 0.35 um poly).
xfeed         VDD    sense  VSS         sky130_fd_pr__res_xhigh_po   w=0.35  l=7000

* two NMOS diodes, 1.5 nA/um, gm/ID 28
* Wide short lvt diodes set the knee near 1.7 V at typical, two thresholds
* plus the amplifier's one.
xdiode_upper  sense  sense  middle VSS  sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58
xdiode_lower  middle middle VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.5   ad=3.48   as=3.48   pd=24.58  ps=24.58

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* common-source PMOS into 0.57 Mohm
* Its gate swings with the whole feed drop, so the shunt gate rises with a
* gain of about gm * R = 5 above the knee.
xamplifier    gate   sense  VDD    VDD  sky130_fd_pr__pfet_01v8      w=2     l=1     ad=0.58   as=0.58   pd=4.58   ps=4.58
xpulldown     gate   VSS    VSS         sky130_fd_pr__res_xhigh_po   w=0.35  l=50

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------

* 20 uA/um at 0.78 V gate, gm/ID 7, about 200 uA at 1.9 V for the 0 dBm surplus
xshunt        VDD    gate   source VSS  sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5   ad=2.9    as=2.9    pd=20.58  ps=20.58
xdegenerate   source VSS    VSS         sky130_fd_pr__res_xhigh_po   w=1.41  l=1.41

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwire_sense   sense  VSS  5f
cwire_gate    gate   VSS  5f

.ends limiter
