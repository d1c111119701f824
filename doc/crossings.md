# Crossings

Written by `make crossings` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not, and each status names its view. A run that sets its own rail level judges both per-pulse rows at that level, so read each per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).

## corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.90963 | counts | ff_cold_low | 0.12078 | 0.90963 | met on the schematic |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 | 400.49 | MHz | ff_rc_high temp=-40 | 244.43 | 400.49 | met on the schematic |
| Regulator phase margin, ring halted | at least 50 | 54.558 | deg | ss_rc_low | 54.558 | 66.652 | met on the schematic |
| Regulator phase margin, ring running | at least 50 | 53.965 | deg | ss_rc_low | 53.965 | 64.697 | met on the schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 | 479 | ns | ss_hot | 309 | 479 | met on the schematic |
| 16-cycle calibration done, from reset release | at most 3.5 | 3.4801 | us | ss_rc_low | 3.4801 | 3.4801 | met on the schematic |
| Static 1.70 V read after a 16-cycle calibration | at least -45, at most 45 | 9.917 | mV | ff_rc_high | -2.211 | 9.917 | met on the schematic |
| Calibration-mode power from the analog supply | at most 1.4 | 0.5369 | mW | ff_rc_high | 0.39124 | 0.5369 | met on the schematic |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 | 0.022364 | uA | ff_rc_high | 0.001464 | 0.022364 | met on the schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 | 0.0014517 | uA | ss_hot | 0.00072683 | 0.0014517 | met on the schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 | 0 | shifters | ss_hot | 0 | 0 | met on the schematic |
| Lowest vring over every power-sequence case | at least -0.1 | -1.4953e-08 | V | ss_rc_low | -1.4953e-08 | 1.1663e-77 | met on the schematic |
| Highest vring over every power-sequence case | at most 1.98 | 1.174 | V | ss_hot | 1.0234 | 1.174 | met on the schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 | -0.14563 | V | ff_rc_high | -0.14563 | -0.10883 | missed on the schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 | 2.0443 | V | ss_rc_low | 2.0062 | 2.0443 | missed on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | ss_hot | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 72.701 | ps | ff_cold_low level=1.5 | -10.764 | 72.701 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -22.496 | ps | ss_rc_low level=1.95 | -22.496 | 17.992 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | ss_hot | 0.120782 | counts | schematic |
| pulsed_vs_continuous | ff_cold_low | 0.909634 | counts | schematic |
| pulsed_vs_continuous | ff_rc_high | 0.389575 | counts | schematic |
| pulsed_vs_continuous | ss_rc_low | 0.805015 | counts | schematic |
| ring_frequency | ss_hot temp=-40 | 281.594 | MHz | schematic |
| ring_frequency | ss_hot temp=125 | 244.434 | MHz | schematic |
| ring_frequency | ff_cold_low temp=-40 | 397.99 | MHz | schematic |
| ring_frequency | ff_cold_low temp=125 | 340.068 | MHz | schematic |
| ring_frequency | ff_rc_high temp=-40 | 400.49 | MHz | schematic |
| ring_frequency | ff_rc_high temp=125 | 342.935 | MHz | schematic |
| ring_frequency | ss_rc_low temp=-40 | 281.608 | MHz | schematic |
| ring_frequency | ss_rc_low temp=125 | 244.435 | MHz | schematic |
| phase_margin_idle | ss_hot | 58.667 | deg | schematic |
| phase_margin_idle | ff_cold_low | 56.378 | deg | schematic |
| phase_margin_idle | ff_rc_high | 66.652 | deg | schematic |
| phase_margin_idle | ss_rc_low | 54.558 | deg | schematic |
| phase_margin_running | ss_hot | 57.812 | deg | schematic |
| phase_margin_running | ff_cold_low | 54.433 | deg | schematic |
| phase_margin_running | ff_rc_high | 64.697 | deg | schematic |
| phase_margin_running | ss_rc_low | 53.965 | deg | schematic |
| regulator_settling | ss_hot | 479.0 | ns | schematic |
| regulator_settling | ff_cold_low | 312.0 | ns | schematic |
| regulator_settling | ff_rc_high | 471.0 | ns | schematic |
| regulator_settling | ss_rc_low | 309.0 | ns | schematic |
| calibration_time_16 | ss_hot | 3.4800899 | us | schematic |
| calibration_time_16 | ff_cold_low | 3.4800899 | us | schematic |
| calibration_time_16 | ff_rc_high | 3.4800899 | us | schematic |
| calibration_time_16 | ss_rc_low | 3.48009 | us | schematic |
| static_read_16 | ss_hot | -2.211 | mV | schematic |
| static_read_16 | ff_cold_low | -1.489 | mV | schematic |
| static_read_16 | ff_rc_high | 9.917 | mV | schematic |
| static_read_16 | ss_rc_low | 3.632 | mV | schematic |
| calibration_power | ss_hot | 0.3912402 | mW | schematic |
| calibration_power | ff_cold_low | 0.4936236 | mW | schematic |
| calibration_power | ff_rc_high | 0.53689752 | mW | schematic |
| calibration_power | ss_rc_low | 0.4419789 | mW | schematic |
| power_sequence_vmon_current | ss_hot | 0.0107783 | uA | schematic |
| power_sequence_vmon_current | ff_cold_low | 0.00654732 | uA | schematic |
| power_sequence_vmon_current | ff_rc_high | 0.0223644 | uA | schematic |
| power_sequence_vmon_current | ss_rc_low | 0.00146402 | uA | schematic |
| power_sequence_vdda_current | ss_hot | 0.00145171 | uA | schematic |
| power_sequence_vdda_current | ff_cold_low | 0.000960095 | uA | schematic |
| power_sequence_vdda_current | ff_rc_high | 0.0013686 | uA | schematic |
| power_sequence_vdda_current | ss_rc_low | 0.00072683 | uA | schematic |
| power_sequence_shifters | ss_hot | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_cold_low | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_rc_high | 0.0 | shifters | schematic |
| power_sequence_shifters | ss_rc_low | 0.0 | shifters | schematic |
| power_sequence_vring_min | ss_hot | -1.91663e-18 | V | schematic |
| power_sequence_vring_min | ff_cold_low | 1.16626e-77 | V | schematic |
| power_sequence_vring_min | ff_rc_high | -3.48019e-19 | V | schematic |
| power_sequence_vring_min | ss_rc_low | -1.49532e-08 | V | schematic |
| power_sequence_vring_peak | ss_hot | 1.17401 | V | schematic |
| power_sequence_vring_peak | ff_cold_low | 1.02342 | V | schematic |
| power_sequence_vring_peak | ff_rc_high | 1.04534 | V | schematic |
| power_sequence_vring_peak | ss_rc_low | 1.11175 | V | schematic |
| vring_min_modes | ss_hot | -0.1260794 | V | schematic |
| vring_min_modes | ff_cold_low | -0.1198225 | V | schematic |
| vring_min_modes | ff_rc_high | -0.1456259 | V | schematic |
| vring_min_modes | ss_rc_low | -0.1088274 | V | schematic |
| vring_peak_modes | ss_hot | 2.008474 | V | schematic |
| vring_peak_modes | ff_cold_low | 2.033173 | V | schematic |
| vring_peak_modes | ff_rc_high | 2.006174 | V | schematic |
| vring_peak_modes | ss_rc_low | 2.044275 | V | schematic |
| held_false_counts | ss_hot | 0.0 | counts | schematic |
| held_false_counts | ff_cold_low | 0.0 | counts | schematic |
| held_false_counts | ff_rc_high | 0.0 | counts | schematic |
| held_false_counts | ss_rc_low | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | ss_hot level=1.5 | 4.68504 | ps | schematic |
| gating_pulse_error_1v50 | ff_cold_low level=1.5 | 72.7008 | ps | schematic |
| gating_pulse_error_1v50 | ff_rc_high level=1.5 | 11.2913 | ps | schematic |
| gating_pulse_error_1v50 | ss_rc_low level=1.5 | -10.7638 | ps | schematic |
| gating_pulse_error_1v95 | ss_hot level=1.95 | -3.88976 | ps | schematic |
| gating_pulse_error_1v95 | ff_cold_low level=1.95 | 17.9921 | ps | schematic |
| gating_pulse_error_1v95 | ff_rc_high level=1.95 | 8.94488 | ps | schematic |
| gating_pulse_error_1v95 | ss_rc_low level=1.95 | -22.4961 | ps | schematic |

## vccd_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.71429 | counts | tt_vccd_low level=1.95 | 0.71429 | 0.71429 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_low level=1.95 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | -17.244 | ps | tt_vccd_low level=1.95 | -17.244 | -17.244 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -17.244 | ps | tt_vccd_low level=1.95 | -17.244 | -17.244 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_low level=1.95 | 0.714286 | counts | schematic |
| held_false_counts | tt_vccd_low level=1.95 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_low level=1.95 | -17.2441 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_low level=1.95 | -17.2441 | ps | schematic |

## vccd_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.60585 | counts | tt_vccd_high level=1.5 | 0.60585 | 0.60585 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_high level=1.5 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 30.488 | ps | tt_vccd_high level=1.5 | 30.488 | 30.488 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 30.488 | ps | tt_vccd_high level=1.5 | 30.488 | 30.488 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_high level=1.5 | 0.605852 | counts | schematic |
| held_false_counts | tt_vccd_high level=1.5 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_high level=1.5 | 30.4882 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_high level=1.5 | 30.4882 | ps | schematic |

## middle_levels

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 1.2026 | counts | ff_hot level=1.8 | 0.0013501 | 1.2026 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 31.835 | ps | ff_hot level=1.8 | -7.0472 | 31.835 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 31.835 | ps | ff_hot level=1.8 | -7.0472 | 31.835 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt level=1.65 | 0.257969 | counts | schematic |
| pulsed_vs_continuous | tt level=1.8 | 0.0968427 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.65 | 0.0195065 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.8 | 0.00135014 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.65 | 0.225214 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.8 | 1.20256 | counts | schematic |
| gating_pulse_error_1v50 | tt level=1.65 | 9.62205 | ps | schematic |
| gating_pulse_error_1v50 | tt level=1.8 | 2.87402 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.65 | -0.92126 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.8 | -0.0472441 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.65 | -7.04724 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.8 | 31.8346 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.65 | 9.62205 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.8 | 2.87402 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.65 | -0.92126 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.8 | -0.0472441 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.65 | -7.04724 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.8 | 31.8346 | ps | schematic |
