vref: reference voltage from 0 to 70 C, loaded by the reset
* ----------------------------------------------------------------------------
* vref.sp
* VREF over temperature at the corner supply
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* 2 us ramp from zero, as the supply rises in use
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 10

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

* synchroniser input of the logic
xload_n  sync por_n 0   0   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xload_p  sync por_n vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vref) v(ready) v(vdd) i(vsupply)

* Each temperature reaches its operating point the way the circuit does, by a
* supply ramp from zero in a short transient, with no node hints. A fresh .op
* from hints could land where a res_xhigh_po sits at hundreds of volts, and a
* DC sweep of the supply stalled in gmin stepping near zero. A run that does
* not settle, or ends outside the current window, is an error.
let vref_at = vector(15)
let supply_ua = vector(15)
let drift_mv = vector(15)
let ready_low = 0
let ready_fell = 0
let step = 0
while step < 15
  let celsius = 5 * step
  option temp = $&celsius
  tran 20n 16u uic
  meas tran vref_end avg v(vref) from=15u to=16u
  meas tran vref_before avg v(vref) from=13u to=14u
  meas tran supply_end avg i(vsupply) from=15u to=16u
  meas tran ready_end avg v(ready) from=15u to=16u
  meas tran vdd_end avg v(vdd) from=15u to=16u
  meas tran ready_dip min v(ready) from=10u to=16u

  * slow samples run again for 40 us
  * At 1.8 V some samples at ss_cold and tt still moved by about 1 mV in
  * 2 us at 16 us, so only those pay for the longer run.
  if abs(vref_end - vref_before) gt 1m
    destroy all
    tran 20n 40u uic
    meas tran vref_end avg v(vref) from=39u to=40u
    meas tran vref_before avg v(vref) from=37u to=38u
    meas tran supply_end avg i(vsupply) from=39u to=40u
    meas tran ready_end avg v(ready) from=39u to=40u
    meas tran vdd_end avg v(vdd) from=39u to=40u
    meas tran ready_dip min v(ready) from=10u to=40u
  end
  let vref_at[step] = vref_end
  let drift_mv[step] = 1000 * abs(vref_end - vref_before)
  let supply_ua[step] = -1e6 * supply_end
  if ready_end < 0.9 * vdd_end
    let ready_low = 1
  end

  * A kick that fires again pulls READY low for about 2 us at a time.
  if ready_dip < 0.9 * vdd_end
    let ready_fell = 1
  end
  destroy all
  let step = step + 1
end

* A false operating point shows as a supply current far from the budget.
if vecmin(supply_ua) < 0.2 or vecmax(supply_ua) > 10
  echo "error: supply current outside 0.2 to 10 uA, false operating point"
  quit
end
if vecmax(drift_mv) > 1
  echo "error: VREF still moves by more than 1 mV at the end of a run"
  quit
end
if ready_low > 0
  echo "error: READY low at the end of a run"
  quit
end
if ready_fell > 0
  echo "error: READY fell after 10 us, so the start-up fired again"
  quit
end

let top = vecmax(vref_at)
let bottom = vecmin(vref_at)
echo "vref_max = $&top"
echo "vref_min = $&bottom"
.endc

.end
