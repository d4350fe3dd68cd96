# ----------------------------------------------------------------------------
# post_cts.tcl
# Repair after the clock tree, with the SDC read again
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CORE_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
