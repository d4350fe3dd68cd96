clamp: whole circuit from zero at 0 dBm with no load
* ----------------------------------------------------------------------------
* clamp.sp
* Highest VDD and device voltages at 0 dBm
* ----------------------------------------------------------------------------

.include cells/nerith.spice
.include benches/rf_source.spice
.include benches/storage.spice

* ----------------------------------------------------------------------------
* Stimulus and circuit
* ----------------------------------------------------------------------------

xsource rf 0 rf_source p_dbm=0
xnerith rf vdd vref por_n 0 nerith
xstorage vdd 0 storage

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(rf) v(xnerith.xmultiplier.pump_1) v(xnerith.xmultiplier.ngate_1) v(xnerith.xmultiplier.pgate_1) v(xnerith.xmultiplier.pump_2) v(xnerith.xmultiplier.ngate_2) v(xnerith.xmultiplier.pgate_2) v(xnerith.xmultiplier.pump_3) v(xnerith.xmultiplier.ngate_3) v(xnerith.xmultiplier.pgate_3) v(xnerith.xmultiplier.out_1) v(xnerith.xmultiplier.out_2)
tran 50p 4u 0 50p
meas tran vdd_peak max v(vdd)
meas tran vdd_end avg v(vdd) from=3.5u to=4u
meas tran rf_high max v(rf) from=2u to=4u
meas tran rf_low min v(rf) from=2u to=4u
let rf_peak = ((rf_high) + (-rf_low) + abs((rf_high) - (-rf_low))) / 2
echo "vdd_max_v = $&vdd_peak"
echo "vdd_end_v = $&vdd_end"
echo "rf_peak_v = $&rf_peak"

* multiplier device voltages
let vds_clamp_1 = vecmax(abs(v(xnerith.xmultiplier.pump_1) - 0))
let vds_peak_1 = vecmax(abs(v(xnerith.xmultiplier.out_1) - v(xnerith.xmultiplier.pump_1)))
let vgs_clamp_1 = max(vecmax(abs(v(xnerith.xmultiplier.ngate_1) - 0)), vecmax(abs(v(xnerith.xmultiplier.ngate_1) - v(xnerith.xmultiplier.pump_1))))
let vgs_peak_1 = max(vecmax(abs(v(xnerith.xmultiplier.pgate_1) - v(xnerith.xmultiplier.out_1))), vecmax(abs(v(xnerith.xmultiplier.pgate_1) - v(xnerith.xmultiplier.pump_1))))
let vds_clamp_2 = vecmax(abs(v(xnerith.xmultiplier.pump_2) - v(xnerith.xmultiplier.out_1)))
let vds_peak_2 = vecmax(abs(v(xnerith.xmultiplier.out_2) - v(xnerith.xmultiplier.pump_2)))
let vgs_clamp_2 = max(vecmax(abs(v(xnerith.xmultiplier.ngate_2) - v(xnerith.xmultiplier.out_1))), vecmax(abs(v(xnerith.xmultiplier.ngate_2) - v(xnerith.xmultiplier.pump_2))))
let vgs_peak_2 = max(vecmax(abs(v(xnerith.xmultiplier.pgate_2) - v(xnerith.xmultiplier.out_2))), vecmax(abs(v(xnerith.xmultiplier.pgate_2) - v(xnerith.xmultiplier.pump_2))))
let vds_clamp_3 = vecmax(abs(v(xnerith.xmultiplier.pump_3) - v(xnerith.xmultiplier.out_2)))
let vds_peak_3 = vecmax(abs(v(vdd) - v(xnerith.xmultiplier.pump_3)))
let vgs_clamp_3 = max(vecmax(abs(v(xnerith.xmultiplier.ngate_3) - v(xnerith.xmultiplier.out_2))), vecmax(abs(v(xnerith.xmultiplier.ngate_3) - v(xnerith.xmultiplier.pump_3))))
let vgs_peak_3 = max(vecmax(abs(v(xnerith.xmultiplier.pgate_3) - v(vdd))), vecmax(abs(v(xnerith.xmultiplier.pgate_3) - v(xnerith.xmultiplier.pump_3))))
let vds_max = vds_clamp_1
let vds_max = (vds_max + vds_peak_1 + abs(vds_max - vds_peak_1)) / 2
let vds_max = (vds_max + vds_clamp_2 + abs(vds_max - vds_clamp_2)) / 2
let vds_max = (vds_max + vds_peak_2 + abs(vds_max - vds_peak_2)) / 2
let vds_max = (vds_max + vds_clamp_3 + abs(vds_max - vds_clamp_3)) / 2
let vds_max = (vds_max + vds_peak_3 + abs(vds_max - vds_peak_3)) / 2
let vgs_max = vgs_clamp_1
let vgs_max = (vgs_max + vgs_peak_1 + abs(vgs_max - vgs_peak_1)) / 2
let vgs_max = (vgs_max + vgs_clamp_2 + abs(vgs_max - vgs_clamp_2)) / 2
let vgs_max = (vgs_max + vgs_peak_2 + abs(vgs_max - vgs_peak_2)) / 2
let vgs_max = (vgs_max + vgs_clamp_3 + abs(vgs_max - vgs_clamp_3)) / 2
let vgs_max = (vgs_max + vgs_peak_3 + abs(vgs_max - vgs_peak_3)) / 2
echo "vds_max_v = $&vds_max"
echo "vgs_max_v = $&vgs_max"
.endc

.end

