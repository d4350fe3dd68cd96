* ----------------------------------------------------------------------------
* multiplier.spice
* Three-stage RF-to-DC multiplier with threshold cancellation
* ----------------------------------------------------------------------------

.subckt multiplier RF VOUT VSS

* ----------------------------------------------------------------------------
* Stage 1, from VSS to out_1
* ----------------------------------------------------------------------------

* pump and hold; a 15 um pump gave 7.1 rather than 8.0 kohm at the input and
* 0.6 points more efficiency than a 10 um one (harvest, tt, match refitted)
xpump_1  RF     pump_1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xhold_1  out_1  VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rectifier pair, about 35 uA peak at 0.55 V overdrive (lvt, 3.4 uA/um near gm/ID 17),
* drawn as four 2 um fingers
xclamp_1 pump_1 ngate_1 VSS    VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpeak_1  out_1  pgate_1 pump_1 out_1 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold generators, a few nA each (gm/ID 27, about 5 nA/um at 0.33 V)
xnref_1  ngate_1 ngate_1 VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_1  pgate_1 pgate_1 out_1 out_1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* each feed is a 24-leg serpentine, and l is the length that LVS reports for it
xnfeed_1 out_1   ngate_1 VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xpfeed_1 pgate_1 VSS     VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xnhold_1 ngate_1 VSS     sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xphold_1 pgate_1 out_1   sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ----------------------------------------------------------------------------
* Stage 2, from out_1 to out_2
* ----------------------------------------------------------------------------

xpump_2  RF     pump_2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xhold_2  out_2  VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xclamp_2 pump_2 ngate_2 out_1  VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpeak_2  out_2  pgate_2 pump_2 out_2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

xnref_2  ngate_2 ngate_2 out_1 VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_2  pgate_2 pgate_2 out_2 out_2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfeed_2 out_2   ngate_2 VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xpfeed_2 pgate_2 out_1   VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xnhold_2 ngate_2 out_1   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xphold_2 pgate_2 out_2   sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ----------------------------------------------------------------------------
* Stage 3, from out_2 to VOUT
* ----------------------------------------------------------------------------

xpump_3  RF     pump_3 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xhold_3  VOUT   VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

xclamp_3 pump_3 ngate_3 out_2  VSS   sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpeak_3  VOUT   pgate_3 pump_3 VOUT  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

xnref_3  ngate_3 ngate_3 out_2 VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpref_3  pgate_3 pgate_3 VOUT  VOUT  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfeed_3 VOUT    ngate_3 VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xpfeed_3 pgate_3 out_2   VSS   sky130_fd_pr__res_xhigh_po w=0.35 l=1000.05
xnhold_3 ngate_3 out_2   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xphold_3 pgate_3 VOUT    sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends multiplier
