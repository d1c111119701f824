# ELAST supply-droop monitor

ELAST reads the 1.8 V core rail of a SKY130 motor-control chip during PWM switching edges. A gated ring oscillator runs from the rail while an aperture pulse is high, and a ripple counter counts its cycles. Transmission gates inside the ring hold every stage input mid-transition while the aperture is low, so phase accumulates across many short pulses and a train of 4 ns apertures reads like one continuous window. This is the gated oscillator with intermediate voltage preservation of Ogasahara, Hashimoto and Onoye ("Dynamic Supply Noise Measurement Circuit Composed of Standard Cells Suitable for In-Site SoC Power Integrity Verification", sections II.A and II.B).

At power-up the sequencer switches the ring onto a regulated calibration rail (vcal), counts 64 clock cycles (or 16) at 1.50, 1.65, 1.80 and 1.95 V, and stores the four counts. A read is the count of a pulse train. The host scales it to the calibration window, corrects it for the ring's start phase (every read starts from the same preset phase, and the first counted edge comes about a third of a period in) and inverts the table by monotone cubic interpolation in ln(count) against voltage (`host/elast_host.py`).

```
 vmon ──┤path A├──┐                                     ┌──────────────────────┐
                  ├─ vring ── ring_core ── count_buffer ─► dlclkp ─► dfrbp ─►   │ elast_logic
 vcal ──┤path B├──┘  (NAND, 4 inverters,    (vring to vccd,  (kit cells,        │ (sequencer, counter
   ▲                  hold gates, enable      Schmitt input)   transistor level) │  bits 11..1, table)
   │                  gate ◄── aperture pin, mode levels                         └──────────────────────┘
   │
 regulator: soft start ─► ota ─► PMOS pass ─► vcal ─► tap_string (res_high_po, tap switches) ─► ota
 vref 1.2 V, ibias 10 uA         level shifters vccd ─► vdda: path A, path B, regulator enable, taps
 vdda-present detector ─► and2b with rst_n ─► reset of elast_logic
```

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run` of `signoff/elast.toml` on a clean clone of commit 7ac07e6 on 2026-12-22, the run made by `.ci/run`. Where a row runs at several corners the worst is given, with its corner. The verdict of that run was SIGNOFF OPEN: every row below is met, and what failed stands in `signoff/pending`.

| Row | Limit | Figure | Worst at | Bench |
|---|---|---|---|---|
| static_read_64 (64-cycle calibration, static 1.70 V read) | within 25 mV | +9.1 mV | tt | droop |
| droop_0ns / 5ns / 10ns / 15ns | within 30 mV | +5.5 / +14.8 / +17.6 / +8.3 mV | tt | droop |
| static_read_16 | within 45 mV | +24.2 mV (tt +8.8, ss_cold +4.3) | ff_hot | cal16 |
| calibration_time_16 | at most 3.5 us | 3.46 us | every corner | cal16 |
| calibration_power | at most 1.4 mW | 0.48 mW | tt | cal16 |
| pulsed_vs_continuous | at most 3 counts | 0.42 counts (pulse error +10.3 ps) | tt, vring 1.95 V | gating |
| ring_frequency | at most 500 MHz | 400.6 MHz | ff_hot, -40 C | ring |
| tap_1v50 / 1v65 / 1v80 / 1v95 (mean +- 3 sigma, 20 samples) | within 12 mV | 9.2 / 5.1 / 5.3 / 5.6 mV | ss_cold | taps |
| phase_margin_idle | at least 50 deg | 57.6 deg | ff_hot | loop |
| phase_margin_running | at least 50 deg | 56.3 deg | tt | loop |
| regulator_settling | at most 500 ns | 424 ns | ss_cold | loop |
| logic_bench | 0 failed checks | 0 | RTL | logic |
| logic_reset | 0 unknown outputs | 0 | RTL | reset |
| static_read_error, model_agreement | model | not measured, the model is not built | | |
| flow rows (route, antenna, slacks) | flow | not measured, the flow is not built | | |

The same run printed these figures outside the rows. The ring runs from 108 MHz (ss_cold, -40 C, 1.50 V) to 401 MHz (ff_hot, -40 C, 1.95 V), and its sensitivity d(ln f)/dV between 1.65 and 1.80 V is 1.22 to 2.01 per V over the corners and both temperatures. In the droop run the 64-cycle table is 199, 270, 339 and 406 counts, and the 64-pulse reads count 59 (static), 65, 59, 58 and 64 (delays 0 to 15 ns). In the cal16 runs the mean of vcal over each window lies within 0.54 mV of its tap at every corner. Peak vring at start-up is 1.962 V (ff_hot).

Note that every read error is positive. The per-pulse aperture error is +10 ps at 1.95 V but grows to about +55 ps at 1.50 V (hand runs of the gating bench at tt), which is the first thing to trim.

## Getting started

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, Magic and Netgen, the sky130A PDK under `PDK_ROOT`, GNU make, g++ and Python 3 with pytest. `.ci/run` installs the Debian and PyPI packages and stops if one of the others is missing.

Only a run that ends in `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which the tests print at the end.

```
make main    # reset, 64-cycle calibration, static 1.70 V read and the droop reads at tt
make test    # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

`make main` prints the table (`table0` to `table3`), the read counts and the read errors in mV. `make test` is what CI runs. Two longer sweeps run outside CI and write their records under `doc/`, failures included:

```
make crossings     # each block's shortest bench where the specification's ranges cross (about 40 min on 8 cores)
make phase-sweep   # gating at ff, -40 C, 1.95 V with the pulsed run's start phase at eight values
```

## Blocks

| Block | File | Contents |
|---|---|---|
| ring_core | spice/ring_core.spice | NAND and four inverters with a hold gate before every stage, enable gate, ring reset, rail paths A and B, path A driver on max(vdda, vmon), vring clamp while both paths are off, vring decoupling |
| count_buffer | spice/count_buffer.spice | Schmitt input on vring, output at vccd swing |
| level_shifter | spice/level_shifter.spice | vccd to vdda, off by default while vccd is absent |
| ota | spice/ota.spice | two-stage Miller OTA, g5v0d10v5 PMOS pair |
| tap_string | spice/tap_string.spice | res_high_po_2p85 string and four tap switches |
| regulator | spice/regulator.spice | soft start, OTA, pass device with replica park, string, vcal decoupling |
| elast | spice/elast.spice | the analog IP with the clock gate and counter bit 0 (kit cells), and the vdda-present detector that holds the logic in reset |
| elast_logic | rtl/ | sequencer, counter bits 11 to 1, table (see rtl/README.md) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | regulator, level shifters, switch gates |
| vccd | supply | 1.62 to 1.98 V | logic, count buffer output |
| vss | ground | 0 | |
| vmon | input | 1.50 to 1.95 V | monitored core rail |
| vref | input | 1.2 V | reference |
| ibias | input | 10 uA | bias current into the pin |
| clk | input | vccd | 50 MHz |
| rst_n | input | vccd | asynchronous assert, synchronous release. Must stay low until vdda, vref and ibias are valid. The logic is also held in reset until vdda passes about 2 V. |
| short_window | input | vccd | 16-cycle calibration window, sampled at reset release |
| aperture | input | vccd | ring enable in measurement mode. Must stay low from reset until cal_done and during a count clear. |
| count_clear | input | vccd | clears the counter and resets the ring phase, only while the ring is halted |
| table_select[1:0] | input | vccd | table entry shown on table_count |
| count[11:0] | output | vccd | counter, valid while the ring is halted. Read it within 300 us of count_clear, so a 64-aperture read takes apertures at most 4.6 us apart. |
| table_count[11:0] | output | vccd | stored calibration count |
| cal_done | output | vccd | table valid, measurement mode |

## Static read budget

The model will judge a static read as the worse of one 64-cycle aperture and 64 apertures of 4 ns. We budget the pulsed read, which is the worse one, where a count is coarsest: at the low and high ends of the rail at ff_hot, and at 1.50 V at ss_cold. One count is 1/(N x S) in volts, for N counts in the 256 ns of ring time and a sensitivity S = d(ln f)/dV. The frequencies, sensitivities, tap errors and creep are from the schematic, in `signoff sim` runs of the ring, taps and creep benches made on 2026-12-22 before the sign-off run, and curvature and jitter are the plan's estimates until the model measures them.

| Term, mV | ff_hot, 1.95 V | ff_hot, 1.50 V | ss_cold, 1.50 V |
|---|---|---|---|
| ring frequency, sensitivity | 343 MHz, 0.96 per V | 203 MHz, 1.42 per V | 108 MHz, 2.91 per V |
| one count | 11.9 | 13.6 | 12.4 |
| tap error, mean + 3 sigma (taps rows) | 7.2 | 5.5 | 8.6 |
| quantization, half a count | 6.0 | 6.8 | 6.2 |
| table curvature (estimate) | 3 | 3 | 3 |
| jitter (estimate) | 1 | 1 | 1 |
| aperture error at its limit (12 ps at 1.95 V, 20 ps at 1.50 V) | 3.1 | 3.5 | 1.7 |
| hold creep over 300 us | 2.5 | 2.9 | 0 (not run, leakage at -40 C is far below ff_hot's) |
| sum | 22.8 | 22.7 | 20.5 |

The per-pulse limits (12 ps at 1.95 V, 20 ps at 1.50 V) and the read time (300 us from count_clear to reading count) come from this table, and the gating and creep rows hold them. The creep bench at ff_hot moved the held phase by -0.0072 count a 10 us gap and +0.065 count over one 300 us hold, so the worst rate (0.72 count in 1 ms) gives 0.21 count over the read time. With a 64-aperture read the read time allows apertures up to 4.6 us apart. A slower PWM must read fewer apertures or accept the creep, which grows linearly with the time.

## Benches

Each bench is a plain ngspice deck under `benches/`, listed in `signoff/elast.toml`. The minutes below are wall-clock times of one run on this machine, measured in the sign-off run named under Results.

| Bench | What it runs | Runs | Longest run (min) |
|---|---|---|---|
| ring | ring at vring 1.50, 1.65, 1.80 and 1.95 V, at -40 and 125 C | 6 | 0.8 |
| gating | 128 pulses of 4 ns against a 512 ns window, vring 1.95 V | 3 | 4.2 |
| taps | regulator with the running ring, each tap 400 ns, 20 mismatch samples a corner | 60 | 0.8 |
| loop | AC loop gain idle and running, start-up and tap steps | 3 | 0.9 |
| cal16 | whole circuit, 16-cycle calibration, static read, power | 3 | 3.0 |
| droop | whole circuit, 64-cycle calibration, static read, four droop reads | 1 | 8.6 |
| logic, reset | Icarus benches of elast_logic | 1 each | under 0.1 |

The whole `.ci/run` took 16.4 minutes on 8 cores (78 core-minutes). The whole-circuit decks run with `reltol=3e-3`, KLU and device bypass, which cut a 1.2 us slice of the droop deck from 74 s to 39 s in a side-by-side run. Calibration and reads share that simulation error, so the table cancels most of it.

## Layout

The ring core and the count buffer are drawn by `layout/ring_core.tcl` and `layout/count_buffer.tcl`, which place the kit's generated devices by hand and draw every wire (`make layout` writes the GDS under `build/layout/`). Two rows face a 2.6 um channel, NMOS below and PMOS above, and each ring stage is one column of hold gate, dummy load and stage, so every stage is wired alike. enable and enable_b run along the two outer edges with a vss line between them over the ring, paths A and B are mirrored about one axis in a vss guard ring above the ring, and the vring MIM capacitor sits over the enable logic. Both cells pass DRC and LVS against their netlists without the estimated wire loads, but they are not signed off yet. On their capacitance-only extraction the gating bench overran its 15 minutes, so both configurations still simulate the schematics (see the open items).

![Ring core layout](doc/ring_core_layout.png)

## Open items

Every row that is not yet met and every part not yet built stands in `signoff/pending` with its reason and best figure, and CI prints that list after the sign-off runs. The parts not built are the Python model with its fault, the OpenROAD flow and the calibration records. The drawn cells are not signed off, because the gating bench overruns its time on their extraction. The aperture trim was set on the schematic, and the drawn ring runs about a third slower than the schematic, so the per-pulse rows must be trimmed again on the extracted core. The design review and what covers each finding are in the design review document under `doc/`, the design failures met on the way are under `doc/failures/`, and the records of the crossings and of the start-phase sweep are under `doc/` too. Both records were made on the schematic, before the layout was drawn.
