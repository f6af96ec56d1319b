include = "signoff/case.limits.toml"

[library]
cells     = ["case_amp", "case_demod"]
schematic = "spice/{cell}.sp"

[[cell]]
name   = "case_demod"
layout = "build/gds/case_demod.gds"

[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[bench]]
name = "bw"
deck = "benches/chain.sp"

[[bench]]
name = "offset"
deck = "benches/chain.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
