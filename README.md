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
 vref 1.2 V, ibias 10 uA         level shifters vccd ─► vdda: path A, path B, regulator enable, taps
 vdda-present detector ─► and2b with rst_n ─► reset of elast_logic
```

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, GNU make, g++ and Python 3 with pytest. `.ci/run` installs the Debian and PyPI packages and stops if one of the others is missing.

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which the tests print at the end.

```
make main    # reset, 64-cycle calibration, static 1.70 V read and the droop reads at tt
make test    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make main` prints the table (`table0` to `table3`), the read counts and the read errors in mV. `make test` is what CI runs. The longer sweeps run outside CI and write their records under `doc/`, failures included:

```
make crossings             # each block's shortest bench where the specification's ranges cross (about 40 min on 8 cores)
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
| level_shifter | spice/level_shifter.spice | vccd to vdda, off by default while vccd is absent |
| ota | spice/ota.spice | two-stage Miller OTA, g5v0d10v5 PMOS pair |
| tap_string | spice/tap_string.spice | res_high_po_2p85 string and four tap switches |
| regulator | spice/regulator.spice | soft start, OTA, pass device with replica park, string, vcal decoupling |
| elast | spice/elast.spice | the analog IP: ring_readout, regulator, level shifters, the clock gate and counter bit 0 (kit cells), and the vdda-present detector that holds the logic in reset |
| elast_logic | rtl/ | sequencer, counter bits 11 to 1, table (see rtl/README.md) |
| host reader | host/elast_host.py | count to volts through the calibration table |
| read model | model/ | the model, its bench and its report |
| flow | flow/ | elast_logic through the stock OpenROAD flow |

The pins, modes, calibration sequence, read procedure and pin rules are in the datasheet (`doc/datasheet.md`).

## Results

The table below is written by `doc/tables.py` from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit 9da996f, with an empty HOME, in 27.0 minutes on 8 cores (147 core-minutes). `signoff/ring_core.toml` ended SIGNOFF PASS. `signoff/elast.toml` ended SIGNOFF OPEN with 39 of 43 spec items passed and all three planted faults caught, and every failure stands in `signoff/pending`. The table that signoff writes for the models configuration labels every figure "on the schematic", although its decks held the extracted ring core and count buffer (capacitance only), so the Source column is read from each run's cell netlists instead.

<!-- Generated by doc/tables.py from the clean-clone sign-off of 9da996f. Edit the script, not this table. -->

Figures from the clean-clone sign-off of 9da996f, the worst over every corner and sample of a row.

| Parameter | Limit | Worst | Where | Status | Source |
|---|---|---|---|---|---|
| Static read error after same-corner calibration, 64-cycle window, taps at mean + 3 sigma (model) | at most 25 mV | 28.47 mV | ff_hot | missed, open (`elast:spec:static_read_error` in the pending list) | model |
| Static read error, stretch goal (model) | at most 15 mV | 28.47 mV | ff_hot | missed, stretch | model |
| Read error after a 40 C change since calibration, stretch goal (model) | at most 30 mV | 62.25 mV | ff_hot | missed, stretch | model |
| Model 64-cycle counts at 1.50, 1.80 and 1.95 V against the ring core's (extracted once drawn) | at most 1 % | 0.5562 % | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 counts | 1.478 counts | ss_cold | met | extracted ring core and count buffer |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 MHz | 294.9 MHz | ff_hot, -40 C | met | extracted ring core and count buffer |
| 1.50 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +9.799 mV | ss_cold, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.65 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +6.044 mV | ss_cold, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.80 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +6.588 mV | tt, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| 1.95 V tap error, loaded by the running ring, untrimmed, mean +- 3 sigma of 20 mismatch samples | within ±12 mV | +7.47 mV | tt, 3sigma of 20 samples | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring halted | at least 50 deg | 59.1 deg | tt | met | extracted ring core and count buffer, other blocks schematic |
| Regulator phase margin, ring running | at least 50 deg | 56.86 deg | tt | met | extracted ring core and count buffer, other blocks schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 ns | 446 ns | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| 16-cycle calibration done, from reset release | at most 3.5 us | 3.48 us | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration | within ±45 mV | +4.896 mV | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Calibration-mode power from the analog supply | at most 1.4 mW | 0.4988 mW | tt | met | extracted ring core and count buffer, other blocks schematic |
| Main function at typical alone: reset, 64-cycle calibration, then a static 1.70 V read, whole circuit on transistors with the logic in d_cosim | within ±25 mV | -4.02 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop 1.80 to 1.65 V every 20 ns: 64 pulses of 4 ns at 0 ns delay, error against the rail's mean over the aperture | within ±30 mV | +0.291 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 5 ns delay | within ±30 mV | +2.505 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 10 ns delay | within ±30 mV | +0.125 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Triangular droop read, 15 ns delay | within ±30 mV | -2.271 mV | tt | met | extracted ring core and count buffer, other blocks schematic |
| Self-checking logic bench around the behavioural ring model: failed checks | at most 0 checks | 0 checks | no corner | met | RTL |
| Reset test in Icarus: outputs unknown after reset | at most 0 outputs | 0 outputs | no corner | met | RTL |
| Stock OpenROAD flow: detailed-route violations | at most 0 violations | 0 violations | no corner | met | flow |
| Stock OpenROAD flow: antenna violations | at most 0 violations | 0 violations | no corner | met | flow |
| Worst setup slack at the slow corner with a 5% derate | at least 0 ns | 0.866 ns | no corner | met | flow |
| Worst hold slack at the slow corner with a 5% derate | at least 0 ns | 0.381 ns | no corner | met | flow |
| Worst setup slack at the fast corner with a 5% derate | at least 0 ns | 1.653 ns | no corner | met | flow |
| Worst hold slack at the fast corner with a 5% derate | at least 0 ns | 0.189 ns | no corner | met | flow |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 uA | 0.02567 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 uA | 0.001624 uA | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 shifters | 0 shifters | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over every power-sequence case | at least -0.1 V | -4.188e-08 V | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over every power-sequence case | at most 1.98 V | 1.052 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| vdda rising 500 ns after reset release: calibration done over a table whose first window opened before vdda was valid (0 or 1) | at most 0 flag | 0 flag | tt | met | extracted ring core and count buffer, other blocks schematic |
| Static 1.70 V read after a 16-cycle calibration that waited for a late vdda | within ±45 mV | +5.801 mV | ss_cold | met | extracted ring core and count buffer, other blocks schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 V | -0.05685 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 V | 1.957 V | ff_hot | met | extracted ring core and count buffer, other blocks schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 counts | 0 counts | tt | met | extracted ring core and count buffer |
| Held-phase creep a 10 us gap, 16 apertures against the same train at 20 ns spacing | within ±0.0156 counts | -6.422e-05 counts | ff_hot | met | extracted ring core and count buffer |
| Held-phase creep over the 300 us read-time limit, one hold against the same train read at once | within ±0.3 counts | +0.09206 counts | ff_hot | met | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | within ±20 ps | +79.35 ps | tt, level 1.5 | missed, open (`elast:spec:gating_pulse_error_1v50` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | within ±12 ps | -56.32 ps | ss_cold | missed, open (`elast:spec:gating_pulse_error_1v95` in the pending list) | extracted ring core and count buffer |
| Per-pulse aperture error with device mismatch: 32 pulses of 4 ns against one 128 ns window at vring 1.50 V, 3 fixed-seed samples | within ±20 ps | +86.8 ps | tt, sample 2 | missed, open (`elast:spec:gating_pulse_error_mismatch` in the pending list) | extracted ring core and count buffer |
| Tap error in the model, worst tap at its mean plus or minus 3 sigma over 30 regulator copies at the operating point (model) | at most 12 mV | 5.33 mV | ss_cold | met | model |
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference, extracted ring core | at most 3 counts | 1.48 counts | ss_cold | met | extracted ring core and count buffer |

<!-- End of generated table -->

The ring bench in the same run gives a start phase of 0.32 to 0.38 of a period over every corner, level and temperature end, which the host's default of 0.34 follows within 0.04. The records of `make crossings` and `make phase-sweep` are under `doc/`, both made on the extracted core at a00562f. The phase sweep at ff with -40 C and vring 1.95 V gave 2.49 to 2.64 counts between 128 pulses and one window over eight start phases, against 3.

## Read model

The static read accuracy that the specification asks for is judged by the read model under `model/`. The model says a count is the ring's frequency at its rail times the time the ring runs, and its bench (`model/bench.py`, bench model) measures every parameter at the corner being signed off: f(V) and the start phase from short ring runs at eight levels, the per-pulse error with vring recovery from 12-pulse runs at the four tap levels, hold creep over the 300 us read-time limit, tap mean and sigma from 30 regulator copies that each draw their own mismatch, and jitter from .noise of one ring stage (an estimate). It then scans the rail from 1.50 to 1.95 V in 10 mV steps, reads it through the host's own conversion as one 64-cycle aperture and as 64 pulses of 4 ns, and prints the worst error over every combination of tap extremes and table counts. The same reads 40 C from the calibration temperature give the drift figure, and the model's 64-cycle counts at 1.50, 1.80 and 1.95 V are compared with the extracted core's count of one 1280 ns aperture in the same run. A run takes about 6 minutes a corner.

The datasheet explains each term, and the model report under `doc/` gives every parameter and the static error with one term taken out at a time. One 64-cycle aperture reads within about 11 mV at every corner. The 64-pulse read has only 256 ns of ring time, so quantization and curvature alone cost about 12 mV, and the per-pulse error of the drawn ring core takes the worst read past 25 mV at every corner, 26.0 to 28.5 mV (design review case C1). The planted fault fault_circuit_model enters one resistor of the tap string at a tenth of its length, and the model's tap error (row model_tap_error, our own) catches it.

The read time still holds. The creep bench at ff_hot gives about 0.09 count over one 300 us hold, and with a 64-aperture read the read time allows apertures up to 4.6 us apart. A slower PWM must read fewer apertures or accept the creep, which grows linearly with the time.

## Benches

Each bench is a plain ngspice deck under `benches/`, or a command for the model and the logic, listed in `signoff/elast.toml`, and every bench has a limit of 15 minutes a run. The minutes are from the clean-clone sign-off run of 9da996f, taken from the file times of each run folder. The two configurations run side by side, so up to eleven runs shared the 8 cores.

| Bench | What it runs | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|---|
| ring | ring at vring 1.50, 1.65, 1.80 and 1.95 V, at -40 and 125 C, start phase | 6 | 9.2 | 1.7 |
| gating | 128 pulses of 4 ns against a 512 ns window, vring 1.50 and 1.95 V | 6, and 3 in ring_core | 28.7 and 19.0 | 6.9 |
| gating_mismatch | 32 pulses against a 128 ns window, 1.50 V, tt | 3 samples | 2.4 | 0.8 |
| taps | regulator with the running ring and its count buffer, each tap 400 ns | 60 | 31.9 | 0.7 |
| loop | AC loop gain idle and running, start-up, tap steps and a restart from 1.95 V | 3 | 6.0 | 2.0 |
| cal16 | whole circuit, 16-cycle calibration, static read, power, vring over every mode change | 3 | 8.7 | 3.0 |
| droop | whole circuit, 64-cycle calibration, static read, four droop reads | 1 | 6.6 | 6.6 |
| power_sequence | elast with each supply held at 0 | 2 | 1.2 | 0.6 |
| late_vdda | whole circuit with vdda arriving after reset release | 3 | 8.3 | 2.9 |
| creep | 16 apertures at 20 ns, 1 us and 10 us spacing, and a 300 us hold, ff_hot | 1 | 1.9 | 1.9 |
| threshold | held phase stepped through the count buffer's threshold while vmon and vccd move | 3 | 6.1 | 2.1 |
| model | the read model's block runs (about 50 short decks) and its figures | 3 | 20.3 | 7.0 |
| flow | elast_logic through ORFS, then slow and fast STA (about 1.3 cores) | 1 | 1.9 | 1.9 |
| logic, reset | Icarus benches of elast_logic | 1 each | under 0.1 | under 0.1 |

The planted faults rerun their rows afterwards. fault_circuit_model reruns the model bench at all three corners, two at a time, which took 8.8 minutes of the whole. The gating decks leave the step to a tight truncation-error control (trtol 1, reltol 1e-4) with at most 100 ps in the gaps, which agreed with a fixed 10 ps step within 1 ps a pulse in a short copy at tt and 1.50 V, on the schematic and on the extracted core, and ran four times faster. The whole-circuit decks run with `reltol=3e-3`, KLU and device bypass, and droop with steps of up to 200 ps. Calibration and reads share that simulation error, so the table cancels most of it. The taps deck runs with KLU and steps of up to 200 ps, which moved no tap error by more than 0.02 mV against 50 ps.

## Layout

The ring core and the count buffer are drawn by `layout/ring_core.tcl` and `layout/count_buffer.tcl`, which place the kit's generated devices by hand and draw every wire, with the drawing helpers they share in `layout/devices.tcl` (`make layout` writes the GDS under `build/layout/`). Each ring stage and the hold gate after it are one slice, drawn in the script, in which the stage's drains and the hold gate share one diffusion, so a stage output has no wire of its own. The five slices are folded in the order 0, 4, 1, 3, 2, so the node that closes the ring is as short as the others, and each held node runs on first metal to the next stage's gate, the short ones lengthened to match the longest. Every held node drops on second metal to a port on the bottom edge, where its count buffer is wired. enable runs below the NMOS row and enable_b above the PMOS row, so they never run side by side. Paths A and B are mirrored about one axis in a vss guard ring above the ring, and the vring MIM capacitor sits over the enable logic.

The layout log (`build/layout/ring_core.log`) prints the wiring capacitance of every stage output and held node from Magic's own capacitance-only extraction, which `signoff extract` matches within 0.02 fF:

| Net | Wiring |
|---|---|
| out0 (the NAND, with a second drain strap) | 0.97 fF |
| out1 to out4 | 0.56 fF |
| hold0, hold1, hold2, tap, hold4 | 1.84, 1.99, 1.99, 1.77, 1.99 fF |

The drawing before the fold put 2.3 to 3.6 fF on the stage outputs and 6.1 fF on out4. Both cells are signed off as drawn. `signoff/ring_core.toml` checks DRC, LVS and the capacitance-only extraction and runs the gating bench on the extracted core at every corner, and `signoff/elast.toml` simulates the extracted ring core and count buffers in every bench. The other blocks, and the wiring between the core and its five buffers (0.5 fF a held node in `spice/ring_readout.spice`), are still schematics with estimated wire loads. The planted layout fault draws path B with 18 fingers where path A has 20, and LVS catches it.

![Ring core layout](doc/ring_core_layout.png)

## Datasheet

The datasheet for a designer who integrates ELAST is `doc/datasheet.md`. The calibration records of `make calibration-records` are compared with the model there.

## Logic flow

`make flow-bench` takes elast_logic through the stock ORFS flow on sky130hd, from synthesis to the routed design, times the result at the kit's slow and fast corners and prints the six flow figures. It always starts from a clean `build/flow/`, and `make flow` runs the flow alone. The flow's top (`flow/elast_flow.sv`) wraps elast_logic with the clock gate and counter bit 0 as the same kit cells that the transistor benches place (sky130_fd_sc_hd__dlclkp_1 as window_gate, sky130_fd_sc_hd__dfrbp_1 as count_bit0), so the stage that toggles at up to 500 MHz is timed too. Both cells are instantiated by name and marked dont_touch before floorplanning, so they reach the layout unchanged.

The flow repairs both corners at once (ss_100C_1v60 and ff_n40C_1v95, with 0.1 ns of setup and hold margin). The final timing then loads the routed design with its extracted parasitics once for each corner, one corner at a time, with a 5% derate early and late on cells and nets. `flow/flow_reports.py` reads the route and antenna counts from the route stage's metrics and the worst slacks from the two timing logs, and fails on a missing report, a check_setup warning or an unconstrained check.

| Clock | Defined on | Period |
|---|---|---|
| clk | clk port | 20 ns |
| ring_clock | ring_clock port, the buffered ring output | 2.0 ns |
| gated_clock | window_gate/GCLK, combinational from ring_clock | 2.0 ns |
| count_clock_1 to count_clock_11 | clock pin of counter bit N, divide by 2 of the clock before | 4 ns to 4.1 us |

Each ripple clock sits on the clock pin of the stage it drives and takes the pin of the clock before as its source. With the source on a register's clock pin, OpenSTA never finished reporting the clocks. The ripple clocks are created after the clock tree is built (`flow/post_cts.tcl` reads the constraints again and repairs timing), because the tree builder otherwise put three clkbuf_16 on every stage net. The host ports are held to 4 ns of input and output delay against clk at most, with 0.5 ns on inputs and 0 on outputs at least, buf_2 drivers and 10 fF loads.

Three paths are false, each for a reason that holds in the RTL:

| From | To | Reason |
|---|---|---|
| clk | window_gate/GATE | The window opens and closes on clk while the ring runs on vcal in the four calibration windows, so GATE is asynchronous to the ring by design. The gate's latch holds GATE through each high phase, so a window edge next to a ring edge costs at most one count at that end, which is the window's quantization. In measurement mode the window rises during the preset, with the ring halted, and stays high. |
| gated_clock, count_clock_* | clk | The table stores the counter two clk cycles after the window closes, once the last gated edge has rippled through. The host reads the count port only while the ring is halted. |
| clk | RESET_B of counter bits 0 to 11 | count_reset_b falls and rises two and one cycles before a calibration window, with the gate closed, and in a count clear's preset and release, with the ring halted (aperture must stay low through a clear). |

The figures below are from the flow bench in the clean-clone sign-off of 9da996f, where it took 1.9 minutes of wall time on about 1.3 cores. Earlier runs of `make -s flow-bench` while it was built, one with an empty HOME, printed the same figures. The design has 5200 um^2 of cells at 50% utilization.

| Figure | Limit | Slow | Fast |
|---|---|---|---|
| detailed-route violations | 0 | 0 | |
| antenna violations (check_antennas) | 0 | 0 | |
| worst setup slack | at least 0 | 0.866 ns | 1.653 ns |
| worst hold slack | at least 0 | 0.381 ns | 0.189 ns |

The worst setup path at the slow corner is bit 0's own toggle, Q_N to D of count_bit0 within one 2 ns ring period. The worst hold checks are the removal of the reset synchroniser (slow) and of a sequencer register (fast).

## Open items

Every row that is not met stands in `signoff/pending` with its reason and best figure, and CI prints that list after the sign-off runs. Every part of the specification is built.

The per-pulse aperture rows (20 ps at 1.50 V, 12 ps at 1.95 V, and the mismatch copy) are missed on the extracted core. Three recorded trims of the window start could not bring the corners together, because the phase gained in each hold comes from the capacitance of the stage outputs and differs by 80 to 100 ps between tt and ss_cold. The same error takes the model's 64-pulse read past 25 mV at every corner (26.0 to 28.5 mV), so static_read_error stands in the list too, while one 64-cycle aperture reads within about 11 mV. The locked row on the gating bench, at most 3 counts between 128 pulses and one window, is met at every sign-off corner, but `make crossings` found 3.38 counts at ff, -40 C, with both supplies low, which stands in the list. Closing these needs far less capacitance on the stage outputs, or ring stages gated in their own supply path so that each stage output is itself the held node, and both mean a new ring core and layout.

The design review and what covers each finding are in the design review document under `doc/`, the design failures met on the way are under `doc/failures/`, and the records of the crossings, of the start-phase sweep and of the calibrations are under `doc/` too.
