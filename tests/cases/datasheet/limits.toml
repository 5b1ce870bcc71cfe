# test limits for kowgain.datasheet: two corners, a few rows of each kind
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "inl_g1"
figure = "inl.inl_pct"
max = 0.5
unit = "% FS"

[[spec]]
name = "gain5_cal"
figure = "cal.gain5"
min = 4.95
max = 5.05
samples = 2
corners = ["tt", "ff_hot"]
unit = "V/V"

[[spec]]
name = "noise_g5"
figure = "noise.vin_g5_uv"
max = 300
unit = "uV rms"

[[spec]]
name = "dr_g1"
figure = "model.dr_g1_db"
min = 66
unit = "dB"

[[spec]]
name = "dr_g1_stretch"
figure = "model.dr_g1_db"
min = 72
stretch = true
unit = "dB"

[[spec]]
name = "offset_dark"
figure = "offset.vos_mv"
statistic = "sigma"
max = 1.0
samples = 3
unit = "mV"

[[spec]]
name = "supply"
figure = "supply.idd_ma"
max = 0.75
corners = ["tt"]
reason = "typical only"
unit = "mA"

[[spec]]
name = "pm_ctia"
figure = "stab_ctia.pm_deg"
min = 60
unit = "deg"
