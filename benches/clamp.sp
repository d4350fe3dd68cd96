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
save v(vdd) v(rf)
tran 50p 4u 0 50p
meas tran vdd_peak max v(vdd)
meas tran vdd_end avg v(vdd) from=3.5u to=4u
meas tran rf_high max v(rf) from=2u to=4u
meas tran rf_low min v(rf) from=2u to=4u
let rf_peak = max(rf_high, -rf_low)
echo "vdd_max_v = $&vdd_peak"
echo "vdd_end_v = $&vdd_end"
echo "rf_peak_v = $&rf_peak"
.endc

.end
