iq: quiescent current of reference, limiter and reset
* ----------------------------------------------------------------------------
* iq.sp
* Quiescent current of bandgap, reset and limiter at 1.5 V
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* The supply ramps up in 10 us and the current is averaged well after the
* reference has settled, because a failed .op could leave latches undecided.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por
xlimiter vdd 0 limiter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(por_n) v(ready) i(vsupply)
tran 10n 300u
meas tran current avg i(vsupply) from=250u to=300u
meas tran current_before avg i(vsupply) from=200u to=250u
meas tran vdd_end avg v(vdd) from=250u to=300u
meas tran por_end avg v(por_n) from=250u to=300u
meas tran ready_end avg v(ready) from=250u to=300u
let iq = -1e6 * current
* A start-up node left to leakage shows as a current still creeping.
let creep = abs(current - current_before) / abs(current)
if por_end > 0.9 * vdd_end and ready_end > 0.9 * vdd_end
  if creep < 0.01
    echo "iq_ua = $&iq"
  else
    echo "error: the supply current still moves by more than 1% from 200 to 300 us"
  end
else
  echo "error: reset or ready not high at the end of the run"
end
.endc

.end
