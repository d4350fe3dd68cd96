# ----------------------------------------------------------------------------
# config.toml
# Two rows for the results table tests
# ----------------------------------------------------------------------------

[[spec]]
name   = "release_time"
figure = "startup.release_us"
max    = 4
unit   = "us"

[[spec]]
name   = "ramp_release_vdd"
figure = "ref_startup.release_v"
min    = 0.99
unit   = "V"

[[spec]]
name    = "efficiency_stretch"
figure  = "harvest.efficiency_pct"
min     = 30
stretch = true

[[spec]]
name   = "model_agreement"
figure = "model.agreement_mv"
max    = 5
unit   = "mV"
