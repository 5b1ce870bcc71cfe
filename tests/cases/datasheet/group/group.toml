# test configuration for kowgain.datasheet's group rows: the two corners of limits.toml, one bench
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

[[bench]]
name = "cal_group"
deck = "benches/cal_group.sp"

[[spec]]
name = "gain5_cal_group"
figure = "cal_group.gain5"
min = 4.95
max = 5.05
unit = "V/V"

[[spec]]
name = "cal_group_tap"
figure = "cal_group.tap2_crst_err_pct"
max = 0.031
unit = "%"
