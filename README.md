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

The figures below come from the `signoff run` of both configurations that `.ci/run` made on a clean clone of commit 5b72f3d on 2026-12-23, with an empty HOME and a copy of the shared documents beside it. Every bench simulated the extracted ring core and count buffer (capacitance only), which the run folders show in each deck's cell netlists, and the schematics of every other block. Note that signoff's table for the models configuration labels every figure "on the schematic" although its decks held the extracted cells. `signoff/ring_core.toml` ended SIGNOFF PASS. `signoff/elast.toml` ended SIGNOFF OPEN with 31 of 42 spec items passed and both planted faults caught, and every failure stands in `signoff/pending`. Where a row runs at several corners the worst is given, with its corner.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| static_read_64 | within 25 mV | -4.0 mV | tt |
| droop_0ns / 5ns / 10ns / 15ns | within 30 mV | +0.3 / +2.5 / +0.1 / -2.3 mV | tt |
| static_read_16 | within 45 mV | +4.9 mV | ss_cold |
| calibration_time_16 | at most 3.5 us | 3.48 us | every corner |
| calibration_power | at most 1.4 mW | 0.50 mW | tt |
| pulsed_vs_continuous (both configurations) | at most 3 counts | 1.48 counts | ss_cold |
| ring_frequency | at most 500 MHz | 294.9 MHz | ff_hot, -40 C |
| tap_1v50 / 1v65 / 1v80 / 1v95 (mean +- 3 sigma, 20 samples) | within 12 mV | 9.8 / 6.0 / 6.6 / 7.5 mV | ss_cold, ss_cold, tt, tt |
| phase_margin_idle / running | at least 50 deg | 59.1 / 56.9 deg | tt |
| regulator_settling (start from 0, tap steps, restart from 1.95 V) | at most 500 ns | 446 ns | ss_cold |
| power sequencing: current into vmon / vdda | at most 10 uA | 0.026 / 0.0016 uA | ff_hot |
| late_vdda: calibration before vdda is valid | 0 | 0 | every corner |
| held_false_counts | 0 | 0 | every corner |
| hold_creep_gap (10 us gaps) / hold_creep_read (300 us) | 0.0156 / 0.3 counts | 0.0001 / 0.092 counts | ff_hot |
| vring_min_modes / vring_peak_modes | -0.1 V / 1.98 V | -0.057 V / 1.957 V | ff_hot |
| gating_pulse_error_1v50 | within 20 ps | +79.3 ps, missed (ss_cold +70.8, ff_hot +10.1) | tt |
| gating_pulse_error_1v95 | within 12 ps | -56.3 ps, missed (tt +26.3, ff_hot +38.0) | ss_cold |
| gating_pulse_error_mismatch (3 samples, 1.50 V) | within 20 ps | +43.4 to +86.8 ps, missed | tt |
| logic_bench, logic_reset | 0 | 0 | RTL |
| static_read_error, model_agreement | model | not measured, the model is not built | |
| flow rows (route, antenna, slacks) | flow | not measured, the flow is not built | |

The ring bench in the same run gives a start phase of 0.32 to 0.38 of a period over every corner, level and temperature end, which the host's default of 0.34 follows within 0.04. The records of `make crossings` and `make phase-sweep` are under `doc/`, both made on the extracted core after this sign-off. The phase sweep at ff with -40 C and vring 1.95 V gave 2.49 to 2.64 counts between 128 pulses and one window over eight start phases, against 3.

## Static read budget

The model will judge a static read as the worse of one 64-cycle aperture and 64 apertures of 4 ns. We budget the pulsed read, which is the worse one, where a count is coarsest: at the low and high ends of the rail at ff_hot, and at 1.50 V at ss_cold. One count is 1/(N x S) in volts, for N counts in the 256 ns of ring time and a sensitivity S = d(ln f)/dV taken over the next 150 mV step. Frequencies, tap errors, aperture errors and creep are from the extracted ring core in the sign-off run above. Curvature and jitter are the plan's estimates until the model measures them.

| Term, mV | ff_hot, 1.95 V | ff_hot, 1.50 V | ss_cold, 1.50 V |
|---|---|---|---|
| ring frequency, sensitivity | 257 MHz, 0.98 per V | 150 MHz, 1.46 per V | 77 MHz, 2.98 per V |
| one count | 15.5 | 17.9 | 17.1 |
| tap error, mean + 3 sigma (taps rows) | 7.3 | 5.5 | 9.8 |
| quantization, half a count | 7.8 | 8.9 | 8.5 |
| table curvature (estimate) | 3 | 3 | 3 |
| jitter (estimate) | 1 | 1 | 1 |
| aperture error as measured (+38.0, +10.1 and +70.8 ps a pulse) | 9.7 | 1.7 | 5.9 |
| hold creep over 300 us | 1.4 | 1.6 | 0 (not run, leakage at -40 C is far below ff_hot's) |
| sum | 30.2 | 21.7 | 28.2 |

Summed this way the budget misses 25 mV at ff_hot and 1.95 V and at ss_cold and 1.50 V. The drawn ring runs at about three quarters of the first schematic's frequency, which makes each count coarser, and the aperture error is far above the 12 and 20 ps that the per-pulse rows were set from. The terms add linearly here, while quantization and tap error are not worst at the same time, so a model that combines them by their statistics may come out lower. The read time (300 us from count_clear to reading count) still holds. The creep bench at ff_hot gave 0.092 count over one 300 us hold, and with a 64-aperture read the read time allows apertures up to 4.6 us apart. A slower PWM must read fewer apertures or accept the creep, which grows linearly with the time.

## Benches

Each bench is a plain ngspice deck under `benches/`, listed in `signoff/elast.toml`, and every bench has a limit of 15 minutes a run. The minutes are from the clean-clone sign-off run of 5b72f3d, with eight runs at a time on 8 cores.

| Bench | What it runs | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|---|
| ring | ring at vring 1.50, 1.65, 1.80 and 1.95 V, at -40 and 125 C, start phase | 6 | 7.8 | 1.4 |
| gating | 128 pulses of 4 ns against a 512 ns window, vring 1.50 and 1.95 V | 6, and 3 in ring_core | 24.9 and 15.5 | 5.2 |
| gating_mismatch | 32 pulses against a 128 ns window, 1.50 V, tt | 3 samples | 3.1 | 1.1 |
| taps | regulator with the running ring and its count buffer, each tap 400 ns | 60 | 34.5 | 0.9 |
| loop | AC loop gain idle and running, start-up, tap steps and a restart from 1.95 V | 3 | 6.9 | 2.3 |
| cal16 | whole circuit, 16-cycle calibration, static read, power, vring over every mode change | 3 | 10.9 | 3.7 |
| droop | whole circuit, 64-cycle calibration, static read, four droop reads | 1 | 8.1 | 8.1 |
| power_sequence | elast with each supply held at 0 | 2 | 1.7 | 0.9 |
| late_vdda | whole circuit with vdda arriving after reset release | 3 | 10.1 | 3.5 |
| creep | 16 apertures at 20 ns, 1 us and 10 us spacing, and a 300 us hold, ff_hot | 1 | 3.0 | 3.0 |
| threshold | held phase stepped through the count buffer's threshold while vmon and vccd move | 3 | 6.4 | 2.2 |
| logic, reset | Icarus benches of elast_logic | 1 each | under 0.1 | under 0.1 |

The whole `.ci/run` took 22.5 minutes on 8 cores (134 core-minutes). The gating decks leave the step to a tight truncation-error control (trtol 1, reltol 1e-4) with at most 100 ps in the gaps, which agreed with a fixed 10 ps step within 1 ps a pulse in a short copy at tt and 1.50 V, on the schematic and on the extracted core, and ran four times faster. The whole-circuit decks run with `reltol=3e-3`, KLU and device bypass, and droop with steps of up to 200 ps. Calibration and reads share that simulation error, so the table cancels most of it. The taps deck runs with KLU and steps of up to 200 ps, which moved no tap error by more than 0.02 mV against 50 ps.

## Layout

The ring core and the count buffer are drawn by `layout/ring_core.tcl` and `layout/count_buffer.tcl`, which place the kit's generated devices by hand and draw every wire, with the drawing helpers they share in `layout/devices.tcl` (`make layout` writes the GDS under `build/layout/`). Two rows face a 2.6 um channel, NMOS below and PMOS above, and each ring stage is one column of hold gate, dummy load and stage, so every stage is wired alike. enable and enable_b run along the two outer edges with a vss line between them over the ring, paths A and B are mirrored about one axis in a vss guard ring above the ring, and the vring MIM capacitor sits over the enable logic. Every device width is one entry of a table at the top of the script.

Both cells are signed off as drawn. `signoff/ring_core.toml` checks DRC, LVS and the capacitance-only extraction and runs the gating bench on the extracted core at every corner, and `signoff/elast.toml` simulates the extracted ring core and count buffer in every bench. The other blocks are still schematics with estimated wire loads. The planted layout fault draws path B with 18 fingers where path A has 20, and LVS catches it.

The capacitance-only extraction of a00562f's layout (`signoff extract`, summed a net at a time) puts 2.3 to 3.6 fF of wiring on the stage outputs (6.1 fF on out4, which closes the ring) and 2.7 to 3.6 fF on each held node, where the schematic had assumed 1 fF. The drawn ring therefore runs at about three quarters of the first schematic's frequency, and each hold gains more phase (see the failure note on the per-pulse error on the extracted ring core).

![Ring core layout](doc/ring_core_layout.png)

## Open items

Every row that is not yet met and every part not yet built stands in `signoff/pending` with its reason and best figure, and CI prints that list after the sign-off runs. The parts not built are the Python model with its fault, the OpenROAD flow and the calibration records. The per-pulse aperture rows (20 ps at 1.50 V, 12 ps at 1.95 V, and the mismatch copy) are missed on the extracted core. Three recorded trims of the window start could not bring the corners together, because the phase gained in each hold comes from the capacitance of the stage outputs and differs by 80 to 100 ps between tt and ss_cold. The locked row on the same bench, at most 3 counts between 128 pulses and one window, is met at every sign-off corner, but `make crossings` found 3.38 counts at ff, -40 C, with both supplies low, which stands in the list too. Closing these needs far less capacitance on the stage outputs, or ring stages gated in their own supply path so that each stage output is itself the held node, and both mean a new ring core and layout. The design review and what covers each finding are in the design review document under `doc/`, the design failures met on the way are under `doc/failures/`, and the records of the crossings and of the start-phase sweep are under `doc/` too.
