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
xsource_ref vcore     gate degen_ref  vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6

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

* output filter, 2 Mohm and 0.1 pF
* The drain junction of the output source couples VDD into the R2 node at
* about -19 dB at 1 MHz. The filter takes it below -20 dB at every corner and
* keeps the reset comparator's kick off the core node. It carries no DC
* current, so it adds no error, and its 0.2 us is small beside R2's.
xfilter_res vcore vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=271
xfilter_cap vref  vss      sky130_fd_pr__cap_mim_m3_1 w=7 l=7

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

* R2 node sense, weak high below about 0.5 V, 55 nA once started
* The pull-ups are gated by IBIAS, so they are strong at zero current and
* weaker once the core runs. The capacitor holds weak at VDD on a fast ramp.
xkick_pull1 weak_1 ibias vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull2 weak   ibias weak_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_sense weak   vcore vss    vss sky130_fd_pr__nfet_01v8     w=1    l=1  ad=0.29  as=0.29  pd=2.58 ps=2.58
xkick_cap   vdd    weak  sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* kick, two inverters, 0 nA once settled
* The first trips low, so kick is high from the lowest supply at which weak
* follows VDD.
xkick_bp kick_b weak   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_bn kick_b weak   vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xkick_p  kick   kick_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xkick_n  kick   kick_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate pull-down, about 1.5 uA at 1.5 V while the kick is high, 0 nA after
* Low-threshold NMOS, so it conducts from a supply of about 0.6 V. The
* resistor limits the current at high supply.
xstart     gate    kick start_s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_res start_s vss  vss     sky130_fd_pr__res_xhigh_po w=0.35 l=67.8

* gate clamp while the kick is high, 0 nA after
* A diode-connected PMOS of the sources' length holds the gate near its
* working level against the pull-down, so the sources cannot run far above
* their working current while VREF, which lags by about a microsecond,
* catches up. A transmission gate keeps its capacitance off the gate once the
* kick ends, which leaves the loop's crossing 20% higher than a clamp hung on
* the gate. Its switch is 1 um long, because a shorter low-threshold switch
* leaked about 20 nA at ff_hot and pulled VREF 40 mV low.
xclamp   clamp clamp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8  as=5.8  pd=40.6 ps=40.6
xclamp_p gate  kick_b clamp vdd sky130_fd_pr__pfet_01v8_lvt w=2  l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_n gate  kick   clamp vss sky130_fd_pr__nfet_01v8_lvt w=2  l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* branch precharge, equal currents into Q1 and into the Q2 array, 0 nA after the kick
* The Q2 array takes the same current as Q1, so its emitter sits one
* Vt*ln(8) lower, which R0 makes up at the working current. Both OTA inputs
* then reach their working level together, and the OTA is not driven the
* wrong way by the larger capacitance behind R0.
xpre_a branch_a  kick_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_b emitter_b kick_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ready flag
* ----------------------------------------------------------------------------

* timer, a quarter of the OTA load current into a MOS gate, 0 nA once settled
* It is held at zero while the kick is high, so READY follows the start-up's
* release by a delay that scales with the OTA current over gate capacitance,
* as the loop's settling does.
xdegen_timer  vdd   degen_timer vdd         sky130_fd_pr__res_xhigh_po w=0.69 l=1052.44
xtimer_source timer mirror      degen_timer vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtimer_reset  timer kick        vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_cap    vss   timer       vss         vss sky130_fd_pr__nfet_01v8     w=5    l=4 ad=1.45  as=1.45  pd=10.6 ps=10.6

* boost end, trips low on the timer, 0 nA once settled
xboost_p boost_on timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42
xboost_n boost_on timer vss vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* supply check, high once VDD is a PMOS threshold above IBIAS, 9 nA
* The reset comparator and the core both need about that headroom, so READY
* waits for it on a slow ramp even after the timer has run out. The sink is a
* fifth of bias_n, and the kick holds the node low while the core starts.
* Its gate is on IBIAS, not VREF, because a PMOS gate on VREF coupled the
* supply into it and cost 6 dB of rejection at 1 MHz.
xsupply_sense supply_ok ibias  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsupply_sink  supply_ok bias_n vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsupply_reset supply_ok kick   vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* READY, timer run out and supply high, 0 nA once settled
* A low input turns its PMOS fully on, so ready_b sits at VDD and READY at
* zero from the lowest supply at which any device conducts. The capacitors
* hold both there on a fast ramp.
xready_bp1 ready_b timer     vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xready_bp2 ready_b supply_ok vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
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
cw_timer    timer    vss 1f

.ends bandgap
