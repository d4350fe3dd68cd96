# ----------------------------------------------------------------------------
# pdn.tcl
# Power grid of core_load on its own supply ports
# ----------------------------------------------------------------------------

# The stock sky130hd grid with its nets renamed to the module's VPWR and
# VGND ports, so that the routed block's supply pins are those of the RTL.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}

# global_connect skips cells marked dont_touch, so the kept inverters are
# released for the supply connection alone and then held again.
set kept_inverters [get_cells *inverter]
unset_dont_touch $kept_inverters
global_connect
set_dont_touch $kept_inverters

set_voltage_domain -name CORE -power VPWR -ground VGND

define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe  -grid grid -layer met1 -width 0.48  -pitch 5.44   -offset 0      -followpins
add_pdn_stripe  -grid grid -layer met4 -width 1.600 -pitch 27.140 -offset 13.570
add_pdn_stripe  -grid grid -layer met5 -width 1.600 -pitch 27.200 -offset 13.600
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
