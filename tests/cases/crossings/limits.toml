include = "tests/cases/crossings/limits_included.toml"

[[spec]]
name   = "pm"
figure = "stability.pm_deg"
min    = 55

[[spec]]
name   = "noise_ratio"
figure = "noise.rppd_noise_ratio"
min    = 0.9
max    = 1.1

[[spec]]
name    = "pm_stretch"
figure  = "stability.pm_deg"
min     = 80
stretch = true
