* ----------------------------------------------------------------------------
* bandgap.spice
* Banba reference, 0.6 V, with start-up and ready flag
* ----------------------------------------------------------------------------

.subckt bandgap vdd vref ibias ready vss

* ----------------------------------------------------------------------------
* Matched sources
* ----------------------------------------------------------------------------

* source degeneration
* The bodies are tied to VDD, over an n-well on VDD, so the parasitic capacitance
* of each degeneration node goes to VDD and the node follows a supply ripple.
xdegen_a       vdd       degen_a    vdd  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_b       vdd       degen_b    vdd  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_ref     vdd       degen_ref  vdd  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_bias    vdd       degen_bias vdd  sky130_fd_pr__res_xhigh_po w=0.69 l=634.0
xdegen_tail    vdd       degen_tail vdd  sky130_fd_pr__res_xhigh_po w=0.69 l=1585.0

* core sources, 120 nA each
xsource_a   branch_a  gate degen_a    vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
xsource_b   branch_b  gate degen_b    vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
* Two fingers around one drain halve the drain junction that couples VDD
* into the R2 node at 1 MHz, so the output filter can be small (design
* failure 3.19). The layout must share the drain.
xsource_ref vcore     gate degen_ref  vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16

* bias outputs, IBIAS 50 nA, bias_n 24 nA
xsource_bias    ibias     gate degen_bias vdd sky130_fd_pr__pfet_01v8_lvt w=5.83 l=4 ad=1.69 as=1.69 pd=12.2 ps=12.2
xsource_tail    bias_n    gate degen_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.33 l=4 ad=0.676 as=0.676 pd=5.24 ps=5.24

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* pnp array, common centroid, Q1 at the centre
xq1   vss vss branch_a  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_1 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss emitter_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* resistors
xr1_a  branch_a vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=1433.07
xr1_b  branch_b vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=1433.07
xr0    branch_b emitter_b vss sky130_fd_pr__res_xhigh_po w=0.69 l=275.1
xr2    vcore    vss       vss sky130_fd_pr__res_xhigh_po w=0.69 l=1578.94

* output filter, 2 Mohm and 30 fF
* It takes the supply below -26 dB at 1 MHz at every corner and carries no
* DC current. A 0.1 pF filter cap held VREF's rise at about a 1 us time
* constant through R2, which alone missed 6 mV by 4 us.
xfilter_res vcore vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=271
xfilter_cap vref  vss      sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* tail, 260 nA
xtail tail vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=117.2

* tail boost, about 95 nA more until the timer is half-way
* The boost is kept small because the loop's second pole, at the branch nodes,
* does not move with it. It ends before READY rises, so the step it leaves in
* the OTA balance has settled by then.
xbias_diode   bias_n bias_n   vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost        boost  bias_n   vss   vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
xboost_switch tail   boost_on boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
xpair_b mirror branch_b tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_a gate   branch_a tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror load
xdegen_mirror vdd    degen_mirror vdd          sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xdegen_out    vdd    degen_out    vdd          sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xload_mirror  mirror mirror       degen_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xload_out     gate   mirror       degen_out    vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* core off, weak high while VREF is below about 0.45 V
* The pull-ups are gated by IBIAS, strong with the core off and a few tens of
* nA once it runs. The sense must win by a wide margin at 0 C and 1.8 V,
* where a 1/1 um sense against two pull-ups sat at its trip point and the
* kick fired again every 8 us (design failure 3.20).
xkick_pull1  weak_1   ibias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull2  weak_2   ibias    weak_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull3  weak_3   ibias    weak_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull4  weak     ibias    weak_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_sense  weak     vcore    vss      vss sky130_fd_pr__nfet_01v8     w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xkick_cap    vdd      weak     sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* kick latch, set by weak, held until the gate has arrived
xkick_bpt    kick_bt  weak     vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bp2    kick_b   kick     kick_bt  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bp3    kick_b   arrive_b kick_bt  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bn1    kick_b   weak     vss      vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_bn2    kick_b   kick     kick_bs  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_bn3    kick_bs  arrive_b vss      vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_p      kick     kick_b   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_n      kick     kick_b   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42

* pull bias, Widlar sink, 0.1 to 0.6 uA feed and 1.0 to 2.2 uA pull while the kick is high
* The gate takes 0.78, 0.97 and 0.57 pC from VDD to its working level at tt,
* ss_cold and ff_hot, and the clamp about a third more, so the pull moves
* them in about a microsecond. The Widlar ratio holds the pull within 1.3
* times from 1.0 to 1.5 V at tt and 1.4 times from 1.0 to 1.8 V at ff_hot.
xpull_feed   feed     kick_b   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpull_res    feed     pull_g   vss          sky130_fd_pr__res_xhigh_po  w=0.35 l=300
xpull_diode  pull_g   pull_g   vss      vss sky130_fd_pr__nfet_01v8     w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpull_off    pull_g   kick_b   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpull        clamp    pull_g   pull_s   vss sky130_fd_pr__nfet_01v8     w=90   l=1   ad=26.1  as=26.1  pd=180.6 ps=180.6
xpull_deg    pull_s   vss      vss          sky130_fd_pr__res_xhigh_po  w=0.35 l=18

* clamp at the working gate level, weak inversion, no DC current through the switches
* Undegenerated, it gives the sources' gate drop plus their 0.1 V of
* degeneration at about 7 times their current density, so its level moves
* by n Vt ln 2 for a factor of 2 in pull. The switches carry only the gate's
* charge. The PMOS switch is 0.42/2 um, because a 2/1 um switch leaked into
* the released gate at 70 C and pulled VREF 4 mV low.
xclamp       clamp    clamp    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=50   l=8   ad=14.5  as=14.5  pd=100.6 ps=100.6
xclamp_top   clamp    kick     vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xclamp_p     gate     kick_b   clamp    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xclamp_n     gate     kick     clamp    vss sky130_fd_pr__nfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* gate arrived, clamp copy against a degenerated copy of the pull
* The hold device latches it once the copy has won, so the precharge
* switching off cannot make it chatter.
xarrive_p    arrive   clamp    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=12   l=8   ad=3.48  as=3.48  pd=24.58 ps=24.58
xarrive_n    arrive   pull_g   arrive_s vss sky130_fd_pr__nfet_01v8     w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
xarrive_deg  arrive_s vss      vss          sky130_fd_pr__res_xhigh_po  w=0.35 l=130
xarrive_off  arrive   kick_b   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_hold arrive   arrive_b vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_cap  arrive   vss      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xarrive_bp   arrive_b arrive   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_bn   arrive_b arrive   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_bc   vdd      arrive_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* branch precharge, equal currents into Q1 and into the Q2 array until the gate has arrived
* The Q2 array holds about 0.25 pF, which the branch current alone charges
* in 1.5 to 2 us. Equal currents bring both OTA inputs to their working level
* together (design failure 3.11).
xpre_on      pre_top  arrive   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpre_a       pre_a    kick_b   pre_top  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_b       pre_b    kick_b   pre_top  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_a_res   pre_a    branch_a vdd          sky130_fd_pr__res_xhigh_po  w=0.35 l=150
xpre_b_res   pre_b    emitter_b vdd         sky130_fd_pr__res_xhigh_po  w=0.35 l=150

* ----------------------------------------------------------------------------
* Ready flag
* ----------------------------------------------------------------------------

* timer, a quarter of the OTA load current into a MOS gate
* It is held at zero while the kick is high or the supply check is low, so
* every rise of READY follows a kick or a recovered supply by a delay that
* scales with the OTA current over gate capacitance, as the loop's settling
* does.
xdegen_timer  vdd        degen_timer vdd         sky130_fd_pr__res_xhigh_po w=0.69 l=1052.44
xtimer_source timer      mirror      degen_timer vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=2   ad=0.435 as=0.435 pd=3.58 ps=3.58
xtimer_reset  timer      kick        vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_clear  timer      supply_low  vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_cap    vss        timer       vss         vss sky130_fd_pr__nfet_01v8     w=5    l=4   ad=1.45  as=1.45  pd=10.6 ps=10.6

* boost end, trips low on the timer
* Its pull-up is 0.42/4 um, so the slow timer crosses it with tens of nA of
* through current.
xboost_p      boost_on   timer       vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_n      boost_on   timer       vss         vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* supply check, high once VDD is a PMOS threshold above IBIAS, 9 nA
* The sense is switched off while the kick is high, so no PMOS drives into
* the kick's reset NMOS; at zero core current IBIAS is low and that path
* drew most of the start-up current (design failure 3.17).
xsupply_sense supply_ok_s ibias      vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58 ps=4.58
xsupply_gate  supply_ok  kick        supply_ok_s vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1   ad=0.58  as=0.58  pd=4.58 ps=4.58
xsupply_sink  supply_ok  bias_n      vss         vss sky130_fd_pr__nfet_01v8     w=0.42 l=8   ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupply_reset supply_ok  kick        vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_p        supply_low supply_ok   vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_n        supply_low supply_ok   vss         vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* READY, timer run out and supply high
* A low input turns its PMOS fully on, so ready_b sits at VDD and READY at
* zero from the lowest supply at which any device conducts. The capacitors
* hold both there on a fast ramp.
xready_bp1 ready_b timer     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_bp2 ready_b supply_ok vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_bn1 ready_b timer     ready_s vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_bn2 ready_s supply_ok vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_p   ready   ready_b   vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xready_n   ready   ready_b   vss     vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xready_cap vdd     ready_b   sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xready_low ready   vss       sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

cw_gate     gate     vss 5f
cw_branch_a branch_a vss 2f
cw_branch_b branch_b vss 2f
cw_vcore    vcore    vss 2f
cw_vref     vref     vss 1f
cw_mirror   mirror   vss 1f
cw_tail     tail     vss 1f
cw_weak     weak     vss 1f
cw_kick     kick     vss 1f
cw_clamp    clamp    vss 2f
cw_arrive   arrive   vss 1f
cw_timer    timer    vss 1f

.ends bandgap
