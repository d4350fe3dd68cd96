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
save v(vdd) v(vref) v(por_n)
tran 100n 1500u
wrdata por.dat v(vdd) v(vref) v(por_n)
.endc

.end
