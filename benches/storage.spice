* ----------------------------------------------------------------------------
* storage.spice
* 20 pF storage capacitor of kit MIM units
* ----------------------------------------------------------------------------

.subckt storage TOP VSS
* four 50 um squares, 5.03 pF each at typical
xunit_a TOP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit_b TOP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit_c TOP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xunit_d TOP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends storage
