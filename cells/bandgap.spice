* ----------------------------------------------------------------------------
* bandgap.spice
* Banba reference, 0.6 V, with start-up and ready flag
* ----------------------------------------------------------------------------

.subckt bandgap vdd vref ibias ready vss

* ----------------------------------------------------------------------------
* Matched sources
* ----------------------------------------------------------------------------

* source degeneration
xdegen_a       vdd       degen_a    vss  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_b       vdd       degen_b    vss  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_ref     vdd       degen_ref  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=561.88
xdegen_bias    vdd       degen_bias vss  sky130_fd_pr__res_xhigh_po w=0.69 l=634.0
xdegen_tail    vdd       degen_tail vss  sky130_fd_pr__res_xhigh_po w=0.69 l=1585.0
xdegen_replica vdd       degen_rep  vss  sky130_fd_pr__res_xhigh_po w=1.41 l=1123.79

* core sources, 120 nA each
xsource_a   branch_a  gate degen_a    vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
xsource_b   branch_b  gate degen_b    vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6
xsource_ref vref      gate degen_ref  vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.6 ps=56.6

* bias outputs
xsource_bias    ibias     gate degen_bias vdd sky130_fd_pr__pfet_01v8_lvt w=5.83 l=4 ad=1.69 as=1.69 pd=12.2 ps=12.2
xsource_tail    bias_n    gate degen_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2.33 l=4 ad=0.676 as=0.676 pd=5.24 ps=5.24
xsource_replica limit_high gate degen_rep vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=8 ad=4.06 as=4.06 pd=28.6 ps=28.6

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
xr2    vref     vss       vss sky130_fd_pr__res_xhigh_po w=0.69 l=1578.94

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* tail bias
xbias_diode bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail       tail   vss    vss sky130_fd_pr__res_xhigh_po w=0.69 l=117.2

* input pair
xpair_b mirror branch_b tail vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_a gate   branch_a tail vss sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror load
xdegen_mirror vdd degen_mirror vss sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xdegen_out    vdd degen_out    vss sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xload_mirror mirror mirror degen_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
xload_out    gate   mirror degen_out vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.6 ps=24.6

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

xkick_pull1 kick_1 vref vdd    vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull2 kick_2 vref kick_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull3 kick_3 vref kick_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull4 kick_4 vref kick_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull5 kick_5 vref kick_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_pull6 kick   vref kick_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick_cap   vdd    kick     sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xkick_sense kick     vref     vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Start current is injected into branch_a, never pulled from the gate. Pulling
* the gate let VREF rise long before the phase-lead capacitor on branch_a charged, so
* the amplifier saw branch_b above branch_a and shut the core off again.
xinject     branch_a idle     vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost      tail     kick     vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Ready flag
* ----------------------------------------------------------------------------

* replica window
xr_window  limit_high limit_low vss sky130_fd_pr__res_xhigh_po w=0.35 l=176.95
xr_replica limit_low  vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=1323.58

* low comparator, high while VREF is above limit_low
xlow_tail1  low_stack  bias_n     vss       vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_tail2  low_tail   bias_n     low_stack vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlow_ref    low_mirror vref       low_tail  vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_in     above_low  limit_low  low_tail  vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlow_mirror low_mirror low_mirror vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_out    above_low  low_mirror vdd       vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high comparator, high while VREF is below limit_high
xhigh_tail1  high_stack  bias_n      vss        vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh_tail2  high_tail   bias_n      high_stack vss sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhigh_ref    high_mirror limit_high  high_tail  vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_in     below_high  vref        high_tail  vss sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhigh_mirror high_mirror high_mirror vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhigh_out    below_high  high_mirror vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up off
xidle_p idle kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xidle_n idle kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* three-input nand
xnand_p1 not_ready above_low  vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_p2 not_ready below_high vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_p3 not_ready idle       vdd     vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_n1 not_ready above_low  nand_1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_n2 nand_1    below_high nand_2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnand_n3 nand_2    idle       vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output
xready_p ready not_ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xready_n ready not_ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------

cw_gate     gate     vss 5f
cw_branch_a branch_a vss 2f
xlead branch_a vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60
cw_branch_b branch_b vss 2f
cw_vref     vref     vss 2f

* VREF filter, about 0.8 pF against R2, for the 1 MHz supply rejection
xfilter_vref vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_mirror   mirror   vss 1f
cw_tail     tail     vss 1f
cw_kick     kick     vss 1f

.ends bandgap
