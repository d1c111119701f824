include = "signoff/elast.limits.toml"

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

[[cell]]
name = "ota"
schematic = "spice/ota.spice"

[[cell]]
name = "tap_string"
schematic = "spice/tap_string.spice"

[[bench]]
name = "gating"
deck = "benches/gating.sp"
cell = ["ring_core", "count_buffer"]
minutes = 15

[[bench]]
name = "loop"
deck = "benches/loop.sp"
cell = ["ota", "tap_string"]
minutes = 15

[[bench]]
name = "droop"
deck = "benches/droop.sp"
cell = ["ring_core", "count_buffer", "ota", "tap_string"]
minutes = 15

[[bench]]
name = "logic"
command = "make -s logic-bench"
no_corners = "the logic bench runs RTL"
minutes = 15

[[spec]]
name = "gating_pulse_error_1v95"
about = "Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window"
figure = "gating.pulse_error_ps"
min = -12
max = 12
unit = "ps"
