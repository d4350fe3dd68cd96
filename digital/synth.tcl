# ----------------------------------------------------------------------------
# synth.tcl
# Maps core_load to sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set out_dir $::env(OUT_DIR)

read_liberty -lib $liberty
read_slang digital/core_load.sv --top core_load
synth -top core_load -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out_dir/core_load.stat stat -liberty $liberty
write_json $out_dir/core_load.json
write_verilog -noattr $out_dir/core_load.v
