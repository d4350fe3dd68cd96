* ----------------------------------------------------------------------------
* limiter.spice
* Diode-stack sense and NMOS shunt on VDD
* ----------------------------------------------------------------------------

.subckt limiter VDD VSS

* ----------------------------------------------------------------------------
* Sense stack
* ----------------------------------------------------------------------------

* PMOS diode and mirror master, two 0.42 x 8 um in series
* pfet_01v8 moves about 0.18 V from ff_hot to ss_cold against 0.33 V for
* the low-threshold PMOS, so it is used here although it needs 0.84 V.
xdiode_p1     mirror mirror upper  VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdiode_p2     upper  mirror VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42

* NMOS diode, four 0.42 x 8 um in series, about 12 nA at the knee
xdiode_n1     mirror mirror lower1 VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdiode_n2     lower1 mirror lower2 VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdiode_n3     lower2 mirror lower3 VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xdiode_n4     lower3 mirror VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* mirror output, 4 x the stack current into the pull-down
xout1_a       gate   mirror out1   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout1_b       out1   mirror VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout2_a       gate   mirror out2   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout2_b       out2   mirror VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout3_a       gate   mirror out3   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout3_b       out3   mirror VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout4_a       gate   mirror out4   VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42
xout4_b       out4   mirror VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.42  l=8  ad=0.122  as=0.122  pd=1.42  ps=1.42

* pull-down, about 9.6 Mohm
* It sets the knee: the shunt opens once 4 x the stack current gives 0.4 V.
xpulldown     gate   VSS    VSS         sky130_fd_pr__res_xhigh_po  w=0.35  l=1300

* feedforward to the shunt gate
* About 20 fF against 45 fF of shunt gate gives a flat third of the VDD step
* at the gate above the stack poles. It is kept small because a 0.6 V/us
* start-up ramp couples through it into the 9.6 Mohm pull-down.
xfeed         VDD    gate               sky130_fd_pr__cap_mim_m3_1  w=3.2   l=3.2

* ----------------------------------------------------------------------------
* Shunt
* ----------------------------------------------------------------------------

xshunt        VDD    gate   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwire_mirror  mirror VSS  2f
cwire_gate    gate   VSS  2f

.ends limiter
