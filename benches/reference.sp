reference: bandgap supply rejection and noise, loaded by the reset
* ----------------------------------------------------------------------------
* reference.sp
* Bandgap supply rejection and output noise
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vsupply supply 0 dc {vdd} ac 1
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
* The start-up as released. Its kick also solves half-way, with READY low
* and the supply rejection near 17 dB (ss at 1.8 V and 0 C), even from
* hints, so kick and kick_b are tied through 10 kohm to the levels their
* inverter drives once the core runs. At the true point the ties sit within
* millivolts of those levels, which is checked.
.nodeset v(xbandgap.kick)=0 v(xbandgap.kick_b)={vdd} v(xbandgap.weak)=0 v(xbandgap.slope)=0 v(xbandgap.hold_gate)=0
.nodeset v(xbandgap.settle)=0 v(xbandgap.settle_b)={vdd} v(xbandgap.pre_end)=0 v(xbandgap.arrived)=0
.nodeset v(xbandgap.arrive)=0 v(xbandgap.arrive_b)={vdd} v(xbandgap.clamp)={vdd}
rkick   xbandgap.kick   0   10k
rkick_b xbandgap.kick_b vdd 10k

.control
set num_threads=1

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

* supply rejection
ac dec 20 1 10meg
let rejection_db = -db(v(vref))
let hertz = real(frequency)
let points = length(hertz)
if hertz[points - 1] < 9.9e6
  echo "error: the ac sweep stopped early"
  quit
end
let low_db = rejection_db[0]
if abs(hertz[120] / 1meg - 1) > 1e-6
  echo "error: 1 MHz is not on the ac grid"
  quit
end
let high_db = rejection_db[120]
echo "psrr_dc_db = $&low_db"
echo "psrr_1mhz_db = $&high_db"

* output noise
noise v(vref) vsupply dec 20 10 10meg
setplot noise2
let total_uv = 1e6 * onoise_total
echo "noise_uvrms = $&total_uv"
.endc

.end
