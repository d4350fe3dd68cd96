* ----------------------------------------------------------------------------
* por.spice
* Power-on reset referred to VREF, gated by READY
* ----------------------------------------------------------------------------

.subckt por VDD VREF IBIAS READY POR_N VSS

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* units of 29.8 um at 0.35 um wide, 46.8 units and about 10 Mohm in all
* Asserted, the bottom 1.8 units are shorted and the tap ratio is 25/45 = 0.556.
* Released, the top 1.8 units are shorted instead and the ratio is 26.8/45 = 0.595.
xdiv_top1     VDD        upper1     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=53.6
xdiv_top2     upper1     upper2     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top3     upper2     upper3     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top4     upper3     upper4     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_top5     upper4     tap        VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=95.4
xdiv_bot1     tap        lower1     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot2     lower1     lower2     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot3     lower2     lower3     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot4     lower3     lower4     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot5     lower4     lower5     VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=149
xdiv_bot6     lower5     VSS        VSS  sky130_fd_pr__res_xhigh_po  w=0.35  l=53.6

* compensation
* Each section gets R times C of about 1.5 us, so the tap follows a fast ramp
* without lag. One switch closes on each transition, so the tap steps at once
* in the new direction and the rest settles the same way.
xcomp_switch  VDD        upper1          sky130_fd_pr__cap_mim_m3_1  w=43.1  l=43.1
xcomp_top     upper1     tap             sky130_fd_pr__cap_mim_m3_1  w=13.5  l=13.5
xcomp_bot     tap        lower5          sky130_fd_pr__cap_mim_m3_1  w=10.7  l=10.7
xcomp_ground  lower5     VSS             sky130_fd_pr__cap_mim_m3_1  w=43.1  l=43.1

* hysteresis switches
xswitch       upper1     release_b  VDD  VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
xswitch_low   lower5     release_b  VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* 50 nA, gm/ID 22 at L 4 um
* The tail is not boosted. A boost that followed release_b over 6 us turned
* on only during the first microseconds after power-up and off again after
* the release, and its tail step reached VREF through the input gate as 7 mV.
* READY comes at least a microsecond after VDD passes 0.9 V, so on a fast
* start the comparator has decided before the release it gates. On the
* supply ramps of ref_startup the release still lands at 1.07 V or above.
xbias_diode   IBIAS      IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58
xbias_tail    tail       IBIAS      VSS  VSS  sky130_fd_pr__nfet_01v8      w=1     l=4     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

* input pair, 25 to 50 nA each, gm/ID 27, 8 um2 for about 2 mV of offset at 1 sigma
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
xout_n        POR_N      release_b  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.35  ad=0.58   as=0.58   pd=4.58   ps=4.58
xout_p        POR_N      release_b  VDD  VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ramp holds
* On a fast ramp below about 0.4 V every device is in weak inversion, so
* release_b lagged VDD and POR_N rose to half of VDD (ref_startup, 1 us
* ramp). The capacitors hold release_b at VDD and POR_N at zero until the
* transistors take over.
xrelease_hold VDD        release_b       sky130_fd_pr__cap_mim_m3_1  w=6     l=6
xpor_n_hold   POR_N      VSS             sky130_fd_pr__cap_mim_m3_1  w=4     l=4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cwire_tap     tap        VSS  2f
cwire_first   first      VSS  2f
cwire_good    good       VSS  2f
cwire_release release_b  VSS  2f

.ends por
