###############################################################################
# Created by write_sdc
###############################################################################
current_design core_load
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {CLK}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {ACT}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {POR_N}] 20.0000
set_false_path -hold\
    -from [get_ports {POR_N}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {ACT}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {POR_N}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.0000 [current_design]
