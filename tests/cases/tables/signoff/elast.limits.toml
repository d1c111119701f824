# Excerpt of the locked rows, for the table generator's tests.
kind = "models"
kit = "sky130"

[models]
no_liberty = "test excerpt"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "static_read_error"
about = "Static read error after same-corner calibration, 64-cycle window, taps at mean + 3 sigma (model)"
figure = "model.static_error_mv"
max = 25
unit = "mV"

[[spec]]
name = "static_read_error_stretch"
about = "Static read error, stretch goal (model)"
figure = "model.static_error_mv"
max = 15
unit = "mV"
stretch = true

[[spec]]
name = "pulsed_vs_continuous"
about = "128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn)"
figure = "gating.count_difference"
max = 3
unit = "counts"

[[spec]]
name = "phase_margin_idle"
about = "Regulator phase margin, ring halted"
figure = "loop.pm_idle_deg"
min = 50
unit = "deg"

[[spec]]
name = "static_read_64"
about = "Main function at typical alone: reset, 64-cycle calibration, then a static 1.70 V read, whole circuit on transistors with the logic in d_cosim"
figure = "droop.static_error_mv"
min = -25
max = 25
unit = "mV"
corners = ["tt"]

[[spec]]
name = "logic_bench"
about = "Self-checking logic bench around the behavioural ring model: failed checks"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
