# ----------------------------------------------------------------------------
# core_load.sdc
# Timing constraints of core_load, 1 MHz
# ----------------------------------------------------------------------------

current_design core_load

set period        1000.0
set port_delay    [expr {0.2 * $period}]
set por_max_delay 20.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {CLK POR_N}]
set_load 0.01 [get_ports ACT]
set_max_transition 1.0 [current_design]

set_output_delay $port_delay -clock clk [get_ports ACT]

# POR_N is released by the analog reset with no relation to CLK, and the
# synchroniser absorbs its timing. It gets no input delay, and its paths keep
# a bound on the reset wire from the port instead of a recovery check against
# a clock edge. Their removal check is dropped.
set_max_delay $por_max_delay -ignore_clock_latency -from [get_ports POR_N]
set_false_path -hold -from [get_ports POR_N]
