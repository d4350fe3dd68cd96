.subckt limiter VDD VSS
xfeed VDD sense VSS sky130_fd_pr__res_xhigh_po w=0.35 l=12000
xd1 sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xamp gate sense VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd gate VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=200
xshunt VDD gate source VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdeg source VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=2
xcff VDD sense sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcpar sense VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12
cws sense VSS 5f
cwg gate VSS 5f
.ends limiter

