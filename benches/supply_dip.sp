supply_dip: bandgap and reset through a dip of the stored supply
* ----------------------------------------------------------------------------
* supply_dip.sp
* Reset and reference through a storage supply dip
* ----------------------------------------------------------------------------

.include benches/storage.spice

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* 0.075 V/us is 1.5 uA drawn from the 20 pF storage, and 0.5 V/us is the
* harvested rise
.param vdd_settled  = 1.65
.param fall_rate    = 0.075
.param rise_rate    = 0.5
.param ramp_end_us  = 2
.param dip_start_us = 20
.param hold_us      = 20
.param recover_us   = 40
.param floor_us     = {dip_start_us + (vdd_settled - floor_v) / fall_rate}
.param return_us    = {floor_us + hold_us}
.param top_us       = {return_us + (vdd_settled - floor_v) / rise_rate}
.param stop_us      = {top_us + recover_us}

vsupply supply 0 pwl(0 0
+                    {ramp_end_us * 1u}  {vdd_settled}
+                    {dip_start_us * 1u} {vdd_settled}
+                    {floor_us * 1u}     {floor_v}
+                    {return_us * 1u}    {floor_v}
+                    {top_us * 1u}       {vdd_settled})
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

.tran 10n {stop_us * 1u} uic

.control
set num_threads=1
save v(vdd) v(vref) v(por_n) v(ready)
run
wrdata supply_dip.dat v(vdd) v(vref) v(por_n) v(ready)
.endc

.end
