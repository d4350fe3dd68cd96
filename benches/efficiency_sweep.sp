efficiency_sweep: multiplier at {p_dbm} dBm into 240 kohm and 20 pF
* ----------------------------------------------------------------------------
* efficiency_sweep.sp
* Multiplier efficiency and output at one available power
* ----------------------------------------------------------------------------

.include benches/rf_source.spice
.include benches/storage.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xsource  rf   0 rf_source p_dbm={p_dbm}
xdut     rf   vout 0 multiplier
xstorage vout 0 storage
rload    vout 0 240k

* power level as a node, for the control section
vlevel   level 0 dc {p_dbm}

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* The output starts at the voltage that a first 14 us run of this deck at tt
* settled towards at each power. Its time constant is about 5 us at -20 dBm
* at tt and 13 us at ss_cold, so the low powers run longer.
.param efficiency_guess = {p_dbm < -18 ? 0.081 : p_dbm < -14.5 ? 0.219 : p_dbm < -11.5 ? 0.303
+                        : p_dbm < -8 ? 0.344 : p_dbm < -4.5 ? 0.368 : p_dbm < -1.5 ? 0.346 : 0.281}
.param vout_start = {sqrt(efficiency_guess * 1e-3 * pwr(10, p_dbm / 10) * 240k)}
.param stop_time  = {p_dbm < -14.5 ? 50u : p_dbm < -11.5 ? 30u : 14u}
.csparam stop_time = {stop_time}
.ic v(vout)={vout_start} v(xdut.out_1)={0.34 * vout_start} v(xdut.out_2)={0.67 * vout_start}
+ v(xdut.ngate_1)={0.21 * vout_start} v(xdut.ngate_2)={0.6 * vout_start} v(xdut.ngate_3)={0.96 * vout_start}
+ v(xdut.pgate_1)={0.19 * vout_start} v(xdut.pgate_2)={0.52 * vout_start} v(xdut.pgate_3)={0.85 * vout_start}
+ v(xdut.pump_1)={0.19 * vout_start} v(xdut.pump_2)={0.52 * vout_start} v(xdut.pump_3)={0.84 * vout_start}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vout) v(rf) v(level) v(xsource.open) v(xsource.input) v(xsource.coil)
+ v(xdut.out_1) v(xdut.out_2)
+ v(xdut.pump_1) v(xdut.pump_2) v(xdut.pump_3)
+ v(xdut.ngate_1) v(xdut.ngate_2) v(xdut.ngate_3)
+ v(xdut.pgate_1) v(xdut.pgate_2) v(xdut.pgate_3)

* windows of 100 ns at the end and 1 us and 2 us before it
let last_to = stop_time
let last_from = last_to - 100n
let second_to = last_to - 1u
let second_from = second_to - 100n
let first_to = last_to - 2u
let first_from = first_to - 100n
tran 20p $&stop_time 0 20p uic

* power terms over the last 100 ns
let p_avail = 1e-3 * 10^(v(level)[0] / 10)
let p_load = v(vout) * v(vout) / 240k
let p_input = (v(xsource.open) - v(xsource.input)) / 50 * v(xsource.input)
let p_coil = (v(xsource.coil) - v(rf)) * (v(xsource.coil) - v(rf)) / 20.2
meas tran out_first avg v(vout) from=$&first_from to=$&first_to
meas tran out_second avg v(vout) from=$&second_from to=$&second_to
meas tran out_last avg v(vout) from=$&last_from to=$&last_to
meas tran load_w avg p_load from=$&last_from to=$&last_to
meas tran input_w avg p_input from=$&last_from to=$&last_to
meas tran coil_w avg p_coil from=$&last_from to=$&last_to

* multiplier device voltages over the last 100 ns
let vds_all = abs(v(xdut.pump_1))
let vds_next = abs(v(xdut.out_1) - v(xdut.pump_1))
let vds_all = (vds_all + vds_next + abs(vds_all - vds_next)) / 2
let vds_next = abs(v(xdut.pump_2) - v(xdut.out_1))
let vds_all = (vds_all + vds_next + abs(vds_all - vds_next)) / 2
let vds_next = abs(v(xdut.out_2) - v(xdut.pump_2))
let vds_all = (vds_all + vds_next + abs(vds_all - vds_next)) / 2
let vds_next = abs(v(xdut.pump_3) - v(xdut.out_2))
let vds_all = (vds_all + vds_next + abs(vds_all - vds_next)) / 2
let vds_next = abs(v(vout) - v(xdut.pump_3))
let vds_all = (vds_all + vds_next + abs(vds_all - vds_next)) / 2
let vgs_all = abs(v(xdut.ngate_1))
let vgs_next = abs(v(xdut.ngate_1) - v(xdut.pump_1))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_1) - v(xdut.out_1))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_1) - v(xdut.pump_1))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.ngate_2) - v(xdut.out_1))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.ngate_2) - v(xdut.pump_2))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_2) - v(xdut.out_2))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_2) - v(xdut.pump_2))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.ngate_3) - v(xdut.out_2))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.ngate_3) - v(xdut.pump_3))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_3) - v(vout))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
let vgs_next = abs(v(xdut.pgate_3) - v(xdut.pump_3))
let vgs_all = (vgs_all + vgs_next + abs(vgs_all - vgs_next)) / 2
meas tran vds_peak max vds_all from=$&last_from to=$&last_to
meas tran vgs_peak max vgs_all from=$&last_from to=$&last_to

* Settling check. The two last 1 us steps of the output give its decay ratio,
* and the geometric rest of the decay is what the output still has to move.
* A step under 10 uV counts as settled, since its ratio is only noise.
let step_first = out_second - out_first
let step_last = out_last - out_second
let rest = abs(step_last)
let decaying = 1
if abs(step_last) > 10u
  if step_first = 0
    let decaying = 0
  else
    let ratio = step_last / step_first
    if ratio <= 0 or ratio >= 0.97
      let decaying = 0
    else
      let rest = abs(step_last) * ratio / (1 - ratio)
    end
  end
end
let settle = 200 * rest / abs(out_last)
if decaying = 0
  echo "error: output not settling, steps $&step_first V and $&step_last V over the last 2 us"
else
  if settle > 1
    echo "error: output not settled, $&rest V still to move, $&settle % of efficiency"
  else
    let efficiency = 100 * load_w / p_avail
    let reflected = 100 * (1 - input_w / p_avail)
    let match_loss = 100 * coil_w / p_avail
    echo "efficiency_pct = $&efficiency"
    echo "vout_v = $&out_last"
    echo "settle_pct = $&settle"
    echo "reflected_pct = $&reflected"
    echo "match_loss_pct = $&match_loss"
    echo "vds_max_v = $&vds_peak"
    echo "vgs_max_v = $&vgs_peak"
  end
end
.endc

.end
