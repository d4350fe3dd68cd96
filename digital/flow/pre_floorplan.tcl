# ----------------------------------------------------------------------------
# pre_floorplan.tcl
# Holds the kept inverters of core_load
# ----------------------------------------------------------------------------

# Three of the four inverter chains drive no port, so the floorplan's dead
# logic removal would delete them. They stand for the core's switching load,
# so the 32 inverters are marked dont_touch ahead of that step. The clock
# gate is left free, because the tree builder must connect its clock pin.
set inverters [get_cells *inverter]
if {[llength $inverters] != 32} {
    error "expected 32 kept inverters, found [llength $inverters]"
}
set_dont_touch $inverters
