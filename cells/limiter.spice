* ----------------------------------------------------------------------------
* limiter.spice
* Diode-referenced sense, PMOS gain stage and NMOS shunt
* ----------------------------------------------------------------------------

.subckt limiter VDD VSS

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------

* feed, about 88 Mohm, 11 to 13 nA over the knee
xfeed         VDD    sense  VSS         sky130_fd_pr__res_xhigh_po   w=0.35  l=12000

* one nfet_01v8 diode, 29 nA/um at the knee, gm/ID 19
* A single long diode leaves one NMOS and one PMOS threshold in the knee. At
* 12 nA it sits at 0.57 V typical and moves +42 mV at ss 0 C and -53 mV at
* ff 70 C, little more than at its zero-temperature-coefficient density
* (100 nA, +39 and -45 mV), which the idle budget cannot pay for. L = 15 um
* runs at every corner, where L = 20 um stops the ss models.
xdiode        sense  sense  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=15    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* capacitive divider, 0.34 of VDD
* The two capacitors hold the sense node at the diode voltage's share of VDD
* at the knee (0.57 of 1.65 V), so a fast supply edge moves it neither below
* the diode, which would switch the shunt on early during a start-up ramp,
* nor above it, which would hold the shunt off during a 0 dBm rise. The
* feed's own parasitic, about 0.2 pF, is part of the lower side.
xcouple       VDD    sense              sky130_fd_pr__cap_mim_m3_1   w=11    l=11
xhold         sense  VSS                sky130_fd_pr__cap_mim_m3_1   w=12    l=12

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* common-source PMOS into 1.1 Mohm, 0.6 uA and gm/ID 13 at the knee
* Its source-gate voltage is VDD less the diode, and it draws 64 nA at 1.5 V
* typical. The shunt gate rises as the PMOS current times the pull-down, so
* the shunt current grows as an exponential of an exponential past the knee.
xamplifier    gate   sense  VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.9   l=1.5   ad=0.551  as=0.551  pd=4.38   ps=4.38

* pull-down, gate pole near 10 MHz against 15 fF
* A higher value would sharpen the knee but move the gate pole below the loop
* crossing at 100 uA.
xpulldown     gate   VSS    VSS         sky130_fd_pr__res_xhigh_po   w=0.35  l=150

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------

* lvt NMOS, 5 uA/um and gm/ID 15 at 15 uA, 200 uA at 1.75 V typical
xshunt        VDD    gate   source VSS  sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.35  ad=0.87   as=0.87   pd=6.58   ps=6.58

* degeneration, about 2.7 kohm
* It caps the shunt's transconductance at the largest currents, where the
* loop would otherwise cross above the gate pole.
xdegenerate   source VSS    VSS         sky130_fd_pr__res_xhigh_po   w=1.41  l=1.8

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwire_sense   sense  VSS  5f
cwire_gate    gate   VSS  5f

.ends limiter
