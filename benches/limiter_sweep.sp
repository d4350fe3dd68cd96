limiter_sweep: limiter current against VDD, 0 to 2.2 V
* ----------------------------------------------------------------------------
* limiter_sweep.sp
* Limiter current over a DC sweep of VDD
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

vsupply  supply 0 dc 0
xlimiter supply 0 limiter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The sweep climbs from zero in 10 mV steps, so each point starts from the
* last one and res_xhigh_po never offers its false high operating point.
dc vsupply 0 2.2 0.01
let current_ua = -1e6 * i(vsupply)
let supply = v(supply)
if length(current_ua) = 221
  let check_1v3 = abs(supply[130] - 1.3)
  let check_2v2 = abs(supply[220] - 2.2)
  if check_1v3 > 1m or check_2v2 > 1m
    echo "error: the sweep points are not on the 10 mV grid"
  else
    let ishunt_1v3 = current_ua[130]
    let ishunt_1v5 = current_ua[150]
    let ishunt_1v75 = current_ua[175]
    let ishunt_1v8 = current_ua[180]
    let ishunt_2v2 = current_ua[220]
    echo "ishunt_1v3_ua = $&ishunt_1v3"
    echo "ishunt_1v5_ua = $&ishunt_1v5"
    echo "ishunt_1v75_ua = $&ishunt_1v75"
    echo "ishunt_1v8_ua = $&ishunt_1v8"
    echo "ishunt_2v2_ua = $&ishunt_2v2"
    wrdata limiter_sweep.dat current_ua
  end
else
  echo "error: the supply sweep stopped short"
end
.endc

.end
