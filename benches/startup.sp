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

* A second copy of the reference is brought up after the run by its own
* 2 us ramp to the settled VDD, with the carrier and the clock stopped, and
* read after 20 us, the way the circuit reaches its point. A DC solution of
* the copy landed on its zero-current state or with its kick half-way (VREF
* 0.49 V, READY low, at ss_cold), from hints and from ties alike.
vsettled vdd_settled 0 pwl(0 0 2u 0)
xbandgap_op vdd_settled vref_op ibias_op ready_op 0 bandgap
xpor_op vdd_settled vref_op ibias_op ready_op por_n_op 0 por

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vref) v(por_n) v(act) v(xnerith.ready) v(vref_op) v(ready_op)
tran 50p 12u 0 50p
meas tran vdd_final avg v(vdd) from=11.5u to=12u
meas tran vref_max max v(vref) from=8u to=12u
meas tran vref_min min v(vref) from=8u to=12u
wrdata startup.dat v(vdd) v(vref) v(por_n) v(act) v(xnerith.ready)

* The deviation is taken against the second copy, run at the settled VDD.
if vdd_final > 0.5
  echo "vdd_final_v = $&vdd_final"
  set supply_final = $&vdd_final
  set vref_top = $&vref_max
  set vref_bottom = $&vref_min
  alter @v.xsource.vsource[sin] = [ 0 0 900meg ]
  alter @vphase[pulse] = [ 0 0 249.5n 1n 1n 499n 1u ]
  alter @vsettled[pwl] = [ 0 0 2u $&vdd_final ]
  tran 20n 20u
  meas tran vref_settled avg v(vref_op) from=19u to=20u
  meas tran vref_earlier avg v(vref_op) from=17u to=18u
  meas tran ready_low min v(ready_op) from=15u to=20u
  let drift_mv = 1000 * abs(vref_settled - vref_earlier)
  let above = 1000 * ($vref_top - vref_settled)
  let below = 1000 * (vref_settled - $vref_bottom)
  let deviation = above
  if below > above
    let deviation = below
  end
  if vref_settled > 0.3 and vref_settled < 0.9 and drift_mv < 0.2 and ready_low > 0.9 * $supply_final
    echo "vref_op_v = $&vref_settled"
    echo "vref_dev_mv = $&deviation"
  else
    echo "error: the reference copy at the settled supply did not settle ($&vref_settled V, drift $&drift_mv mV)"
  end
else
  echo "error: VDD never built up ($&vdd_final V)"
end
.endc

.end
