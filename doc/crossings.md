# Crossings

Written by `make crossings` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not. The status and view columns are signoff's, which names every view of this configuration schematic, so each section counts the runs whose cell netlists held the extracted ring core. A run that sets its own rail level judges both per-pulse rows at that level, so read each per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).

## corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 3.3778 | counts | ff_cold_low | 0.97985 | 3.3778 | missed on the schematic |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 | 294.93 | MHz | ff_rc_high temp=-40 | 183.25 | 294.93 | met on the schematic |
| Regulator phase margin, ring halted | at least 50 | 54.556 | deg | ss_rc_low | 54.556 | 66.785 | met on the schematic |
| Regulator phase margin, ring running | at least 50 | 53.995 | deg | ss_rc_low | 53.995 | 63.456 | met on the schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 | 482 | ns | ss_hot | 320 | 482 | met on the schematic |
| 16-cycle calibration done, from reset release | at most 3.5 | 3.4801 | us | ss_rc_low | 3.4801 | 3.4801 | met on the schematic |
| Static 1.70 V read after a 16-cycle calibration | at least -45, at most 45 | 10.046 | mV | ss_rc_low | -5.733 | 10.046 | met on the schematic |
| Calibration-mode power from the analog supply | at most 1.4 | 0.55135 | mW | ff_rc_high | 0.39894 | 0.55135 | met on the schematic |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 | 0.0254 | uA | ff_rc_high | 0.001752 | 0.0254 | met on the schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 | 0.001677 | uA | ss_hot | 0.00088976 | 0.001677 | met on the schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 | 0 | shifters | ss_hot | 0 | 0 | met on the schematic |
| Lowest vring over every power-sequence case | at least -0.1 | -9.3012e-08 | V | ss_rc_low | -9.3012e-08 | 9.9618e-78 | met on the schematic |
| Highest vring over every power-sequence case | at most 1.98 | 1.1758 | V | ss_hot | 0.99535 | 1.1758 | met on the schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 | -0.052616 | V | ss_hot | -0.052616 | -0.044917 | met on the schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 | 1.9513 | V | ss_rc_low | 1.9454 | 1.9513 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | ss_hot | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 121.88 | ps | ff_cold_low level=1.5 | 10.228 | 121.88 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 90.748 | ps | ff_cold_low | -56.48 | 90.748 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | ss_hot | 0.97985 | counts | schematic |
| pulsed_vs_continuous | ff_cold_low | 3.37778 | counts | schematic |
| pulsed_vs_continuous | ff_rc_high | 1.24839 | counts | schematic |
| pulsed_vs_continuous | ss_rc_low | 1.48172 | counts | schematic |
| ring_frequency | ss_hot temp=-40 | 206.742 | MHz | schematic |
| ring_frequency | ss_hot temp=125 | 183.255 | MHz | schematic |
| ring_frequency | ff_cold_low temp=-40 | 293.219 | MHz | schematic |
| ring_frequency | ff_cold_low temp=125 | 255.355 | MHz | schematic |
| ring_frequency | ff_rc_high temp=-40 | 294.933 | MHz | schematic |
| ring_frequency | ff_rc_high temp=125 | 257.425 | MHz | schematic |
| ring_frequency | ss_rc_low temp=-40 | 206.752 | MHz | schematic |
| ring_frequency | ss_rc_low temp=125 | 183.257 | MHz | schematic |
| phase_margin_idle | ss_hot | 58.686 | deg | schematic |
| phase_margin_idle | ff_cold_low | 56.456 | deg | schematic |
| phase_margin_idle | ff_rc_high | 66.785 | deg | schematic |
| phase_margin_idle | ss_rc_low | 54.556 | deg | schematic |
| phase_margin_running | ss_hot | 57.873 | deg | schematic |
| phase_margin_running | ff_cold_low | 54.488 | deg | schematic |
| phase_margin_running | ff_rc_high | 63.456 | deg | schematic |
| phase_margin_running | ss_rc_low | 53.995 | deg | schematic |
| regulator_settling | ss_hot | 482.0 | ns | schematic |
| regulator_settling | ff_cold_low | 320.0 | ns | schematic |
| regulator_settling | ff_rc_high | 472.0 | ns | schematic |
| regulator_settling | ss_rc_low | 326.0 | ns | schematic |
| calibration_time_16 | ss_hot | 3.4800899 | us | schematic |
| calibration_time_16 | ff_cold_low | 3.4800899 | us | schematic |
| calibration_time_16 | ff_rc_high | 3.4800899 | us | schematic |
| calibration_time_16 | ss_rc_low | 3.48009 | us | schematic |
| static_read_16 | ss_hot | 4.24 | mV | schematic |
| static_read_16 | ff_cold_low | -5.733 | mV | schematic |
| static_read_16 | ff_rc_high | -2.66 | mV | schematic |
| static_read_16 | ss_rc_low | 10.046 | mV | schematic |
| calibration_power | ss_hot | 0.3989433 | mW | schematic |
| calibration_power | ff_cold_low | 0.5099919 | mW | schematic |
| calibration_power | ff_rc_high | 0.55134648 | mW | schematic |
| calibration_power | ss_rc_low | 0.4511157 | mW | schematic |
| power_sequence_vmon_current | ss_hot | 0.0123121 | uA | schematic |
| power_sequence_vmon_current | ff_cold_low | 0.00721262 | uA | schematic |
| power_sequence_vmon_current | ff_rc_high | 0.0254002 | uA | schematic |
| power_sequence_vmon_current | ss_rc_low | 0.00175204 | uA | schematic |
| power_sequence_vdda_current | ss_hot | 0.00167696 | uA | schematic |
| power_sequence_vdda_current | ff_cold_low | 0.00110926 | uA | schematic |
| power_sequence_vdda_current | ff_rc_high | 0.00160517 | uA | schematic |
| power_sequence_vdda_current | ss_rc_low | 0.000889764 | uA | schematic |
| power_sequence_shifters | ss_hot | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_cold_low | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_rc_high | 0.0 | shifters | schematic |
| power_sequence_shifters | ss_rc_low | 0.0 | shifters | schematic |
| power_sequence_vring_min | ss_hot | -1.03791e-19 | V | schematic |
| power_sequence_vring_min | ff_cold_low | 9.96176e-78 | V | schematic |
| power_sequence_vring_min | ff_rc_high | -1.43657e-19 | V | schematic |
| power_sequence_vring_min | ss_rc_low | -9.30117e-08 | V | schematic |
| power_sequence_vring_peak | ss_hot | 1.17583 | V | schematic |
| power_sequence_vring_peak | ff_cold_low | 0.995354 | V | schematic |
| power_sequence_vring_peak | ff_rc_high | 1.04645 | V | schematic |
| power_sequence_vring_peak | ss_rc_low | 1.03494 | V | schematic |
| vring_min_modes | ss_hot | -0.05261598 | V | schematic |
| vring_min_modes | ff_cold_low | -0.04491656 | V | schematic |
| vring_min_modes | ff_rc_high | -0.05141476 | V | schematic |
| vring_min_modes | ss_rc_low | -0.05051029 | V | schematic |
| vring_peak_modes | ss_hot | 1.947931 | V | schematic |
| vring_peak_modes | ff_cold_low | 1.94719 | V | schematic |
| vring_peak_modes | ff_rc_high | 1.94542 | V | schematic |
| vring_peak_modes | ss_rc_low | 1.951321 | V | schematic |
| held_false_counts | ss_hot | 0.0 | counts | schematic |
| held_false_counts | ff_cold_low | 0.0 | counts | schematic |
| held_false_counts | ff_rc_high | 0.0 | counts | schematic |
| held_false_counts | ss_rc_low | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | ss_hot level=1.5 | 15.1811 | ps | schematic |
| gating_pulse_error_1v50 | ff_cold_low level=1.5 | 121.882 | ps | schematic |
| gating_pulse_error_1v50 | ff_rc_high level=1.5 | 10.2283 | ps | schematic |
| gating_pulse_error_1v50 | ss_rc_low level=1.5 | 70.5984 | ps | schematic |
| gating_pulse_error_1v95 | ss_hot | -42.1181 | ps | schematic |
| gating_pulse_error_1v95 | ff_cold_low | 90.748 | ps | schematic |
| gating_pulse_error_1v95 | ff_rc_high | 38.189 | ps | schematic |
| gating_pulse_error_1v95 | ss_rc_low | -56.4803 | ps | schematic |

32 of 32 runs simulated the extracted ring core (read from each run's cells.spice).

## vccd_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.11662 | counts | tt_vccd_low level=1.95 | 0.11662 | 0.11662 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_low level=1.95 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 3.9055 | ps | tt_vccd_low level=1.95 | 3.9055 | 3.9055 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 3.9055 | ps | tt_vccd_low level=1.95 | 3.9055 | 3.9055 | met on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_low level=1.95 | 0.116624 | counts | schematic |
| held_false_counts | tt_vccd_low level=1.95 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_low level=1.95 | 3.90551 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_low level=1.95 | 3.90551 | ps | schematic |

2 of 2 runs simulated the extracted ring core (read from each run's cells.spice).

## vccd_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 1.0923 | counts | tt_vccd_high level=1.5 | 1.0923 | 1.0923 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_high level=1.5 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 76 | ps | tt_vccd_high level=1.5 | 76 | 76 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 76 | ps | tt_vccd_high level=1.5 | 76 | 76 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_high level=1.5 | 1.09235 | counts | schematic |
| held_false_counts | tt_vccd_high level=1.5 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_high level=1.5 | 76.0 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_high level=1.5 | 76.0 | ps | schematic |

2 of 2 runs simulated the extracted ring core (read from each run's cells.spice).

## middle_levels

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 2.468 | counts | ss_cold level=1.65 | 0.52781 | 2.468 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 161.94 | ps | ss_cold level=1.65 | -31.622 | 161.94 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 161.94 | ps | ss_cold level=1.65 | -31.622 | 161.94 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt level=1.65 | 0.619371 | counts | schematic |
| pulsed_vs_continuous | tt level=1.8 | 2.13228 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.65 | 2.46802 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.8 | 0.527814 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.65 | 0.732824 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.8 | 1.41 | counts | schematic |
| gating_pulse_error_1v50 | tt level=1.65 | -31.622 | ps | schematic |
| gating_pulse_error_1v50 | tt level=1.8 | 85.9291 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.65 | 161.937 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.8 | 25.4016 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.65 | 30.9921 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.8 | 49.9606 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.65 | -31.622 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.8 | 85.9291 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.65 | 161.937 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.8 | 25.4016 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.65 | 30.9921 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.8 | 49.9606 | ps | schematic |

6 of 6 runs simulated the extracted ring core (read from each run's cells.spice).
