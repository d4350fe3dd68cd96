loop: bandgap loop gain at the OTA output, loaded by the reset
* ----------------------------------------------------------------------------
* loop.sp
* Bandgap loop gain, phase margin and crossing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply supply 0 {vdd}
rsupply supply vdd 10

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xbandgap vdd vref ibias ready 0 bandgap
xpor     vdd vref ibias ready por_n 0 por

* synchroniser input of the logic
xload_n  sync por_n 0   0   sky130_fd_pr__nfet_01v8  w=0.65  l=0.15  ad=0.189  as=0.189  pd=1.88  ps=1.88
xload_p  sync por_n vdd vdd sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Probe
* ----------------------------------------------------------------------------

* The OTA output drives nothing but the source gates, and both sides of that
* node are high impedance, so a series break (Middlebrook, Tian, L and C)
* would change its loading. Instead three AC currents are injected in turn,
* at the OTA output and at both OTA inputs, with the DC point untouched. The
* OTA current depends on those three nodes alone, so KCL at its output gives
* its own admittance Y, and the return ratio is T = 1 / (Y * Zout) - 1, where
* Zout is the closed-loop impedance there.
iprobe_out 0 xbandgap.gate     dc 0 ac 1
iprobe_a   0 xbandgap.branch_a dc 0 ac 0
iprobe_b   0 xbandgap.branch_b dc 0 ac 0

* boost hold
* The OTA tail is boosted until the timer is half-way, so the loop runs in
* that state while the reference settles. The second pass holds the boost
* switch on through 1 ohm, the first leaves it to the timer through 1 Tohm.
vboost_hold boost_hold 0 {vdd}
rboost_hold boost_hold xbandgap.boost_on 1e12

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Without these hints the operating point can land where the res_xhigh_po
* divider in the reset sits at thousands of volts, or, at 1.8 V with mismatch,
* fail to converge.
.nodeset v(vref)=0.6 v(ibias)=0.5 v(xbandgap.gate)={vdd-0.55} v(xpor.tap)={0.595*vdd}
.nodeset v(xbandgap.branch_a)=0.6 v(xbandgap.branch_b)=0.6 v(xbandgap.emitter_b)=0.55
.nodeset v(xbandgap.tail)=0.1 v(xbandgap.mirror)={vdd-0.56} v(xbandgap.bias_n)=0.54
* The divider nodes of the reset, as released (tap at 25/42 of VDD).
.nodeset v(xpor.upper1)={vdd} v(xpor.upper2)={vdd*37/42} v(xpor.upper3)={vdd*32/42}
.nodeset v(xpor.upper4)={vdd*27/42} v(xpor.lower1)={vdd*20/42} v(xpor.lower2)={vdd*15/42}
.nodeset v(xpor.lower3)={vdd*10/42} v(xpor.lower4)={vdd*5/42}
* The start-up as released. Its kick also solves half-way, with READY low,
* which the checks below refuse. Ties on kick, as in the reference bench,
* sent the boosted point at ss_cold to zero current.
.nodeset v(xbandgap.kick)=0 v(xbandgap.kick_b)={vdd} v(xbandgap.weak)=0 v(xbandgap.slope)=0 v(xbandgap.hold_gate)=0
.nodeset v(xbandgap.settle)=0 v(xbandgap.settle_b)={vdd} v(xbandgap.pre_end)=0 v(xbandgap.arrived)=0
.nodeset v(xbandgap.arrive)=0 v(xbandgap.arrive_b)={vdd} v(xbandgap.clamp)={vdd}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Quiescent state
* ----------------------------------------------------------------------------

op
let supply_ua = -1e6 * i(vsupply)
if supply_ua < 0.2 or supply_ua > 10
  echo "error: supply current outside 0.2 to 10 uA, false operating point"
  quit
end
let tie_mv = 1000 * (abs(v(xbandgap.kick)) + abs(v(vdd) - v(xbandgap.kick_b)))
if tie_mv > 5 or v(ready) < 0.9 * v(vdd)
  echo "error: the start-up is not released in the operating point"
  quit
end
if v(xbandgap.boost_on) > 0.1 * v(vdd)
  echo "error: the boost is on in the quiescent operating point"
  quit
end

* injection at the OTA output, then at the Q1 and Q2 inputs
ac dec 40 10 100meg
set plot_out = $curplot
alter iprobe_out acmag=0
alter iprobe_a acmag=1
ac dec 40 10 100meg
set plot_a = $curplot
alter iprobe_a acmag=0
alter iprobe_b acmag=1
ac dec 40 10 100meg
set plot_b = $curplot
alter iprobe_b acmag=0
alter iprobe_out acmag=1

* gb * b - ga * a - y * out = -i for each injection, solved for y
let out_1 = {$plot_out}.v(xbandgap.gate)
let a_1 = {$plot_out}.v(xbandgap.branch_a)
let b_1 = {$plot_out}.v(xbandgap.branch_b)
let out_2 = {$plot_a}.v(xbandgap.gate)
let a_2 = {$plot_a}.v(xbandgap.branch_a)
let b_2 = {$plot_a}.v(xbandgap.branch_b)
let out_3 = v(xbandgap.gate)
let a_3 = v(xbandgap.branch_a)
let b_3 = v(xbandgap.branch_b)
let det = b_1 * (a_3 * out_2 - a_2 * out_3) - a_1 * (b_3 * out_2 - b_2 * out_3) + out_1 * (b_3 * a_2 - b_2 * a_3)
let admittance = (b_3 * a_2 - b_2 * a_3) / det
let ratio = 1 / (admittance * out_1) - 1
let gain_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
let hertz = real(frequency)

* first crossing of 0 dB, interpolated in log frequency
let points = length(gain_db)
let crossing = -1
let margin = -1
if gain_db[0] > 0
  let k = 1
  while k < points
    if gain_db[k] <= 0 and crossing < 0
      let share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
      let crossing = hertz[k - 1] * exp(share * ln(hertz[k] / hertz[k - 1]))
      let margin = 180 + phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
    end
    let k = k + 1
  end
end
if crossing < 0
  echo "error: quiescent loop gain does not cross 0 dB between 10 Hz and 100 MHz"
  quit
end
let quiet_margin = margin
let quiet_khz = crossing / 1000
set quiet_plot = $curplot

* ----------------------------------------------------------------------------
* Boosted state
* ----------------------------------------------------------------------------

alter rboost_hold resistance=1
op
let supply_ua = -1e6 * i(vsupply)
if supply_ua < 0.2 or supply_ua > 10
  echo "error: supply current outside 0.2 to 10 uA, false operating point"
  quit
end
let tie_mv = 1000 * (abs(v(xbandgap.kick)) + abs(v(vdd) - v(xbandgap.kick_b)))
if tie_mv > 5 or v(ready) < 0.9 * v(vdd)
  echo "error: the start-up is not released in the operating point"
  quit
end
if v(xbandgap.boost_on) < 0.9 * v(vdd)
  echo "error: the boost is off in the boosted operating point"
  quit
end

ac dec 40 10 100meg
set plot_out = $curplot
alter iprobe_out acmag=0
alter iprobe_a acmag=1
ac dec 40 10 100meg
set plot_a = $curplot
alter iprobe_a acmag=0
alter iprobe_b acmag=1
ac dec 40 10 100meg

let out_1 = {$plot_out}.v(xbandgap.gate)
let a_1 = {$plot_out}.v(xbandgap.branch_a)
let b_1 = {$plot_out}.v(xbandgap.branch_b)
let out_2 = {$plot_a}.v(xbandgap.gate)
let a_2 = {$plot_a}.v(xbandgap.branch_a)
let b_2 = {$plot_a}.v(xbandgap.branch_b)
let out_3 = v(xbandgap.gate)
let a_3 = v(xbandgap.branch_a)
let b_3 = v(xbandgap.branch_b)
let det = b_1 * (a_3 * out_2 - a_2 * out_3) - a_1 * (b_3 * out_2 - b_2 * out_3) + out_1 * (b_3 * a_2 - b_2 * a_3)
let admittance = (b_3 * a_2 - b_2 * a_3) / det
let ratio = 1 / (admittance * out_1) - 1
let gain_db = db(ratio)
let phase_deg = 180 / pi * cph(ratio)
let hertz = real(frequency)

let points = length(gain_db)
let crossing = -1
let margin = -1
if gain_db[0] > 0
  let k = 1
  while k < points
    if gain_db[k] <= 0 and crossing < 0
      let share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
      let crossing = hertz[k - 1] * exp(share * ln(hertz[k] / hertz[k - 1]))
      let margin = 180 + phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
    end
    let k = k + 1
  end
end
if crossing < 0
  echo "error: boosted loop gain does not cross 0 dB between 10 Hz and 100 MHz"
  quit
end
let boost_margin = margin
let boost_khz = crossing / 1000
let quiet_margin = {$quiet_plot}.quiet_margin
let quiet_khz = {$quiet_plot}.quiet_khz

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let worst = quiet_margin
if boost_margin < quiet_margin
  let worst = boost_margin
end
echo "phase_margin_quiescent_deg = $&quiet_margin"
echo "unity_gain_quiescent_khz = $&quiet_khz"
echo "phase_margin_boosted_deg = $&boost_margin"
echo "unity_gain_boosted_khz = $&boost_khz"
echo "phase_margin_deg = $&worst"
echo "unity_gain_khz = $&quiet_khz"
.endc

.end
