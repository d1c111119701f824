# ELAST supply-droop monitor

ELAST reads the 1.8 V core rail of a SKY130 motor-control chip during PWM switching edges. A gated ring oscillator runs from the rail while an aperture pulse is high, and a ripple counter counts its cycles. Transmission gates inside the ring hold every stage input mid-transition while the aperture is low, so phase accumulates across many short pulses and a train of 4 ns apertures reads like one continuous window. This is the gated oscillator with intermediate voltage preservation of Ogasahara, Hashimoto and Onoye ("Dynamic Supply Noise Measurement Circuit Composed of Standard Cells Suitable for In-Site SoC Power Integrity Verification", sections II.A and II.B).

At power-up the sequencer switches the ring onto a regulated calibration rail (vcal), counts 64 clock cycles (or 16) at 1.50, 1.65, 1.80 and 1.95 V, and stores the four counts. A read is the count of a pulse train together with the held state of the ring. Every held node drives a count buffer, and the five phase pins tell which of the ten states of a period the halted ring sits in, so a read resolves a tenth of a cycle rather than a whole one. The host turns count and state into ring cycles (every read starts from the same preset state, and the first counted edge comes about a third of a period in), scales them to the calibration window and inverts the table by monotone cubic interpolation in ln(count) against voltage (`host/elast_host.py`).

```
 vmon ──┤path A├──┐                                     ┌──────────────────────┐
                  ├─ vring ── ring_core ── count_buffer ─► dlclkp ─► dfrbp ─►   │ elast_logic
 vcal ──┤path B├──┘  (NAND, 4 inverters,    (on tap, and   (kit cells,          │ (sequencer, counter
   ▲                  hold gates, enable      one on each    transistor level)   │  bits 11..1, table)
   │                  gate ◄── aperture pin,  held node) ──► phase[4:0]         └──────────────────────┘
   │                  mode levels)
 regulator: soft start ─► ota ─► PMOS pass ─► vcal ─► tap_string (res_high_po, tap switches) ─► ota
 vref 1.2 V, ibias 10 uA         level shifters vccd ─► vdda: path A, path B (slow-closing driver), regulator enable, taps
 vdda-present detector ─► and2b with rst_n ─► reset of elast_logic
```

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, GNU make, g++ and Python 3 with pytest. `.ci/run` installs the Debian and PyPI packages and stops if one of the others is missing.

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which the tests print at the end.

```
make help    # every target in one line each
make main    # reset, 64-cycle calibration, static 1.70 V read and the droop reads at tt (about 10 minutes)
make test    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make main` prints one line for each step of the build (the d_cosim model of the logic, then the two drawn cells, about 10 seconds together), with the compiler's and Magic's output in logs under `build/`, whose errors are printed where a step fails, then one line on the droop run, and then signoff's own output: the table (`table0` to `table3`), the read counts and the read errors in mV. `make test` is what CI runs. The longer sweeps run outside CI and write their records under `doc/`, failures included:

```
make crossings             # each block's shortest bench where the specification's ranges cross (about 40 min on 8 cores)
make loop-crossings        # the loop bench at 3.0 and 3.6 V with -40 and 125 C for tt, ss and ff (about 7 min on 8 cores)
make phase-sweep           # gating at ff, -40 C, 1.95 V with the pulsed run's start phase at eight values
make pulse-sweep           # gating at every 50 mV from 1.50 to 1.95 V at tt, ss_cold and ff_hot (about 25 min on 8 cores)
make calibration-records   # full 64-cycle calibrations and static reads on transistors at every corner (about 20 min)
```

After a sign-off run, `make tables RUN="clean-clone sign-off of 1234abc"` writes the results table below and the datasheet's electrical table from `build/signoff`, `make model-report RUN=...` writes the model report under `doc/` from the model bench's logs of the same run, and `make plots` draws the datasheet's plots. The plots need matplotlib (`python3 -m pip install --user matplotlib`), and the layout picture needs Magic and KLayout. CI runs none of these.

## Blocks

| Block | File | Contents |
|---|---|---|
| ring_core | spice/ring_core.spice, layout/ring_core.tcl | NAND and four inverters with a hold gate before every stage, enable gate, ring reset, rail paths A and B, path A driver on max(vdda, vmon), vring clamp while both paths are off, vring decoupling |
| count_buffer | spice/count_buffer.spice, layout/count_buffer.tcl | Schmitt input on vring, clock output and phase output at vccd swing |
| ring_readout | spice/ring_readout.spice | ring_core with a count buffer on each of its five held nodes |
| level_shifter | spice/level_shifter.spice | vccd to vdda, off by default while vccd is absent, once vdda is up |
| path_b_driver | spice/path_b_driver.spice | path B gate on vdda after its level shifter, quick to open and slow (12 to 41 ns) to close |
| ota | spice/ota.spice | two-stage Miller OTA, g5v0d10v5 PMOS pair |
| tap_string | spice/tap_string.spice | res_high_po_2p85 string and four tap switches |
| regulator | spice/regulator.spice | soft start, OTA, pass device with replica park, string, vcal decoupling |
| elast | spice/elast.spice | the analog IP: ring_readout, regulator, level shifters, the path B driver, the clock gate and counter bit 0 (kit cells), and the vdda-present detector that holds the logic in reset |
| elast_logic | rtl/ | sequencer, counter bits 11 to 1, table (see rtl/README.md) |
| host reader | host/elast_host.py | count to volts through the calibration table |
| read model | model/ | the model, its bench and its report |
| flow | flow/ | elast_logic through the stock OpenROAD flow |

The pins, modes, calibration sequence, read procedure and pin rules are in the datasheet (`doc/datasheet.md`).

## Results

The table below is written by `doc/tables.py` from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit 8972b59, with an empty HOME, in 31.7 minutes on 8 cores (about 230 core-minutes), with never more than 8 runs at once. `signoff/ring_core.toml` ended SIGNOFF PASS on the folded core. `signoff/elast.toml` ended SIGNOFF OPEN: 42 of 48 spec items passed, every failure stands in `signoff/pending`, and all three planted faults were caught. The run took longer than the 30 minutes we aim for, and droop took 8.9 minutes and the model at tt 7.6 minutes, past half their 15-minute limit (the Benches section gives the minutes of every bench). The clean-clone run of f2e433c just before it, whose tree differs only in the planted fault fault_circuit's patch, gave the same figures in 28.4 minutes, with droop and the model at 7.6 minutes each, but the patch no longer applied to the level shifter and the faults check failed. The table that signoff writes for the models configuration labels every figure "on the schematic", although its decks held the extracted ring core and count buffers (capacitance only), so the Source column is read from each run's cell netlists instead.

<!-- Generated by doc/tables.py from the clean-clone sign-off of 8972b59. Edit the script, not this table. -->

Figures from the clean-clone sign-off of 8972b59, the worst over every corner and sample of a row.

| Parameter | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Static read error after same-corner calibration, 64-cycle window, taps at mean + 3 sigma (model) | at most 25 mV | 19.99 mV | ss_cold | met | model |
| Static read error, stretch goal (model) | at most 15 mV | 19.99 mV | ss_cold | missed, stretch | model |
| Read error after a 40 C change since calibration, stretch goal (model) | at most 30 mV | 47.19 mV | ff_hot | missed, stretch | model |
| Model 64-cycle counts at 1.50, 1.80 and 1.95 V against the ring core's (extracted once drawn) | at most 1 % | 0.3477 % | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 counts | 1.874 counts | ss_cold | met | extracted ring core and count buffer |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 MHz | 313.2 MHz | ff_hot, -40 C | met | extracted ring core and count buffer |
| 1.50 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +7.242 mV | ss_cold, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.65 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +6.861 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.80 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +7.587 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.95 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +8.285 mV | ff_hot, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring halted | at least 50 deg | 55.91 deg | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring running | at least 50 deg | 63.8 deg | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 ns | 428 ns | tt | met | extracted ring core and count buffer, other blocks schematic |
| 16-cycle calibration done, from reset release | at most 3.5 us | 3.48 us | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration | within ±45 mV | -6.389 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Calibration-mode power from the analog supply | at most 1.4 mW | 0.6634 mW | tt | met | extracted ring core and count buffer, other blocks schematic |
| Main function at typical alone: reset, 64-cycle calibration, then a static 1.70 V read, whole circuit on transistors with the logic in d_cosim | within ±25 mV | -6.071 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop 1.80 to 1.65 V every 20 ns: 64 pulses of 4 ns at 0 ns delay, error against the rail's mean over the aperture | within ±30 mV | +3.541 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 5 ns delay | within ±30 mV | +0.49 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 10 ns delay | within ±30 mV | -7.034 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 15 ns delay | within ±30 mV | -9.587 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Self-checking logic bench around the behavioural ring model: failed checks | at most 0 checks | 0 checks | no corner | met | RTL |
| Reset test in Icarus: outputs unknown after reset | at most 0 outputs | 0 outputs | no corner | met | RTL |
| Stock OpenROAD flow: detailed-route violations | at most 0 violations | 0 violations | no corner | met | flow |
| Stock OpenROAD flow: antenna violations | at most 0 violations | 0 violations | no corner | met | flow |
| Worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.791 ns | no corner | met | flow |
| Worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.276 ns | no corner | met | flow |
| Worst setup slack at the fast corner with a 5% derate | at least 0 ns | 1.657 ns | no corner | met | flow |
| Worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.185 ns | no corner | met | flow |
| Lowest vring from a reset during the 1.95 V tap, released at once, through the restart and path B closing again | at least -0.1 V | -0.05903 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 uA | 0.0255 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 uA | 0.001619 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 shifters | 0 shifters | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over every power-sequence case | at least -0.1 V | -1.429e-08 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over every power-sequence case | at most 1.98 V | 1.3 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| vdda rising 500 ns after reset release: calibration done over a table whose first window opened before vdda was valid (0 or 1) | at most 0 flag | 0 flag | tt | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration that waited for a late vdda | within ±45 mV | -16.05 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 V | -0.05834 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 V | 1.946 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 counts | 0 counts | tt | met | extracted ring core and count buffer |
| Held-phase creep a 10 us gap, 16 apertures against the same train at 20 ns spacing | within ±0.0156 counts | +0.007113 counts | ff_hot | met | extracted ring core and count buffer |
| Held-phase creep over the 300 us read-time limit, one hold against the same train read at once | within ±0.3 counts | +0.1259 counts | ff_hot | met | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | within ±20 ps | +35.78 ps | ss_cold, level 1.5 | missed, open (`elast:spec:gating_pulse_error_1v50` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | within ±12 ps | -66.98 ps | ss_cold | missed, open (`elast:spec:gating_pulse_error_1v95` in the pending list) | extracted ring core and count buffer |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 codes | 6 codes | ss_cold, level 1.5 | missed, open (`elast:spec:gating_unplaced_codes_*` in the pending list) | extracted ring core and count buffer |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 codes | 1 codes | tt | missed, open (`elast:spec:gating_unplaced_codes_*` in the pending list) | extracted ring core and count buffer |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | within ±0.1 counts | +0.1313 counts | tt, level 1.5 | missed, open (`elast:spec:gating_fine_count_error_*` in the pending list) | extracted ring core and count buffer |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | within ±0.1 counts | +0.0779 counts | ss_cold | met, open (`elast:spec:gating_fine_count_error_*` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error with device mismatch: 32 pulses of 4 ns against one 128 ns window at vring 1.50 V, 3 fixed-seed samples | within ±20 ps | -29.03 ps | tt, sample 1 | missed, open (`elast:spec:gating_pulse_error_mismatch` in the pending list) | extracted ring core and count buffer |
| Tap error in the model, worst tap at its mean plus or minus 3 sigma over 30 regulator copies at the operating point (model) | at most 12 mV | 7.987 mV | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference, extracted ring core | at most 3 counts | 1.901 counts | ss_cold | met | extracted ring core and count buffer |
| Model 64-cycle counts at 1.55, 1.65 and 1.85 V, between the levels of its ring runs, against the ring core's own 1280 ns apertures (model against extracted ring core) | at most 1 % | 0.3517 % | ss_cold | met | model |

<!-- End of generated table -->

The ring bench in the same run finds the ten held states in the host's order at every corner, level and temperature end, and a start offset of 0.31 to 0.38 of a period, against the host's fixed 0.346 from tt.

The two regulator phase-margin rows are the worst over all four taps. The ring-halted row takes the loop gain with path B open, when only the feedback string loads vcal, and with path B closed on the ring held in its preset. The ring-running row loads vcal with the running ring's current and conductance, both measured at each tap in the same run's transient, because an AC analysis cannot run the ring. At every corner the lowest margin comes at the 1.50 V tap with path B open. `make loop-crossings` runs the loop bench at 3.0 and 3.6 V with -40 and 125 C for tt, ss and ff, each with its own passives (record "Regulator loop at the crossings" under `doc/`, runs at 5846ce9, extracted ring core, other blocks schematic). There the ring-halted margin is at least 55.9 deg (ff_hot), the running margin at least 62.2 deg (ff at 3.6 V and -40 C) and the settling at most 489 ns (ss_hot, the restart after a reset). The loop rows in the record of `make crossings` were taken before the loop bench covered every tap.

## Read model

The static read accuracy that the specification asks for is judged by the read model under `model/`. The model says a count is the ring's frequency at its rail times the time the ring runs, and its bench (`model/bench.py`, bench model) measures every parameter at the corner being signed off: f(V), the start phase and the ten state shares from short ring runs at eight levels, the per-pulse error with vring recovery as the slope between trains of 4 and 16 pulses at eight levels, each train on a ring of its own and both resuming at one time (so that a one-time start or stop offset cancels), hold creep over the 300 us read-time limit, tap mean and sigma from 30 regulator copies that each draw their own mismatch, loaded by a current sink at the running ring's current from the same run, and jitter from .noise of one ring stage (an estimate). It then scans the rail from 1.50 to 1.95 V in 10 mV steps, reads it through the host's own conversion as one 64-cycle aperture and as 64 pulses of 4 ns, places each read's stop in the state that the corner's shares give and lets the host convert it with its fixed tt weights, and prints the worst error over every combination of tap extremes and table counts. A read between two sampled per-pulse levels takes the worse neighbour. The same reads 40 C from the calibration temperature give the drift figure, and the model's 64-cycle counts at 1.50, 1.80 and 1.95 V are compared with the extracted core's count of one 1280 ns aperture in the same run. Those levels are table points, where the model's count is the same ring run's period over 1280 ns, so bench model_between (`model/bench.py between`) repeats the comparison at 1.55, 1.65 and 1.85 V, where the model interpolates between its ring runs (row model_agreement_between, our own). In the clean-clone sign-off of 8972b59 it gave 0.24 % at tt, 0.35 % at ss_cold and 0.27 % at ff_hot against 1 %. It runs in the ring_core configuration, on the core that CI gives ring_core, which the three gating runs leave idle for half the run.

In the clean-clone sign-off of 8972b59 the model reads within 18.6 mV at tt, 20.0 mV at ss_cold and 15.9 mV at ff_hot against 25 mV, the worst read being a 64-pulse train at every corner, and one 64-cycle aperture reads within 12.8 mV. Before the regulator's mirror was cut for phase margin (sign-offs of 34bf20c, 1638fd2 and afbf01f) the figures were 15.3, 17.9 and 14.9 mV, and the difference is the wider tap spread. Quantization, state weights and curvature alone cost 4.1 to 6.1 mV, and the per-pulse error is the largest single term (the model report under `doc/` takes out one term at a time). The drift figure (43 to 47 mV against the stretch goal of 30 mV) is not met. The planted fault fault_circuit_model enters one resistor of the tap string at a tenth of its length, and the model's tap error (row model_tap_error, our own) catches it. That row is taken from the bench model_taps, which runs the model's own ring runs and regulator copies alone (`model/bench.py taps`), so that the fault reruns about a minute a corner in place of the whole model.

The read time still holds. The creep bench at ff_hot gives 0.126 count over one 300 us hold and 0.007 count over a 10 us gap, so with a 64-aperture read the read time allows apertures up to 4.6 us apart. A slower PWM must read fewer apertures or accept the creep, which grows linearly with the time.

## Benches

Each bench is a plain ngspice deck under `benches/`, or a command for the model and the logic, listed in `signoff/elast.toml`, and every bench has a limit of 15 minutes a run. The minutes are from the clean-clone sign-off run of 8972b59, each run timed from the birth of its log to its last write. `make signoff` runs both configurations side by side with `signoff run -j`, ring_core on one core (its three gating runs and then its three model_between runs, one after the other) and elast on the other seven, and the flow on one thread, so never more than 8 runs shared the 8 cores. The planted faults divide elast's seven among themselves after its spec runs.

| Bench | What it runs | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|---|
| ring | ring at vring 1.50, 1.65, 1.80 and 1.95 V, at -40 and 125 C, start phase and state shares | 6 | 9.0 | 1.8 |
| gating | 128 pulses of 4 ns against a 512 ns window, vring 1.50 and 1.95 V, phase pins read in every gap | 6, and 3 in ring_core | 25.8 and 15.8 | 5.1 and 6.0 |
| gating_mismatch | 32 pulses against a 128 ns window, 1.50 V, tt | 3 samples | 3.5 | 1.2 |
| taps | regulator with the running ring and its count buffers, path B 100 ns after the regulator as in the sequencer, tap 0 600 ns and the others 400 ns | 60 | 77.2 | 1.6 |
| loop | AC loop gain at every tap with path B open, with the ring in its preset and with the running ring's load, start-up, tap steps and a restart from 1.95 V | 3 | 9.4 | 3.2 |
| cal16 | whole circuit, 16-cycle calibration, static read, power, vring over every mode change | 3 | 10.9 | 3.7 |
| droop | whole circuit, 64-cycle calibration, static read, four droop reads | 1 | 8.9 | 8.9 |
| power_sequence | elast with each supply held at 0 | 2 | 1.8 | 0.9 |
| late_vdda | whole circuit with vdda arriving after reset release | 3 | 11.9 | 4.1 |
| creep | 16 apertures at 20 ns, 1 us and 10 us spacing, and a 300 us hold, ff_hot | 1 | 3.9 | 3.9 |
| threshold | held phase stepped through the count buffer's threshold while vmon and vccd move | 3 | 9.4 | 3.1 |
| model | the read model's block runs (47 to 55 short decks a corner) and its figures | 3 | 21.6 | 7.6 |
| model_taps | the model's ring runs and its 30 regulator copies alone, for row model_tap_error | 3 | 3.0 | 1.1 |
| model_between (ring_core) | the model's ring runs and the drawn core's 1280 ns apertures at 1.55, 1.65 and 1.85 V, for row model_agreement_between | 3 | 8.6 | 3.0 |
| flow | elast_logic through ORFS on one thread, then STA of the flow top and of elast_logic alone at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | 1 | 3.7 | 3.7 |
| logic, reset | Icarus benches of elast_logic | 1 each | under 0.1 | under 0.1 |
| faults | fault_circuit_model (model_taps at three corners), fault_circuit (power_sequence at two), live_short_window (logic) | 6 | 5.0 | 1.1 |

Droop is over half its limit (7.5 minutes): 8.9 minutes here and 7.6 in the run of f2e433c. Most of droop is the 64-cycle calibration, in which the whole circuit runs with the ring counting for 64 cycles at each of four taps; the static read and the four droop reads add the rest, and the rows need all of them from one run. Between the reads the step is set by the clock's edges, so a looser step cap does not shorten the run, and the settings tried, with what each moved, are in the failure note "Run time bought with looser simulation". The model at tt took 7.6 minutes in both runs, just over half its limit; its tt run is the longest because the drift runs go to both 67 C and -13 C. The CI run as a whole took 31.7 minutes, over the 30 we aim for, and the run of f2e433c 28.4 minutes with the same decks, so the speed of this machine changed by about a tenth between two runs. The loop bench's loop gain at every tap added about 10 s a corner. The faults took 2.1 of the 31.7 minutes.

The gating decks leave the step to a tight truncation-error control (trtol 1, reltol 1e-3) with at most 100 ps in the gaps. Against reltol 1e-4 this halved a run and read the per-pulse error 6 ps lower at tt and 1.50 V and 3 ps lower at ff_hot and 1.95 V, by hand on the folded core. The whole-circuit decks run with `reltol=1e-2`, vntol 100 uV, KLU and device bypass, and droop with steps of up to 200 ps. Against reltol 3e-3 this took a third off a cal16 run at tt and moved its read by 0.01 mV. Calibration and reads share that simulation error, so the table cancels most of it, but droop's reads still carry a spread of a few mV. Changes that do not touch the read path (the counter clear a cycle later, the path B driver) moved them by up to 3.3 mV, and at tt they lie within 3.6 mV of a run at reltol 2e-3 without device bypass (failure note "Run time bought with looser simulation"). The taps deck runs with KLU and steps of up to 200 ps, which moved no tap error by more than 0.02 mV against 50 ps. The ring, threshold, loop and creep decks run with KLU, which took a tenth to a fifth off each run at the corner where it was measured; what it moved is in each deck's comment.

## Layout

The ring core and the count buffer are drawn by `layout/ring_core.tcl` and `layout/count_buffer.tcl`, which place the kit's generated devices by hand and draw every wire, with the drawing helpers they share in `layout/devices.tcl` (`make layout` writes the GDS under `build/layout/`). Each ring stage and the hold gate after it are one slice, drawn in the script, in which the stage's drains and the hold gate share one diffusion, so a stage output has no wire of its own. The five slices are folded in the order 0, 4, 1, 3, 2, so the node that closes the ring is as short as the others, and each held node runs on first metal to the next stage's gate, the short ones lengthened to match the longest. Every held node drops on second metal to a port on the bottom edge, where its count buffer is wired. enable runs below the NMOS row and enable_b above the PMOS row, so they never run side by side. Paths A and B are mirrored about one axis in a vss guard ring above the ring, and the vring MIM capacitor sits over the enable logic.

The layout log (`build/layout/ring_core.log`) prints the wiring capacitance of every stage output and held node from Magic's own capacitance-only extraction, which `signoff extract` matches within 0.02 fF:

| Net | Wiring |
|---|---|
| out0 (the NAND, with a second drain strap) | 0.97 fF |
| out1 to out4 | 0.56 fF |
| hold0, hold1, hold2, tap, hold4 | 1.84, 1.99, 1.99, 1.77, 1.99 fF |

The drawing before the fold put 2.3 to 3.6 fF on the stage outputs and 6.1 fF on out4. Both cells are signed off as drawn. `signoff/ring_core.toml` checks DRC, LVS and the capacitance-only extraction and runs the gating bench on the extracted core at every corner, and `signoff/elast.toml` simulates the extracted ring core and count buffers in every bench. The other blocks, and the wiring between the core and its five buffers, are still schematics with estimated wire loads. The estimate in `spice/ring_readout.spice` is 0.5 fF a held node, which assumes each buffer beside its node. The drawn ports sit 0.7 to 3.3 um apart on the core's bottom edge while a count buffer is 13.8 um wide, so a drawn fan-out to five buffers will carry more than that, probably a few fF a node, and it has not been drawn or simulated yet. The planted layout fault draws path B with 18 fingers where path A has 20, and LVS catches it.

![Ring core layout](doc/ring_core_layout.png)

## Datasheet

The datasheet for a designer who integrates ELAST is `doc/datasheet.md`. The calibration records of `make calibration-records` are compared with the model there.

## Logic flow

`make flow-bench` takes elast_logic through the stock ORFS flow on sky130hd, from synthesis to the routed design, times the result at two slow Liberty corners and one fast one and prints the six flow figures. It always starts from a clean `build/flow/`, and `make flow` runs the flow alone. The flow's top (`flow/elast_flow.sv`) wraps elast_logic with the clock gate and counter bit 0 as the same kit cells that the transistor benches place (sky130_fd_sc_hd__dlclkp_1 as window_gate, sky130_fd_sc_hd__dfrbp_1 as count_bit0), so the stage that toggles at up to 500 MHz is timed too. Both cells are instantiated by name and marked dont_touch before floorplanning, so they reach the layout unchanged.

The flow repairs ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 at once, with 0.1 ns of setup and hold margin. Its repair estimates wires with the platform's one set of layer RC values at every corner. After routing, OpenRCX extracts the layout twice with the kit's own rules (`rules.openrcx.sky130A.max.calibre` and `.min.calibre`), and the final timing loads one Liberty corner at a time: both slow corners with the maximum parasitics, the fast corner with the minimum. Cells and nets get a 5% derate early and late. The slow figures take the worse of the two slow corners. Bit 0's clock to Q_N is 0.95 ns at ss_n40C_1v60 against 0.89 ns at ss_100C_1v60, and in the run below every worst slow slack came out at ss_n40C_1v60.

The final timing also covers elast_logic alone, as an integrator would time it, against its own constraints (`rtl/elast_logic.sdc`, see the Port timing section of the elast_logic README). The flow's netlist is flat, so logic_core is no longer an instance, and in OpenSTA `get_ports` always names the top's ports, so that file cannot be applied to a part of the top. Instead `flow/logic_netlist.tcl` cuts elast_logic out of the routed top: it removes the two kit cells and the ring_clock port, makes bit 0's Q net the count_q0 port, with a pin where Q was, and gives every cell the name it has in elast_logic's own netlist. The cut design is extracted and timed like the top, at the same three corners, and its slacks count towards the same figures.

`flow/flow_reports.py` reads the route and antenna counts from the route stage's metrics and the worst slacks from the six timing logs. It fails on a missing log, a log of the wrong design or corner, a check_setup warning or an unconstrained check. Every log also holds the minimum pulse width, max slew and max capacitance reports, and the reader fails on a violation in any of them, and on a section that is missing, empty or holds a line it cannot parse. sky130hd sets no fanout limit, in its Liberty or in the platform, so there is no fanout report. The reader prints the worst slack of each of those checks, with the design and corner, on standard error.

| Clock | Defined on | Period |
|---|---|---|
| clk | clk port | 20 ns |
| ring_clock | ring_clock port, the buffered ring output | 2.0 ns |
| gated_clock | window_gate/GCLK, combinational from ring_clock | 2.0 ns |
| count_clock_1 to count_clock_11 | clock pin of counter bit N, divide by 2 of the clock before | 4 ns to 4.1 us |

Each ripple clock sits on the clock pin of the stage it drives and takes the pin of the clock before as its source. With the source on a register's clock pin, OpenSTA never finished reporting the clocks. The ripple clocks are created after the clock tree is built (`flow/post_cts.tcl` reads the constraints again and repairs timing), because the tree builder otherwise put three clkbuf_16 on every stage net. The host ports are held to 4 ns of input and output delay against clk at most, with 0.5 ns on inputs and 0 on outputs at least, buf_2 drivers and 10 fF loads.

Three paths cross between clk and the ring. Each has a maximum delay for a reason that holds in the RTL, and no hold check. The sequence they rely on is the one in which the counter is cleared one cycle after the last table entry is stored and its reset is released one cycle before the aperture is armed.

| From | To | Max delay | Reason |
|---|---|---|---|
| window register | window_gate/GATE | 5 ns | The window opens and closes on clk while the ring runs on vcal, so GATE is asynchronous to the ring by design, and the gate's latch costs at most one count at each end of a window. The table stores the counter 40 ns after the window closes, and the closing edge gets 5 ns of that. |
| bit 0 and the stages | table registers and count port (clk) | 20 ns from the ring edge | The last gated edge comes at most one ring period after the window reaches GATE. The slowest ring counted, on the 1.50 V tap at ss_cold, runs at 82 MHz (12.2 ns), and we allow 15 ns. That leaves 40 - 5 - 15 = 20 ns for the gate, bit 0, the eleven stages and the table's setup. |
| count_reset_b register | RESET_B of bits 0 to 11 | 20 ns, recovery included | The reset is released one cycle before a calibration window opens and one cycle before the aperture is armed, so no ring edge reaches the counter within a cycle of the release. It falls only while the gate is closed or the ring is halted. |

The window and reset bounds leave out the clock latency at both ends, as `set_max_delay -datapath_only` does in other tools (OpenSTA takes `-ignore_clock_latency` and refuses `-datapath_only`). The counter's bound keeps the latency, because the latency of the stage clocks is the ripple itself, so its arrival runs from the ring edge at the ring_clock port through every stage. The exceptions name pins rather than clocks, because an exception with a clock in `-from` made OpenSTA drop the minimum pulse width checks of every register on that clock (208 checked pins fell to 24).

The figures below are from the clean-clone sign-off of afbf01f, whose flow run took 3.8 minutes on one thread. The design has 5170 um^2 of cells at 49% utilization.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| detailed-route violations | 0 | 0 | |
| antenna violations (check_antennas) | 0 | 0 | |
| worst setup slack | at least 0 | 0.791 ns | 1.657 ns |
| worst hold slack | at least 0 | 0.276 ns | 0.185 ns |

The worst setup path at the slow corners is bit 0's own toggle, Q_N to D of count_bit0 within one 2 ns ring period, at ss_n40C_1v60 (0.874 ns at ss_100C_1v60). The worst hold check at every corner is the removal of a table register's reset after the reset synchroniser. Timed by hand on the layout of an earlier run of the same flow (eb90245, before the counter clear moved a cycle), the bounded crossings had room at ss_n40C_1v60: 3.79 ns on the window, 8.82 ns from the ring edge to the table (4.28 ns to the count port, with its 4 ns output delay) and 18.85 ns on the counter reset. In the sign-off run the worst pulse width slack is 0.425 ns, the worst slew slack 0.327 ns and the worst capacitance slack 14 fF, all in the flow top at ss_n40C_1v60. Against its own constraints elast_logic has at least 1.566 ns of setup slack and the same hold slacks as the top.

## Open items

Every row that is not met stands in `signoff/pending` with its reason and best figure, and CI prints that list after the sign-off runs.

The folded ring core carries 0.56 to 0.97 fF on every stage output, and with the phase read-out the model's static read is met at every corner. The per-pulse rows are still missed at ss_cold (+35.8 ps at 1.50 V and -67.0 ps at 1.95 V) and at ff_hot and 1.95 V (-28.0 ps), and the mismatch copy by one sample (-29.0 ps), after the trims recorded in the failure note on the folded ring core. The aperture swings only to vccd, so at ss_cold its series pull-down is the slow edge of the enable gate and delays only the window start, and an aperture stage that restores the pin to vring first is the next step. The phase rows of our own are missed too: up to 6 of 128 held codes that the host cannot place at ss_cold and 1.50 V, and a fine count up to 0.131 count above the gating bench's own fraction at 1.50 V.

`make pulse-sweep` and `make crossings` were run on the folded core (records under `doc/`, extracted core). Between the two trimmed levels the per-pulse error is worse: -49.6 to +30.9 ps at tt, -104.1 to +70.9 ps at ss_cold and -29.6 to -0.7 ps at ff_hot over every 50 mV from 1.50 to 1.95 V, against the static budget's 17 ps a pulse at ff_hot and 44 ps at ss_cold. At the crossing corners it reaches -79.1 ps at ss_hot and 1.95 V and -93.0 ps at ss_hot and 1.50 V. 128 pulses against one window now stay within 3 counts at every crossing (worst 1.94 counts, ss_hot) and at every level of the sweep (worst 2.71 counts, ss_cold and 1.90 V). At ss_rc_low and 1.50 V one phase pin stood at 0.46 of vccd when the train's end was read, a code the host refuses, so that run gave the per-pulse rows no figure. Each of these stands in the pending list.

Droop takes more than half its 15-minute limit in CI (7.6 and 8.9 minutes in the clean-clone runs of f2e433c and 8972b59, and 8.4 to 10.6 minutes in the three runs before them), the model at tt took 7.6 minutes in both, and CI as a whole took 28.4 and 31.7 minutes against the 30 we aim for (see Benches). The restart case of C2 is mended: path B now closes through its own slow driver, and a reset during the 1.95 V tap with an immediate release leaves vring at -0.059 V at worst (ss_cold, row vring_restart_min). `make calibration-records` was run again at 8972b59 (record under `doc/`, whole circuit on transistors): at ss_cold every read is within 8.7 mV, but at ff_hot the counts fall short of the model's from 1.70 V up, not smoothly in the rail, and the reads reach -102.2 mV (64 pulses, 1.80 V) and +20.2 mV (one aperture, 1.85 V) against the 25 mV of the static read. The record made before the path B driver and the counter-clear change reached -37.6 mV there. The model report sets the record's counts beside the model's. The tt run's co-simulation fell behind ngspice twice ("XSPICE time is behind vtime"), so the record counts it as failed, and cal16 at ff_hot logged the same message once in the last two clean-clone runs, which no CI bench fails on yet. Neither cause is found yet, and both items stand in the pending list.

The design review and what covers each finding are in the design review document under `doc/`, the design failures met on the way are under `doc/failures/`, and the records of the crossings, of the per-pulse sweep and of the calibrations (folded core), and of the start-phase sweep (earlier core) are under `doc/` too.
