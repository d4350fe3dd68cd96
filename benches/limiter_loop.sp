limiter_loop: limiter loop gain and shunt current
* ----------------------------------------------------------------------------
* limiter_loop.sp
* Limiter phase margin and shunt current at fixed VDD
* ----------------------------------------------------------------------------

.include benches/storage.spice

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

* multiplier stand-in, a current with 10 Mohm of output resistance
ifeed    0 vdd dc 1u
rfeed    vdd 0 10meg
xstorage vdd 0 storage
xloop    vdd 0 limiter

* The loop is broken at the shunt gate in AC only: the 1 F capacitor is open
* at DC, so the operating point stays closed-loop, and above 1 Hz it forces
* the gate to the injected signal.
vinject  inject 0 dc 0 ac 1
cinject  inject xloop.gate 1

* ----------------------------------------------------------------------------
* Sense copy
* ----------------------------------------------------------------------------

* A second limiter on an ideal supply at the loop's VDD gives the sense gain
* into the real shunt gate.
vsense   sense 0 dc 1.5 ac 1
xsense   sense 0 limiter

* ----------------------------------------------------------------------------
* Fixed supply
* ----------------------------------------------------------------------------

vfixed   fixed 0 dc 1.5
xfixed   fixed 0 limiter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1

* shunt current at fixed VDD
alter vfixed dc = 1.3
op
let ishunt_1v3_ua = -1e6 * i(vfixed)
alter vfixed dc = 1.5
op
let ishunt_1v5_ua = -1e6 * i(vfixed)
alter vfixed dc = 1.75
op
let ishunt_1v75_ua = -1e6 * i(vfixed)
echo "ishunt_1v3_ua = $&ishunt_1v3_ua"
echo "ishunt_1v5_ua = $&ishunt_1v5_ua"
echo "ishunt_1v75_ua = $&ishunt_1v75_ua"

* loop gain at feed currents from the edge of the knee to the 0 dBm surplus
compose feeds values 1u 5u 25u 250u
let worst = 1000
let missing = 0
let index = 0
while index < length(feeds)
  let feed = feeds[index]
  alter ifeed dc = $&feed
  op
  let supply = v(vdd)
  alter vsense dc = $&supply
  ac dec 40 10 1g
  let loop_gain = -(v(xsense.gate) / v(sense)) * (v(vdd) / v(xloop.gate))
  let magnitude = mag(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  let points = length(magnitude)
  let crossed = 0
  let k = 1
  while k < points
    if magnitude[k] < 1 and magnitude[k - 1] >= 1
      let crossed = crossed + 1
      let margin = 180 + phase[k] - 360 * floor((180 + phase[k]) / 360)
      if margin > 180
        let margin = margin - 360
      end
      if margin < worst
        let worst = margin
      end
    end
    let k = k + 1
  end
  let feed_ua = 1e6 * feed
  let vdd_v = supply
  echo "feed $&feed_ua uA: vdd $&vdd_v V, crossings $&crossed"
  if crossed = 0
    let missing = missing + 1
  end
  setplot const
  let index = index + 1
end

if missing = 0
  echo "phase_margin_deg = $&worst"
else
  echo "error: no unity-gain crossing at one or more feed currents"
end
.endc

.end
