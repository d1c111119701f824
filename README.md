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

Every figure below is from the schematic, from the `signoff run` of `signoff/elast.toml` that `.ci/run` made on a clean clone of commit ba1d6e2 on 2026-12-22, with an empty HOME and a copy of the shared documents beside it. The verdict was SIGNOFF OPEN for both configurations: 30 of 42 spec items passed in `signoff/elast.toml`, both planted faults were caught, and every failure stands in `signoff/pending`. Where a row runs at several corners the worst is given, with its corner.

| Row | Limit | Figure | Worst at |
|---|---|---|---|
| static_read_64 | within 25 mV | +2.1 mV | tt |
| droop_0ns / 5ns / 10ns / 15ns | within 30 mV | -0.8 / -2.2 / -1.1 / +0.3 mV | tt |
| static_read_16 | within 45 mV | +14.5 mV (tt +7.7, ss_cold +3.6) | ff_hot |
| calibration_time_16 | at most 3.5 us | 3.48 us | every corner |
| calibration_power | at most 1.4 mW | 0.49 mW | tt |
| pulsed_vs_continuous | at most 3 counts | 0.80 counts | ss_cold |
| ring_frequency | at most 500 MHz | 400.5 MHz | ff_hot, -40 C |
| tap_1v50 / 1v65 / 1v80 / 1v95 (mean +- 3 sigma, 20 samples) | within 12 mV | 8.6 / 6.0 / 6.6 / 7.4 mV | ss_cold |
| phase_margin_idle / running | at least 50 deg | 59.0 / 56.8 deg | tt |
| regulator_settling (start from 0, tap steps, restart from 1.95 V) | at most 500 ns | 444 ns | ss_cold |
| power sequencing: current into vmon / vdda | at most 10 uA | 0.023 / 0.0014 uA | ff_hot |
| late_vdda: calibration before vdda is valid | 0 | 0 | every corner |
| held_false_counts | 0 | 0 | every corner |
| hold_creep_gap (10 us gaps) / hold_creep_read (300 us) | 0.0156 / 0.3 counts | 0.0063 / 0.109 counts | ff_hot |
| gating_pulse_error_1v50 | within 20 ps | +17.2 ps | tt |
| gating_pulse_error_1v95 | within 12 ps | -22.4 ps, missed | ss_cold |
| gating_pulse_error_mismatch (3 samples, 1.50 V) | within 20 ps | -55.9 and +52.0 ps, missed | tt |
| vring_min_modes / vring_peak_modes | -0.1 V / 1.98 V | -0.161 V / 2.044 V, missed | ff_hot / ss_cold |
| logic_bench, logic_reset | 0 | 0 | RTL |
| static_read_error, model_agreement | model | not measured, the model is not built | |
| flow rows (route, antenna, slacks) | flow | not measured, the flow is not built | |

The ring bench in the same run gives a start phase of 0.32 to 0.37 of a period over every corner, level and temperature end, which the host's default of 0.34 follows. The records of `make crossings` and `make phase-sweep` are under `doc/`, from runs on the schematic before this sign-off. The phase sweep at ff, -40 C and 1.95 V gave 0.22 to 0.36 counts over eight start phases.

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

Each bench is a plain ngspice deck under `benches/`, listed in `signoff/elast.toml`, and every bench has a limit of 15 minutes a run. The minutes are wall-clock times of single runs during design on this machine, with other runs beside them, not from the sign-off run.

| Bench | What it runs | Runs | Longest run (min) |
|---|---|---|---|
| ring | ring at vring 1.50, 1.65, 1.80 and 1.95 V, at -40 and 125 C, start phase | 6 | 0.8 |
| gating | 128 pulses of 4 ns against a 512 ns window, vring 1.50 and 1.95 V, 10 ps step | 6, and 3 in ring_core | 7.5 |
| gating_mismatch | 32 pulses against a 128 ns window, 1.50 V, tt | 3 samples | 2 |
| taps | regulator with the running ring and its count buffer, each tap 400 ns | 60 | 1 |
| loop | AC loop gain idle and running, start-up, tap steps and a restart from 1.95 V | 3 | 1.3 |
| cal16 | whole circuit, 16-cycle calibration, static read, power, vring over every mode change | 3 | 3.5 |
| droop | whole circuit, 64-cycle calibration, static read, four droop reads | 1 | 10 |
| power_sequence | elast with each supply held at 0 | 2 | 0.4 |
| late_vdda | whole circuit with vdda arriving after reset release | 3 | 3 |
| creep | 16 apertures at 20 ns, 1 us and 10 us spacing, and a 300 us hold, ff_hot | 1 | 1.7 |
| threshold | held phase stepped through the count buffer's threshold while vmon and vccd move | 3 | 1.3 |
| logic, reset | Icarus benches of elast_logic | 1 each | under 0.1 |

The whole `.ci/run` took 33.3 minutes on 8 cores (196 core-minutes), over the 30 minutes aimed at. The gating runs at a 10 ps step are the largest share. The whole-circuit decks run with `reltol=3e-3`, KLU and device bypass. Calibration and reads share that simulation error, so the table cancels most of it.

## Layout

The ring core and the count buffer are drawn by `layout/ring_core.tcl` and `layout/count_buffer.tcl`, which place the kit's generated devices by hand and draw every wire (`make layout` writes the GDS under `build/layout/`). Two rows face a 2.6 um channel, NMOS below and PMOS above, and each ring stage is one column of hold gate, dummy load and stage, so every stage is wired alike. enable and enable_b run along the two outer edges with a vss line between them over the ring, paths A and B are mirrored about one axis in a vss guard ring above the ring, and the vring MIM capacitor sits over the enable logic. Both cells pass DRC and LVS against their netlists without the estimated wire loads, but they are not signed off yet. On their capacitance-only extraction the gating bench overran its 15 minutes, so both configurations still simulate the schematics (see the open items).

![Ring core layout](doc/ring_core_layout.png)

## Open items

Every row that is not yet met and every part not yet built stands in `signoff/pending` with its reason and best figure, and CI prints that list after the sign-off runs. The parts not built are the Python model with its fault, the OpenROAD flow and the calibration records. The drawn cells are not signed off, because the gating bench overruns its time on their extraction. The aperture trim was set on the schematic, and the drawn ring runs about a third slower than the schematic, so the per-pulse rows must be trimmed again on the extracted core. The design review and what covers each finding are in the design review document under `doc/`, the design failures met on the way are under `doc/failures/`, and the records of the crossings and of the start-phase sweep are under `doc/` too. Both records were made on the schematic, before the layout was drawn.
