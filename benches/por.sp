por: reset release and hysteresis on a slow supply sweep
* ----------------------------------------------------------------------------
* por.sp
* Reset thresholds on a slow up, down, up sweep
* ----------------------------------------------------------------------------

.include benches/storage.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* 3.6 mV/us, so the 50 nA comparator lags by well under 1 mV of VDD
vsupply supply 0 pwl(0 0 500u 1.8 1000u 0 1500u 1.8)
rsupply supply vdd 1k
xstorage vdd 0 storage

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

* synchroniser input of the logic, as a kit-sized inverter
xload_n  sync por_n 0   0   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xload_p  sync por_n vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(por_n)
tran 100n 1500u

* A release is POR_N rising through VDD/2 while VDD is above 0.6 V, or POR_N
* already above VDD/2 when VDD first passes 0.6 V.
let supply = v(vdd)
let margin = v(por_n) - 0.5 * v(vdd)
let points = length(supply)
let releases = 0
let release_v = -1
let assert_v = -1
let armed = 0
let k = 1
while k < points
  if supply[k] > 0.6
    if armed = 0
      let armed = 1
      if margin[k] > 0
        let releases = releases + 1
        let release_v = supply[k]
      end
    else
      if margin[k] > 0 and margin[k - 1] <= 0
        let releases = releases + 1
        if release_v < 0
          let share = margin[k - 1] / (margin[k - 1] - margin[k])
          let release_v = supply[k - 1] + share * (supply[k] - supply[k - 1])
        end
      end
      if margin[k] <= 0 and margin[k - 1] > 0 and release_v > 0 and assert_v < 0
        let share = margin[k - 1] / (margin[k - 1] - margin[k])
        let assert_v = supply[k - 1] + share * (supply[k] - supply[k - 1])
      end
    end
  end
  let k = k + 1
end

echo "releases = $&releases"
if release_v > 0
  echo "release_v = $&release_v"
else
  echo "error: no release found"
end
if assert_v > 0
  let hysteresis_mv = 1000 * (release_v - assert_v)
  echo "assert_v = $&assert_v"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "error: no assertion found on the falling supply"
end
.endc

.end
