startup: whole circuit from zero at -10 dBm with the logic clocked
* ----------------------------------------------------------------------------
* startup.sp
* Whole-circuit start-up from cold, logic running
* ----------------------------------------------------------------------------

.include cells/nerith.spice
.include benches/rf_source.spice
.include benches/storage.spice
.include build/digital/core_load.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

xsource rf 0 rf_source p_dbm=-10

* The tag's clock generator runs from VDD, so the 1 MHz phase is scaled by
* VDD and drives the kit buffer through 1 kohm with 1 ns edges.
vphase phase 0 pulse(0 1 249.5n 1n 1n 499n 1u)
bclock clock_source 0 v = v(vdd) * v(phase)
rclock clock_source clock_in 1k
xclock_buffer clock_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Circuit and load
* ----------------------------------------------------------------------------

xnerith rf vdd vref por_n 0 nerith
xstorage vdd 0 storage
xcore clk por_n act vdd 0 core_load

* The run starts from zero. Without this hint the initial operating point at
* ss_cold with the extracted multiplier lands on a false res_xhigh_po
* solution in the limiter, with VDD at -1.37 V.
.nodeset v(vdd)=0

* ----------------------------------------------------------------------------
* Reference operating point at the settled supply
* ----------------------------------------------------------------------------

vsettled vdd_settled 0 dc 0
xbandgap_op vdd_settled vref_op ibias_op ready_op 0 bandgap
xpor_op vdd_settled vref_op ibias_op ready_op por_n_op 0 por

* The reference has a zero-current solution too, so the operating point is
* started near the working one. Its kick latch also solves half-way or set
* (VREF 0.49 V with READY low at ss_cold), so the start-up nodes are started
* as released.
.nodeset v(vref_op)=0.6 v(xbandgap_op.branch_a)=0.6 v(xbandgap_op.branch_b)=0.6
.nodeset v(xbandgap_op.kick)=0 v(xbandgap_op.weak)=0 v(xbandgap_op.arrive)=0 v(xbandgap_op.pull_g)=0

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vref) v(por_n) v(act) v(xnerith.ready) v(vref_op)
tran 50p 12u 0 50p
set tran_plot = $curplot
meas tran vdd_final avg v(vdd) from=11.5u to=12u
meas tran vref_max max v(vref) from=8u to=12u
meas tran vref_min min v(vref) from=8u to=12u
wrdata startup.dat v(vdd) v(vref) v(por_n) v(act) v(xnerith.ready)

* The deviation is taken against a second copy of the reference held at the
* settled VDD, solved after the transient.
if vdd_final > 0.5
  echo "vdd_final_v = $&vdd_final"
  alter vsettled dc = $&vdd_final
  op
  let settled = v(vref_op)
  set vref_settled = $&settled
  setplot $tran_plot
  let above = 1000 * (vref_max - $vref_settled)
  let below = 1000 * ($vref_settled - vref_min)
  let deviation = above
  if below > above
    let deviation = below
  end
  if $vref_settled > 0.3 and $vref_settled < 0.9
    echo "vref_op_v = $vref_settled"
    echo "vref_dev_mv = $&deviation"
  else
    echo "error: the reference operating point at the settled supply is off ($vref_settled V)"
  end
else
  echo "error: VDD never built up ($&vdd_final V)"
end
.endc

.end
