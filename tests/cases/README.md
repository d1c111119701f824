# Test inputs

The model bench's files under `plots/elast/spec/model/` (frequency.csv, table.csv and read_error.csv at each corner) are made-up development inputs for `doc/plots.py`. They come from no simulation, and no plot made from them is committed.

`plots/elast/spec/droop/tt/run.log` holds the lines of the droop bench's run.log at tt that the droop plot reads, from the clean-clone sign-off of 40d2d05. The files under `tables/` are excerpts in the format of a sign-off run's table.md, values.csv and cells.spice, with a cut-down configuration and pending list, for `doc/tables.py`.

`start_phase_run.log` also holds a made-up ring bench log of the preset code and the Schmitt outputs: the ten states with the phase-pin shares of a first ring bench run at tt and 1.50 V at level 150 and the same shares in reverse order at level 195, start offsets of 0.27 and 0.22. `read_phase_run.log` is a static read whose count and phase code put the ring in the middle of state 6 with the host's own weights. `gating_phase_run.log` is a made-up gating log of 128 held codes with two out-of-order codes (holds 5 and 40) and one that no state explains (hold 77), and resume fractions that put the host's fine count 0.03 above and 0.02 below the bench's.

Under `model/`, `ring_5ns.log` is a made-up model ring log of a 5 ns period with its phase crossings, `ring_no_phase.log` the same log without them, and `window_254.log`, `window_256.log` and `window_258.log` made-up window logs with those counts, for the tests of `model/bench.py between`.

`loop_ring_load.cir` steps vcal through the four taps, 20 mV high for the first 200 ns of each span, with a ring current of a + b*v + c*v^2, so the running ring's conductance at each tap is known exactly. `loop_gain.cir` is a two-pole loop behind the loop bench's Middlebrook probe, whose second pole moves with the tap, path B and the ring load, so the phase margin of every case follows from its equation.

`calibration_records_behind.log` is `calibration_records_run.log` with two of ngspice's "XSPICE time is behind vtime" messages (at 6.08 and 7.38 us) in the middle, as a co-simulation that fell behind prints them.
