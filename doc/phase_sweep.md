# Start-phase sweep

Written by `make phase-sweep` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not, and each status names its view. A run that sets its own rail level judges both per-pulse rows at that level, so read each per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).

## phase_sweep

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.35563 | counts | ff_hot lead=1.56n level=1.95 temp=-40.0 | 0.21715 | 0.35563 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | -6.9921 | ps | ff_hot lead=1.56n level=1.95 temp=-40.0 | -6.9921 | -4.2677 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -6.9921 | ps | ff_hot lead=1.56n level=1.95 temp=-40.0 | -6.9921 | -4.2677 | met on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | ff_hot lead=0.31n level=1.95 temp=-40.0 | 0.27907 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=0.62n level=1.95 temp=-40.0 | 0.217147 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=0.94n level=1.95 temp=-40.0 | 0.330396 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=1.25n level=1.95 temp=-40.0 | 0.261218 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=1.56n level=1.95 temp=-40.0 | 0.355627 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=1.88n level=1.95 temp=-40.0 | 0.296237 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=2.19n level=1.95 temp=-40.0 | 0.244694 | counts | schematic |
| pulsed_vs_continuous | ff_hot lead=2.5n level=1.95 temp=-40.0 | 0.336138 | counts | schematic |
| gating_pulse_error_1v50 | ff_hot lead=0.31n level=1.95 temp=-40.0 | -5.48031 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=0.62n level=1.95 temp=-40.0 | -4.26772 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=0.94n level=1.95 temp=-40.0 | -6.49606 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=1.25n level=1.95 temp=-40.0 | -5.13386 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=1.56n level=1.95 temp=-40.0 | -6.99213 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=1.88n level=1.95 temp=-40.0 | -5.82677 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=2.19n level=1.95 temp=-40.0 | -4.81102 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot lead=2.5n level=1.95 temp=-40.0 | -6.6063 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=0.31n level=1.95 temp=-40.0 | -5.48031 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=0.62n level=1.95 temp=-40.0 | -4.26772 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=0.94n level=1.95 temp=-40.0 | -6.49606 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=1.25n level=1.95 temp=-40.0 | -5.13386 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=1.56n level=1.95 temp=-40.0 | -6.99213 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=1.88n level=1.95 temp=-40.0 | -5.82677 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=2.19n level=1.95 temp=-40.0 | -4.81102 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot lead=2.5n level=1.95 temp=-40.0 | -6.6063 | ps | schematic |
