include = "signoff/ring_core.limits.toml"

[[cell]]
name = "ring_core"
layout = "build/layout/ring_core.gds"
schematic = "spice/ring_core.spice"
parasitics = "c"

[[cell]]
name = "count_buffer"
layout = "build/layout/count_buffer.gds"
schematic = "spice/count_buffer.spice"
parasitics = "c"

[[bench]]
name = "gating"
deck = "benches/gating.sp"
cell = ["ring_core", "count_buffer"]
minutes = 15
