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
* divider in the reset sits at thousands of volts.
.nodeset v(vref)=0.6 v(ibias)=0.5

.control
set num_threads=1
save v(vref) v(ready) v(vdd) i(vsupply)

* The temperature is swept in .dc because res_xhigh_po has the same resistance
* there as in separate .op runs (its temperature coefficient is lost in both).
dc temp 0 70 5

* A false operating point shows as a supply current far from the budget.
if length(v(vref)) < 15
  echo "error: the temperature sweep stopped early"
  quit
end
let supply_ua = -1e6 * i(vsupply)
if vecmin(supply_ua) < 0.2 or vecmax(supply_ua) > 10
  echo "error: supply current outside 0.2 to 10 uA, false operating point"
  quit
end
if vecmin(v(ready)) < 0.9 * vecmin(v(vdd))
  echo "error: READY low during the sweep"
  quit
end

let top = vecmax(v(vref))
let bottom = vecmin(v(vref))
echo "vref_max = $&top"
echo "vref_min = $&bottom"
.endc

.end
