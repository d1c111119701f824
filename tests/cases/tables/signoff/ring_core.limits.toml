# Excerpt of the locked ring core row, for the table generator's tests.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "pulsed_vs_continuous"
about = "128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference, extracted ring core"
figure = "gating.count_difference"
max = 3
unit = "counts"
cell = "ring_core"
