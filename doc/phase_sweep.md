# Start-phase sweep

Written by `make phase-sweep` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not. The status and view columns are signoff's, which names every view of this configuration schematic, so each section counts the runs whose cell netlists held the extracted ring core. A run that sets its own rail level judges both per-pulse rows at that level, so read each per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).

## phase_sweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 2.6395 | counts | ff_hot lead=0.85n level=1.95 temp=-40.0 | 2.4884 | 2.6395 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 70.457 | ps | ff_hot lead=0.85n level=1.95 temp=-40.0 | 66.441 | 70.457 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 70.457 | ps | ff_hot lead=0.85n level=1.95 temp=-40.0 | 66.441 | 70.457 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | ff_hot lead=0.42n level=1.95 temp=-40.0 | 2.55379 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=0.85n level=1.95 temp=-40.0 | 2.63953 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=1.27n level=1.95 temp=-40.0 | 2.57994 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=1.70n level=1.95 temp=-40.0 | 2.58419 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=2.12n level=1.95 temp=-40.0 | 2.48835 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=2.54n level=1.95 temp=-40.0 | 2.59735 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=2.97n level=1.95 temp=-40.0 | 2.58945 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=3.39n level=1.95 temp=-40.0 | 2.5529 | counts | schematic |
| gating_pulse_error_1v50 | ff_hot lead=0.42n level=1.95 temp=-40.0 | 68.2283 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=0.85n level=1.95 temp=-40.0 | 70.4567 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=1.27n level=1.95 temp=-40.0 | 68.8661 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=1.70n level=1.95 temp=-40.0 | 69.0 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=2.12n level=1.95 temp=-40.0 | 66.4409 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=2.54n level=1.95 temp=-40.0 | 69.3307 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=2.97n level=1.95 temp=-40.0 | 69.1811 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=3.39n level=1.95 temp=-40.0 | 68.2047 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=0.42n level=1.95 temp=-40.0 | 68.2283 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=0.85n level=1.95 temp=-40.0 | 70.4567 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=1.27n level=1.95 temp=-40.0 | 68.8661 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=1.70n level=1.95 temp=-40.0 | 69.0 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=2.12n level=1.95 temp=-40.0 | 66.4409 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=2.54n level=1.95 temp=-40.0 | 69.3307 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=2.97n level=1.95 temp=-40.0 | 69.1811 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=3.39n level=1.95 temp=-40.0 | 68.2047 | ps | schematic |

8 of 8 runs simulated the extracted ring core (read from each run's cells.spice).
