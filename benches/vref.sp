vref: reference voltage from 0 to 70 C, loaded by the reset
* ----------------------------------------------------------------------------
* vref.sp
* VREF over temperature at the corner supply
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

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------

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
* The replica window of the ready flag, about 0.98 and 1.11 of VREF.
.nodeset v(xbandgap.limit_low)=0.587 v(xbandgap.limit_high)=0.665
* The divider nodes of the reset, as released (tap at 25/42 of VDD).
.nodeset v(xpor.upper1)={vdd} v(xpor.upper2)={vdd*37/42} v(xpor.upper3)={vdd*32/42}
.nodeset v(xpor.upper4)={vdd*27/42} v(xpor.lower1)={vdd*20/42} v(xpor.lower2)={vdd*15/42}
.nodeset v(xpor.lower3)={vdd*10/42} v(xpor.lower4)={vdd*5/42}

.control
set num_threads=1
save v(vref) v(ready) v(vdd) i(vsupply)

* Each temperature is a separate .op, so the node hints apply at every step.
* A .dc temp sweep starts each step from the last one and slides into the
* false divider point between 5 and 20 C at 1.8 V. The res_xhigh_po
* temperature coefficient is lost either way.
let vref_at = vector(15)
let supply_ua = vector(15)
let ready_low = 0
let step = 0
while step < 15
  let celsius = 5 * step
  option temp = $&celsius
  op
  let supply = -1e6 * i(vsupply)

  * retry a false point
  * The res_xhigh_po voltage coefficient turns the resistance negative beyond a
  * few hundred volts, so Newton from the hints can settle at kilovolts. Such a
  * point is solved again by gmin stepping alone, and it is still an error if
  * the retry lands outside the current window.
  if supply lt 0.2 or supply gt 10
    destroy all
    option noopiter
    op
    let supply = -1e6 * i(vsupply)
  end
  let vref_at[step] = v(vref)
  let supply_ua[step] = supply
  if v(ready) < 0.9 * v(vdd)
    let ready_low = 1
  end
  destroy all
  let step = step + 1
end

* A false operating point shows as a supply current far from the budget.
if vecmin(supply_ua) < 0.2 or vecmax(supply_ua) > 10
  echo "error: supply current outside 0.2 to 10 uA, false operating point"
  quit
end
if ready_low > 0
  echo "error: READY low during the sweep"
  quit
end

let top = vecmax(vref_at)
let bottom = vecmin(vref_at)
echo "vref_max = $&top"
echo "vref_min = $&bottom"
.endc

.end
