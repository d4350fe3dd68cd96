limiter_loop: limiter loop gain, shunt current and ramp current
* ----------------------------------------------------------------------------
* limiter_loop.sp
* Limiter phase margin, shunt current and ramp current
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

* The feed can push VDD to kilovolts, where res_xhigh_po offers false
* operating points, so the solver starts near the knee and steps gmin.
.option noopiter
.nodeset v(vdd)=1.6 v(xloop.sense)=0.65 v(xloop.gate)=0.4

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
* Supply ramp
* ----------------------------------------------------------------------------

* 0 to 1.5 V in 1 us from a stiff source, faster than the -10 dBm start
vramp    ramp 0 pwl(0 0 1u 1.5)
xramp    ramp 0 limiter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1

* shunt current at fixed VDD
dc vfixed 1.3 1.75 0.05
let current = -1e6 * i(vfixed)
let ishunt_1v3 = current[0]
let ishunt_1v5 = current[4]
let ishunt_1v75 = current[9]
if length(current) = 10
  echo "ishunt_1v3_ua = $&ishunt_1v3"
  echo "ishunt_1v5_ua = $&ishunt_1v5"
  echo "ishunt_1v75_ua = $&ishunt_1v75"
else
  echo "error: the supply sweep stopped short"
end

* Loop gain at feed currents from the edge of the knee to the 0 dBm surplus.
* Shell variables carry the worst margin across the plots that each run opens.
set worst = 1000
set missing = 0
foreach feed 1e-6 5e-6 25e-6 100e-6 250e-6
  alter ifeed dc = $feed
  op
  let supply = v(vdd)
  set supply_v = $&supply
  if supply < 1 or supply > 2
    echo "error: feed $feed A settles VDD at $supply_v V, outside 1 to 2 V"
    set missing = 1
  end
  alter vsense dc = $supply_v
  ac dec 40 10 1g
  let loop_gain = -(v(xsense.gate) / v(sense)) * (v(vdd) / v(xloop.gate))
  let magnitude = mag(loop_gain)
  let phase = cph(loop_gain) * 180 / pi
  let points = length(magnitude)
  let crossed = 0
  let margin = 1000
  let k = 1
  while k < points
    if magnitude[k] < 1 and magnitude[k - 1] >= 1
      let crossed = crossed + 1
      let margin = 180 + phase[k]
      let crossing_khz = frequency[k] / 1000
    end
    let k = k + 1
  end
  let largest = vecmax(magnitude)
  let start_phase = abs(phase[0])
  if largest < 1
    echo "feed $feed A: vdd $supply_v V, loop gain below 1 at every frequency"
  else
    if crossed = 1 and magnitude[0] > 1 and start_phase < 30
      echo "feed $feed A: vdd $supply_v V, crossing $&crossing_khz kHz, margin $&margin deg"
      if margin < $worst
        set worst = $&margin
      end
    else
      echo "feed $feed A: vdd $supply_v V, $&crossed crossings, phase $&start_phase deg at 10 Hz"
      set missing = 1
    end
  end
end

if $missing = 0
  echo "phase_margin_deg = $worst"
else
  echo "error: no single unity-gain crossing at one or more feed currents"
end

* Largest shunt drain current while the ramp is below 1.3 V. The whole
* current of the copy, capacitor charge included, is printed beside it.
* Samples at or above 1.3 V are pushed far negative, so they never win.
save v(ramp) i(vramp) @m.xramp.xshunt.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 2u 0 2n
let below = v(ramp) lt 1.3
let outside = (1 - below) * 1e9
let shunt = 1e6 * @m.xramp.xshunt.msky130_fd_pr__nfet_01v8_lvt[id] * below - outside
let whole = -1e6 * i(vramp) * below - outside
let count = mean(below) * length(below)
let top = vecmax(v(ramp))
if count > 10 and top > 1.3
  let shunt_peak = vecmax(shunt)
  let whole_peak = vecmax(whole)
  echo "ishunt_ramp_ua = $&shunt_peak"
  echo "ilimiter_ramp_ua = $&whole_peak"
else
  echo "error: the ramp did not pass 1.3 V"
end
.endc

.end
