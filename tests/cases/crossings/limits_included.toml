[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name   = "gain_error"
figure = "gain.gain_err_pct"
max    = 1.0
unit   = "%"

[[spec]]
name   = "gain_error_tight"
figure = "gain.gain_err_pct"
max    = 0.5
unit   = "%"
