# test configuration for kowgain.datasheet (its rows and benches only)
include = "limits.toml"

[[bench]]
name = "inl"
deck = "benches/inl.sp"

[[bench]]
name = "cal"
deck = "benches/cal.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "supply_blocks"
deck = "benches/supply_blocks.sp"

[[bench]]
name = "stab_ctia"
deck = "benches/stab_ctia.sp"

[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[spec]]
name = "memory"
figure = "chain.memory_mv"
max = 0.6
unit = "mV"
