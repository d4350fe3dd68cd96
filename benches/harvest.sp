harvest: multiplier at -13 dBm into 240 kohm and 20 pF
* ----------------------------------------------------------------------------
* harvest.sp
* Multiplier efficiency at -13 dBm, steady state
* ----------------------------------------------------------------------------

.include benches/rf_source.spice
.include benches/storage.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xsource  rf   0 rf_source p_dbm=-13
xdut     rf   vout 0 multiplier
xstorage vout 0 storage
rload    vout 0 240k

* The output and the inner nodes start near their settled values, because
* the 240 kohm and 20 pF take about 5 us to settle from zero.
.ic v(vout)=1.87 v(xdut.out_1)=0.65 v(xdut.out_2)=1.26
+ v(xdut.ngate_1)=0.37 v(xdut.ngate_2)=1.37 v(xdut.ngate_3)=1.33
+ v(xdut.pgate_1)=0.36 v(xdut.pgate_2)=0.8 v(xdut.pgate_3)=1.2
+ v(xdut.pump_1)=0.3 v(xdut.pump_2)=0.8 v(xdut.pump_3)=1.15

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vout) v(rf) v(xsource.open) v(xsource.input) v(xsource.coil)
tran 20p 5u 0 20p uic

* power terms over the last 100 ns
let p_avail = 1e-3 * 10^(-13 / 10)
let p_load = v(vout) * v(vout) / 240k
let p_input = (v(xsource.open) - v(xsource.input)) / 50 * v(xsource.input)
let p_coil = (v(xsource.coil) - v(rf)) * (v(xsource.coil) - v(rf)) / 28.3
meas tran out_early avg v(vout) from=4.8u to=4.9u
meas tran out_late avg v(vout) from=4.9u to=5u
meas tran load_w avg p_load from=4.9u to=5u
meas tran input_w avg p_input from=4.9u to=5u
meas tran coil_w avg p_coil from=4.9u to=5u

* settling check
let drift = abs(out_late - out_early)
if drift > 2m
  echo "error: output not settled, drift $&drift V over 100 ns"
else
  let efficiency = 100 * load_w / p_avail
  let reflected = 100 * (1 - input_w / p_avail)
  let match_loss = 100 * coil_w / p_avail
  echo "efficiency_pct = $&efficiency"
  echo "vout_v = $&out_late"
  echo "reflected_pct = $&reflected"
  echo "match_loss_pct = $&match_loss"
end
.endc

.end
