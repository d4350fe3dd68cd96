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

* The output and the inner nodes start at their averages from 13.9 to 14 us
* of a 14 us run of this deck at tt on the extracted core, because the
* output settles with a time constant of about 3 us.
.ic v(vout)=1.91 v(xdut.out_1)=0.66 v(xdut.out_2)=1.29
+ v(xdut.ngate_1)=0.41 v(xdut.ngate_2)=1.15 v(xdut.ngate_3)=1.83
+ v(xdut.pgate_1)=0.37 v(xdut.pgate_2)=1.0 v(xdut.pgate_3)=1.62
+ v(xdut.pump_1)=0.37 v(xdut.pump_2)=1.0 v(xdut.pump_3)=1.61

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
let p_coil = (v(xsource.coil) - v(rf)) * (v(xsource.coil) - v(rf)) / 20.2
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
