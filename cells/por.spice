* ----------------------------------------------------------------------------
* por.spice
* Power-on reset referred to VREF, gated by READY
* ----------------------------------------------------------------------------

.subckt por VDD VREF IBIAS READY POR_N VSS

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* units of 30 um at 0.35 um wide (about 220 kohm), 45 units and 9.9 Mohm in all
* tap ratio 25/45 = 0.556 on the way up, 25/42 = 0.595 once the top three units are shorted
xdiv_top1     VDD        upper1     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=89.4
xdiv_top2     upper1     upper2     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top3     upper2     upper3     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top4     upper3     upper4     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top5     upper4     tap        VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=59.6
xdiv_bot1     tap        lower1     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot2     lower1     lower2     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot3     lower2     lower3     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot4     lower3     lower4     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot5     lower4     VSS        VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149

* compensation
* Each section gets R times C of about 1.5 us, so the tap follows a fast ramp
* without lag and the ratio steps at once when the hysteresis switch moves.
* The bottom capacitor was trimmed in .ac for a flat tap response to 10 MHz,
* because the pair gate and the resistor bodies add about 40 fF to the tap.
xcomp_switch  VDD        upper1          sky130_fd_pr__cap_mim_m3_1  w=33.2  l=33.2
xcomp_top     upper1     tap             sky130_fd_pr__cap_mim_m3_1  w=14    l=14
xcomp_bot     tap        VSS             sky130_fd_pr__cap_mim_m3_1  w=10.7  l=10.7

* hysteresis switch
xswitch       upper1     release_b  VDD  VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 50 nA, gm/ID 22 at L 4 um
xbias_diode   IBIAS      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xbias_tail    tail       IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58

* boost, 400 nA more until release
* The tail runs at 450 nA while the reset is asserted, so the release on a
* 0.6 V/us ramp lags by less than 50 ns. It drops to 50 nA once released.
xboost1       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost2       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost3       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost4       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost5       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost6       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost7       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost8       boost      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xboost_switch tail       release_b  boost VSS sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* input pair, 25 to 225 nA each, gm/ID 27 to 20, 8 um2 for about 2 mV of offset at 1 sigma
xpair_tap     first      tap        tail VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58
xpair_ref     mirror     VREF       tail VSS  sky130_fd_pr__nfet_01v8_lvt  w=4     l=2     ad=1.16   as=1.16   pd=8.58   ps=8.58

* mirror load, gm/ID 17
* Low-threshold PMOS because pfet_01v8 needs about 0.9 V of gate drive at 25 nA.
xload_diode   mirror     mirror     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58
xload_out     first      mirror     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Output stages
* ----------------------------------------------------------------------------

* comparator inverter, threshold raised toward the balance point of first
xgood_n       good       first      VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.5   ad=0.122  as=0.122  pd=1.42   ps=1.42
xgood_p       good       first      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42   ps=1.42

* gate with READY
xnand_good    release_b  good       stack VSS sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xnand_ready   stack      READY      VSS  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42   ps=1.42
xnand_pgood   release_b  good       VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42   ps=1.42
xnand_pready  release_b  READY      VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=0.35  ad=0.122  as=0.122  pd=1.42   ps=1.42

* driver
* Low-threshold NMOS against a standard PMOS, so POR_N is held low even while
* VDD is below the logic thresholds.
xout_n        POR_N      release_b  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58
xout_p        POR_N      release_b  VDD  VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwire_tap     tap        VSS  2f
cwire_first   first      VSS  2f
cwire_good    good       VSS  2f
cwire_release release_b  VSS  2f

.ends por
