ref_startup: bandgap and reset on a supply ramp from zero
* ----------------------------------------------------------------------------
* ref_startup.sp
* VREF, READY and POR_N on a supply ramp
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply supply 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsupply supply vdd 10

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por

* synchroniser input of the logic, on its own supply sense so that the
* current figure holds the bandgap and reset alone
vload_sense vdd vdd_load dc 0
xload_n  sync por_n 0        0        sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xload_p  sync por_n vdd_load vdd_load sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.tran 10n {(3 * ramp_us + 20) * 1u} uic

.control
set num_threads=1
save v(vdd) v(vref) v(por_n) v(ready) i(vsupply) i(vload_sense)
run
let ip_current = -i(vsupply) - i(vload_sense)
wrdata ref_startup.dat v(vdd) v(vref) v(por_n) v(ready) ip_current

let seconds = time
let points = length(seconds)
let final = v(vref)[points - 1]
echo "vref_v = $&final"

* last time VREF is outside 6 mV of its final value
* The relational operator is written gt because a bare > in a let line is
* taken as output redirection.
let outside = abs(v(vref) - final) gt 6m
let settle_at = 0
let k = 0
while k < points
  if outside[k] > 0
    let settle_at = 1e6 * seconds[k]
  end
  let k = k + 1
end
echo "settle_us = $&settle_at"
.endc

.end
