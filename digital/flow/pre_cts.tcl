# ----------------------------------------------------------------------------
# pre_cts.tcl
# Keeps the tree builder off the inverter chains
# ----------------------------------------------------------------------------

# The tree builder follows the clock through the clock gate into the chains
# and crashes on the unloaded outputs of the three chains that drive no port.
# The chains hold no register, so only CLK gets a tree.
set chain_nets [get_nets -of_objects [get_pins {clock_gate/GCLK *inverter/Y}]]
if {[llength $chain_nets] != 33} {
    error "expected the gated clock and 32 chain nets, found [llength $chain_nets]"
}
set chain_names {}
foreach net $chain_nets {
    lappend chain_names [get_full_name $net]
}
set_cts_config -skip_nets $chain_names
