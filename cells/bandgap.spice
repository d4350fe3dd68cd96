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

* ramp balance, 25 fF
* The drain junctions of the sources couple a rising supply into both
* branches, and branch_b's higher impedance turned that into 5 mV of OTA
* input and 15 mV of VREF after a 0.55 V/us ramp. This capacitor evens the
* two, which also helps the 1 MHz rejection.
xbalance vdd branch_a sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* resistors
xr1_a  branch_a vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=1433.07
xr1_b  branch_b vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=1433.07
xr0    branch_b emitter_b vss sky130_fd_pr__res_xhigh_po w=0.69 l=275.1
* R2 at the narrowest width puts a fifth of the poly capacitance of a
* 0.69 um resistor on vcore (design review X2). Its mismatch, 0.37% at one
* sigma, adds about 2 mV of VREF at one sigma.
xr2    vcore    vss       vss sky130_fd_pr__res_xhigh_po w=0.35 l=675.5

* output filter, 2 Mohm and 15 fF
* It carries no DC current. Together with the narrow R2 and a sense device
* of 1.5 um2, it leaves vcore a time constant of 0.36, 0.46 and 0.27 us at
* tt, ss_cold and ff_hot. Twice the capacitor gave 2.3 dB more rejection at
* 1 MHz but held ref_settle past 4 us at ss_cold.
xfilter_res vcore vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=271
xfilter_cap vref  vss      sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* tail, 260 nA
xtail tail vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=117.2

* tail boost, about 95 nA more until the timer is half-way
* The boost is kept small because the loop's second pole, at the branch nodes,
* does not move with it. It moves VREF up by 1.7 to 2.2 mV while it lasts.
xbias_diode   bias_n bias_n   vss   vss sky130_fd_pr__nfet_01v8     w=0.5  l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xboost        boost  bias_n   vss   vss sky130_fd_pr__nfet_01v8     w=2    l=2 ad=0.58  as=0.58  pd=4.58 ps=4.58
xboost_switch tail   boost_on boost vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair
xpair_b mirror  branch_b tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xpair_a ota_out branch_a tail vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror load
xdegen_mirror vdd     degen_mirror vdd          sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xdegen_out    vdd     degen_out    vdd          sky130_fd_pr__res_xhigh_po w=0.69 l=263.11
xload_mirror  mirror  mirror       degen_mirror vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
xload_out     ota_out mirror       degen_out    vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* output to the gate once the kick has ended
xout_n  gate    kick_b  ota_out  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xout_p  gate    kick    ota_out  vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* output parked on the clamp while the kick is high
* With its inputs shorted the OTA sits near balance, and its output waits
* at the gate's level, so the hand-over moves the gate by charge sharing
* alone. Left at a rail, it moved the gate by 0.1 V and fired the kick again
* on the 1 us ramp at tt. The PMOS half is 0.42/2 um for its leakage at 70 C.
xpark_n clamp   kick    ota_out  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58
xpark_p clamp   kick_b  ota_out  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* core off, weak high while vcore is below about 0.45 V
* The pull-ups are gated by IBIAS, strong with the core off and a few tens of
* nA once it runs. The sense is a 3/0.5 um low-threshold device, 1.5 um2 of
* gate on vcore against the 4 um2 of the former one. A sense on bias_n
* instead could not see the core left at 13% of its current after a dip to
* 0.3 V.
xkick_pull1  weak_1   ibias    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull2  weak_2   ibias    weak_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull3  weak_3   ibias    weak_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_pull4  weak     ibias    weak_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_sense  weak     vcore    vss      vss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87  as=0.87  pd=6.58  ps=6.58
xkick_cap    vdd      weak     sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* kick latch, set by weak, cleared by the settling delay
xkick_bpt    kick_bt  weak     vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bp2    kick_b   kick     kick_bt  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bp3    kick_b   settle_b kick_bt  vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xkick_bn1    kick_b   weak     vss      vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_bn2    kick_b   kick     kick_bs  vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_bn3    kick_bs  settle_b vss      vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_p      kick     kick_b   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xkick_n      kick     kick_b   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42

* clamp at the working gate level, 0.8 uA from the hold, weak inversion
* With a fixed current its level tracks the degenerated sources: the hold
* that gives the working core current is 0.76, 0.79 and 0.73 uA at tt,
* ss_cold and ff_hot, within 2% from 1.0 to 1.8 V (a clamp of 50/8 um and
* an ideal pull in a deck of one source). The core current moves by about
* 0.4 of the hold's share, not the whole of it as with a degenerated replica.
xclamp       clamp    clamp    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=24   l=8   ad=6.96  as=6.96  pd=48.58 ps=48.58
xclamp_top   clamp    kick     vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
* While VDD rises, the gate's 0.1 pF to ground draws 60 to 80 nA through
* the switches, which holds the gate 8 to 16 mV beyond the clamp. The NMOS
* half is 8 um wide to keep that down. The PMOS half is 0.42/2 um, because
* a 2/1 um switch leaked into the released gate at 70 C and pulled VREF
* 4 mV low.
xclamp_p     gate     kick_b   clamp    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xclamp_n     gate     kick     clamp    vss sky130_fd_pr__nfet_01v8_lvt w=8    l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58

* hold, a threshold over a resistor, 0.8 uA while the kick is high
* The sense's gate-source voltage over xhold_res sets the hold. Its slope
* with temperature and its corner shift follow the resistor's spread, so
* the hold moves by +1% (ss_cold) and -8% (ff_hot) against tt, where a
* Widlar's moved by -16% and +26%. It works from 0.9 V of supply. Its
* supply node is grounded between kicks: left floating between two
* res_xhigh_po, it once solved above VDD and drove 1.4 mA into the supply
* through the switch's drain junction (vref, ff_hot, 1.2 V, one sample).
xhold_on     hold_supply kick_b      vdd         vdd sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xhold_feed   hold_supply hold_gate   vss             sky130_fd_pr__res_xhigh_po  w=0.35 l=800
xhold_sense  hold_gate   hold_source vss         vss sky130_fd_pr__nfet_01v8_lvt w=40   l=0.5 ad=11.6  as=11.6  pd=80.58 ps=80.58
xhold_res    hold_source vss         vss             sky130_fd_pr__res_xhigh_po  w=0.35 l=58
xhold        clamp       hold_gate   hold_source vss sky130_fd_pr__nfet_01v8_lvt w=40   l=1   ad=11.6  as=11.6  pd=80.58 ps=80.58
xhold_off    hold_gate   kick_b      vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xhold_ground hold_supply kick_b      vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42

* strong pull from the supply's slope, until the gate has arrived
* It scales with the ramp: at most 2.7 uA on the -10 dBm start at ss_cold,
* 4.5 uA on a 1 us ramp at ff_hot and 0.8 uA on a 10 us ramp at tt. The
* floor resistor gives a slow sweep its pull. The taper copies the gate's drop and
* takes the pull away as the clamp level nears, which keeps the overshoot
* short of what the arrive latch alone allows.
xslope_cap     vdd          slope        sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xslope_floor   hold_supply  slope        vss     sky130_fd_pr__res_xhigh_po  w=0.35 l=500
xslope_diode   slope        slope        vss     vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xslope_arrived slope        arrive       vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xslope_off     slope        kick_b       vss     vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpull          clamp        slope        vss     vss sky130_fd_pr__nfet_01v8_lvt w=6    l=1   ad=1.74  as=1.74  pd=12.58 ps=12.58
xcopy_on       copy_supply  kick_b       vdd     vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xtaper_copy    taper_gate   gate         copy_supply vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtaper_diode   taper_gate   taper_gate   vss     vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xtaper         slope        taper_gate   vss     vss sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* gate arrived, a copy of the gate's drop against a share of the hold
* It trips short of the clamp level and latches, so the strong pull ends
* before the gate overshoots far. The copies on the gate are switched
* off with the kick, since they conduct at the working drop.
xarrive_p    arrive   gate     copy_supply vdd sky130_fd_pr__pfet_01v8_lvt w=4   l=8   ad=1.16  as=1.16  pd=8.58  ps=8.58
xarrive_n    arrive   hold_gate hold_source vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1   ad=0.725 as=0.725 pd=5.58  ps=5.58
xarrive_off  arrive   kick_b   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_hold arrive   arrive_b vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_cap  arrive   vss      sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xarrive_bp   arrive_b arrive   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_bn   arrive_b arrive   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrive_bc   vdd      arrive_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* precharge, equal currents into Q1 and the Q2 array, and into bias_n and IBIAS
* The branch nodes, the Q2 array's 0.16 pF and the reset's IBIAS node each
* need more charge than their own current brings in a microsecond. The
* precharge ends about 0.1 us after arrival, and its node is grounded
* between kicks, so its switches see no voltage and leak nothing into the
* branches at 70 C.
xpre_supply  pre_supply kick_b  vdd        vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpre_on      pre_top    pre_off pre_supply vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpre_ground  pre_top    kick_b  vss        vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_a       pre_a      kick_b  pre_top    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xpre_b       pre_b      kick_b  pre_top    vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xpre_n       pre_n      kick_b  pre_top    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_i       pre_i      kick_b  pre_top    vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_a_res   pre_a      branch_a  vdd          sky130_fd_pr__res_xhigh_po  w=0.35 l=100
xpre_b_res   pre_b      emitter_b vdd          sky130_fd_pr__res_xhigh_po  w=0.35 l=100
xpre_n_res   pre_n      bias_n    vdd          sky130_fd_pr__res_xhigh_po  w=0.35 l=300
xpre_i_res   pre_i      ibias     vdd          sky130_fd_pr__res_xhigh_po  w=0.35 l=150

* branch short, OTA inputs equal while the kick holds the gate
* Branch_b's Q2 array and the OTA's input gate relax slowly after the
* precharge, and a 20 to 40 mV difference at the hand-over swung the loop
* by 6% of VREF. Shorted, the inputs part only by what the core current
* itself makes.
xshort_n     branch_a kick     branch_b vss sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xshort_p     branch_a kick_b   branch_b vdd sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge end and settling, RC delays of about 0.1 and 0.5 us after arrival
* The settle_b pull-up is 0.42/8 um, so settle_b rises slowly once the kick
* has ended. With a fast edge there, the vref bench at a 20 ns step found the
* kick latch set again every 2 us (ss_cold, 1.2 V, one mismatch sample),
* which steps of 10 ns and below did not show. The capacitor holds settle_b
* at VDD on a fast supply ramp, where the slow pull-up alone let the first
* kick end early.
xarrived_p   arrived   arrive_b  vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xarrived_n   arrived   arrive_b  vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_end_res arrived   pre_end   vss          sky130_fd_pr__res_xhigh_po  w=0.35 l=50
xpre_end_cap pre_end   vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpre_end_p   pre_end_b pre_end   vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_end_n   pre_end_b pre_end   vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_off_p   pre_off   pre_end_b vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xpre_off_n   pre_off   pre_end_b vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xsettle_res  pre_off   settle    vss          sky130_fd_pr__res_xhigh_po  w=0.35 l=350
xsettle_cap  settle    vss       sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsettle_p    settle_b  settle    vdd      vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   ad=0.122 as=0.122 pd=1.42  ps=1.42
xsettle_n    settle_b  settle    vss      vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xsettle_hold vdd       settle_b  sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ----------------------------------------------------------------------------
* Ready flag
* ----------------------------------------------------------------------------

* timer, a quarter of the OTA load current into a MOS gate, about 1.3 us
* It is held at zero while the kick is high or the supply check is low, so
* every rise of READY follows a kick or a recovered supply by a delay that
* scales with the OTA current over gate capacitance, as the loop's settling
* does.
xdegen_timer  vdd        degen_timer vdd         sky130_fd_pr__res_xhigh_po w=0.69 l=1052.44
xtimer_source timer      mirror      degen_timer vdd sky130_fd_pr__pfet_01v8_lvt w=1.5  l=2   ad=0.435 as=0.435 pd=3.58 ps=3.58
xtimer_reset  timer      kick        vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_clear  timer      supply_low  vss         vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xtimer_cap    vss        timer       vss         vss sky130_fd_pr__nfet_01v8     w=3.5  l=4   ad=1.015 as=1.015 pd=7.58 ps=7.58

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
