kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40

[[spec]]
name   = "quotient_error"
figure = "transfer.error_pct_fs"
max    = 8
unit   = "% FS"
at     = { temp = [27] }
about  = "Quotient error after trim"

[[spec]]
name   = "bandwidth"
figure = "bandwidth.f3db_mhz"
min    = 2
unit   = "MHz"
at     = { temp = [27] }
about  = "Bandwidth from V_C to the output"

[[spec]]
name      = "offset_sigma"
figure    = "offset.vo_mv"
max       = 4
unit      = "mV"
samples   = 3
statistic = "sigma"
corners   = ["tt", "slow_cold"]
about     = "Output offset sigma"

[[spec]]
name   = "startup"
figure = "startup.settle_us"
max    = 5
unit   = "us"
at     = { vb = [0.3, 0.8] }
about  = "Settling to 1% of full scale"

[[spec]]
name    = "supply_current"
figure  = "supply.idd_ma"
max     = 0.65
unit    = "mA"
corners = ["tt"]
about   = "Supply current | both supplies"

[[spec]]
name    = "quotient_error_model"
figure  = "model.error_pct_fs"
max     = 3
unit    = "% FS"
stretch = true
about   = "Quotient error from the model"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "Self-checking register bench, failed checks"
