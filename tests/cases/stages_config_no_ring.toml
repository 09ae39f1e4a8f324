include = "signoff/chrys.limits.toml"

[library]
cells = ["chrys_bias", "chrys_ring", "chrys_seq"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "chrys_bias"
layout = "build/layout/chrys_bias.gds"

[[cell]]

[[cell]]
name = "chrys_seq"
netlist = "build/seq/chrys_seq.spice"

# benches
[[bench]]
name = "top"
deck = "benches/top.sp"
