# Crossings

Written by `make crossings` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not. The status and view columns are signoff's, which names every view of this configuration schematic, so each section counts the runs whose cell netlists held the extracted ring core. A run that sets its own rail level judges both per-pulse rows at that level, so read each per-pulse figure against the limit of its own level (20 ps at 1.50 V, 12 ps at 1.95 V).

## corners

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 1.9367 | counts | ss_hot | 0.90343 | 1.9367 | met on the schematic |
| Ring frequency with its rail at 1.95 V, at both ends of the temperature range | at most 500 | 313.15 | MHz | ff_rc_high temp=-40 | 193.41 | 313.15 | met on the schematic |
| Regulator phase margin, ring halted | at least 50 | 54.917 | deg | ss_rc_low | 54.917 | 75.328 | met on the schematic |
| Regulator phase margin, ring running | at least 50 | 53.657 | deg | ss_rc_low | 53.657 | 68.429 | met on the schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 | 477 | ns | ss_hot | 305 | 477 | met on the schematic |
| 16-cycle calibration done, from reset release | at most 3.5 | 3.4801 | us | ss_rc_low | 3.4801 | 3.4801 | met on the schematic |
| Static 1.70 V read after a 16-cycle calibration | at least -45, at most 45 | -11.988 | mV | ss_hot | -11.988 | 1.07 | met on the schematic |
| Calibration-mode power from the analog supply | at most 1.4 | 0.76384 | mW | ff_rc_high | 0.51282 | 0.76384 | met on the schematic |
| Current through the vmon pin, either way, with vdda, vccd or vmon held at 0 through 10 ohm and the others at their maximum | at most 10 | 0.025242 | uA | ff_rc_high | 0.001752 | 0.025242 | met on the schematic |
| Current through the vdda pin, either way, while vdda is held at 0 through 10 ohm with vccd and vmon at their maximum | at most 10 | 0.0016782 | uA | ss_hot | 0.0008899 | 0.0016782 | met on the schematic |
| Level shifters whose output is high while vccd is held at 0 through 10 ohm with vdda and vmon at their maximum | at most 0 | 0 | shifters | ss_hot | 0 | 0 | met on the schematic |
| Lowest vring over every power-sequence case | at least -0.1 | -6.9202e-08 | V | ss_rc_low | -6.9202e-08 | 1.4645e-19 | met on the schematic |
| Highest vring over every power-sequence case | at most 1.98 | 1.1757 | V | ss_hot | 0.98775 | 1.1757 | met on the schematic |
| Lowest vring over power-up in reset, path B on, path A on, a count clear and a reset in measurement mode (whole circuit) | at least -0.1 | -0.058282 | V | ff_rc_high | -0.058282 | -0.044682 | met on the schematic |
| Highest vring over the same mode changes (whole circuit) | at most 1.98 | 1.951 | V | ss_rc_low | 1.944 | 1.951 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | ss_hot | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 |  | ps |  |  |  | not measured |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -79.055 | ps | ss_hot | -79.055 | -26.299 | missed on the schematic |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 |  | codes |  |  |  | not measured |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | ss_hot | 0 | 0 | met on the schematic |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 |  | counts |  |  |  | not measured |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.1099 | counts | ff_rc_high | 0.0737 | 0.1099 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | ss_hot | 1.93673 | counts | schematic |
| pulsed_vs_continuous | ff_cold_low | 1.62745 | counts | schematic |
| pulsed_vs_continuous | ff_rc_high | 0.903435 | counts | schematic |
| pulsed_vs_continuous | ss_rc_low | 1.90029 | counts | schematic |
| ring_frequency | ss_hot temp=-40 | 220.422 | MHz | schematic |
| ring_frequency | ss_hot temp=125 | 193.41 | MHz | schematic |
| ring_frequency | ff_cold_low temp=-40 | 311.258 | MHz | schematic |
| ring_frequency | ff_cold_low temp=125 | 268.232 | MHz | schematic |
| ring_frequency | ff_rc_high temp=-40 | 313.149 | MHz | schematic |
| ring_frequency | ff_rc_high temp=125 | 270.488 | MHz | schematic |
| ring_frequency | ss_rc_low temp=-40 | 220.451 | MHz | schematic |
| ring_frequency | ss_rc_low temp=125 | 193.423 | MHz | schematic |
| phase_margin_idle | ss_hot | 58.92 | deg | schematic |
| phase_margin_idle | ff_cold_low | 61.003 | deg | schematic |
| phase_margin_idle | ff_rc_high | 75.328 | deg | schematic |
| phase_margin_idle | ss_rc_low | 54.917 | deg | schematic |
| phase_margin_running | ss_hot | 57.455 | deg | schematic |
| phase_margin_running | ff_cold_low | 56.614 | deg | schematic |
| phase_margin_running | ff_rc_high | 68.429 | deg | schematic |
| phase_margin_running | ss_rc_low | 53.657 | deg | schematic |
| regulator_settling | ss_hot | 477.0 | ns | schematic |
| regulator_settling | ff_cold_low | 305.0 | ns | schematic |
| regulator_settling | ff_rc_high | 460.0 | ns | schematic |
| regulator_settling | ss_rc_low | 322.0 | ns | schematic |
| calibration_time_16 | ss_hot | 3.4800899 | us | schematic |
| calibration_time_16 | ff_cold_low | 3.4800899 | us | schematic |
| calibration_time_16 | ff_rc_high | 3.4800899 | us | schematic |
| calibration_time_16 | ss_rc_low | 3.48009 | us | schematic |
| static_read_16 | ss_hot | -11.988 | mV | schematic |
| static_read_16 | ff_cold_low | -3.259 | mV | schematic |
| static_read_16 | ff_rc_high | 0.022 | mV | schematic |
| static_read_16 | ss_rc_low | 1.07 | mV | schematic |
| calibration_power | ss_hot | 0.5128155 | mW | schematic |
| calibration_power | ff_cold_low | 0.7045203 | mW | schematic |
| calibration_power | ff_rc_high | 0.76384224 | mW | schematic |
| calibration_power | ss_rc_low | 0.5800665 | mW | schematic |
| power_sequence_vmon_current | ss_hot | 0.012123 | uA | schematic |
| power_sequence_vmon_current | ff_cold_low | 0.00717475 | uA | schematic |
| power_sequence_vmon_current | ff_rc_high | 0.0252423 | uA | schematic |
| power_sequence_vmon_current | ss_rc_low | 0.001752 | uA | schematic |
| power_sequence_vdda_current | ss_hot | 0.00167818 | uA | schematic |
| power_sequence_vdda_current | ff_cold_low | 0.00110944 | uA | schematic |
| power_sequence_vdda_current | ff_rc_high | 0.00160992 | uA | schematic |
| power_sequence_vdda_current | ss_rc_low | 0.000889902 | uA | schematic |
| power_sequence_shifters | ss_hot | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_cold_low | 0.0 | shifters | schematic |
| power_sequence_shifters | ff_rc_high | 0.0 | shifters | schematic |
| power_sequence_shifters | ss_rc_low | 0.0 | shifters | schematic |
| power_sequence_vring_min | ss_hot | -6.20102e-19 | V | schematic |
| power_sequence_vring_min | ff_cold_low | 8.50523e-78 | V | schematic |
| power_sequence_vring_min | ff_rc_high | 1.46454e-19 | V | schematic |
| power_sequence_vring_min | ss_rc_low | -6.92021e-08 | V | schematic |
| power_sequence_vring_peak | ss_hot | 1.17572 | V | schematic |
| power_sequence_vring_peak | ff_cold_low | 0.987749 | V | schematic |
| power_sequence_vring_peak | ff_rc_high | 1.04604 | V | schematic |
| power_sequence_vring_peak | ss_rc_low | 1.02667 | V | schematic |
| vring_min_modes | ss_hot | -0.04927475 | V | schematic |
| vring_min_modes | ff_cold_low | -0.04468225 | V | schematic |
| vring_min_modes | ff_rc_high | -0.05828189 | V | schematic |
| vring_min_modes | ss_rc_low | -0.04883492 | V | schematic |
| vring_peak_modes | ss_hot | 1.943982 | V | schematic |
| vring_peak_modes | ff_cold_low | 1.948753 | V | schematic |
| vring_peak_modes | ff_rc_high | 1.949612 | V | schematic |
| vring_peak_modes | ss_rc_low | 1.950962 | V | schematic |
| held_false_counts | ss_hot | 0.0 | counts | schematic |
| held_false_counts | ff_cold_low | 0.0 | counts | schematic |
| held_false_counts | ff_rc_high | 0.0 | counts | schematic |
| held_false_counts | ss_rc_low | 0.0 | counts | schematic |
| gating_pulse_error_1v95 | ss_hot | -79.0551 | ps | schematic |
| gating_pulse_error_1v95 | ff_cold_low | -41.1732 | ps | schematic |
| gating_pulse_error_1v95 | ff_rc_high | -26.2992 | ps | schematic |
| gating_pulse_error_1v95 | ss_rc_low | -67.9764 | ps | schematic |
| gating_unplaced_codes_1v95 | ss_hot | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ff_cold_low | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ff_rc_high | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ss_rc_low | 0.0 | codes | schematic |
| gating_fine_count_error_1v95 | ss_hot | 0.0737 | counts | schematic |
| gating_fine_count_error_1v95 | ff_cold_low | 0.099 | counts | schematic |
| gating_fine_count_error_1v95 | ff_rc_high | 0.1099 | counts | schematic |
| gating_fine_count_error_1v95 | ss_rc_low | 0.078 | counts | schematic |

32 of 32 runs simulated the extracted ring core (read from each run's cells.spice).

Problems printed by the run:

```
gating ss_rc_low level=1.5: the post of bench gating exited with 1: ValueError: phase code [0.46251, 1.0, 0.0, 1.0, 0.0] is not five pin levels of 0 or 1; see build/crossings/corners/spec/gating/ss_rc_low_level_1.5/post.log
row gating_pulse_error_1v50, not measured: 1 of 4 runs gave no value: at ss_rc_low level=1.5, the post of bench gating exited with 1: ValueError: phase code [0.46251, 1.0, 0.0, 1.0, 0.0] is not five pin levels of 0 or 1; see build/crossings/corners/spec/gating/ss_rc_low_level_1.5/post.log
row gating_unplaced_codes_1v50, not measured: 1 of 4 runs gave no value: at ss_rc_low level=1.5, the post of bench gating exited with 1: ValueError: phase code [0.46251, 1.0, 0.0, 1.0, 0.0] is not five pin levels of 0 or 1; see build/crossings/corners/spec/gating/ss_rc_low_level_1.5/post.log
row gating_fine_count_error_1v50, not measured: 1 of 4 runs gave no value: at ss_rc_low level=1.5, the post of bench gating exited with 1: ValueError: phase code [0.46251, 1.0, 0.0, 1.0, 0.0] is not five pin levels of 0 or 1; see build/crossings/corners/spec/gating/ss_rc_low_level_1.5/post.log
```

## vccd_low

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.14456 | counts | tt_vccd_low level=1.95 | 0.14456 | 0.14456 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_low level=1.95 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 4.5748 | ps | tt_vccd_low level=1.95 | 4.5748 | 4.5748 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 4.5748 | ps | tt_vccd_low level=1.95 | 4.5748 | 4.5748 | met on the schematic |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt_vccd_low level=1.95 | 0 | 0 | met on the schematic |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt_vccd_low level=1.95 | 0 | 0 | met on the schematic |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.1539 | counts | tt_vccd_low level=1.95 | 0.1539 | 0.1539 | missed on the schematic |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.1539 | counts | tt_vccd_low level=1.95 | 0.1539 | 0.1539 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_low level=1.95 | 0.144563 | counts | schematic |
| held_false_counts | tt_vccd_low level=1.95 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_low level=1.95 | 4.5748 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_low level=1.95 | 4.5748 | ps | schematic |
| gating_unplaced_codes_1v50 | tt_vccd_low level=1.95 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | tt_vccd_low level=1.95 | 0.0 | codes | schematic |
| gating_fine_count_error_1v50 | tt_vccd_low level=1.95 | 0.1539 | counts | schematic |
| gating_fine_count_error_1v95 | tt_vccd_low level=1.95 | 0.1539 | counts | schematic |

2 of 2 runs simulated the extracted ring core (read from each run's cells.spice).

## vccd_high

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 0.040733 | counts | tt_vccd_high level=1.5 | 0.040733 | 0.040733 | met on the schematic |
| Counted edges while the ring is held, with the held phase stepped through the count buffer's threshold and vmon and vccd moving | at most 0 | 0 | counts | tt_vccd_high level=1.5 | 0 | 0 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | 2.6772 | ps | tt_vccd_high level=1.5 | 2.6772 | 2.6772 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | 2.6772 | ps | tt_vccd_high level=1.5 | 2.6772 | 2.6772 | met on the schematic |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt_vccd_high level=1.5 | 0 | 0 | met on the schematic |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt_vccd_high level=1.5 | 0 | 0 | met on the schematic |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.0787 | counts | tt_vccd_high level=1.5 | 0.0787 | 0.0787 | met on the schematic |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.0787 | counts | tt_vccd_high level=1.5 | 0.0787 | 0.0787 | met on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt_vccd_high level=1.5 | 0.0407332 | counts | schematic |
| held_false_counts | tt_vccd_high level=1.5 | 0.0 | counts | schematic |
| gating_pulse_error_1v50 | tt_vccd_high level=1.5 | 2.67717 | ps | schematic |
| gating_pulse_error_1v95 | tt_vccd_high level=1.5 | 2.67717 | ps | schematic |
| gating_unplaced_codes_1v50 | tt_vccd_high level=1.5 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | tt_vccd_high level=1.5 | 0.0 | codes | schematic |
| gating_fine_count_error_1v50 | tt_vccd_high level=1.5 | 0.0787 | counts | schematic |
| gating_fine_count_error_1v95 | tt_vccd_high level=1.5 | 0.0787 | counts | schematic |

2 of 2 runs simulated the extracted ring core (read from each run's cells.spice).

## middle_levels

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 128 enable pulses of 4 ns, 20 ns apart, against one continuous 512 ns window: count difference (ring core, extracted once drawn) | at most 3 | 1.4645 | counts | ss_cold level=1.65 | 0.016377 | 1.4645 | met on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.50 V: 128 pulses of 4 ns against one 512 ns window | at least -20, at most 20 | -89.992 | ps | ss_cold level=1.65 | -89.992 | -0.66142 | missed on the schematic |
| Per-pulse aperture error, pin to ring with vring recovery, vring 1.95 V: 128 pulses of 4 ns against one 512 ns window | at least -12, at most 12 | -89.992 | ps | ss_cold level=1.65 | -89.992 | -0.66142 | missed on the schematic |
| Held codes of the pulsed ring at vring 1.50 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt level=1.65 | 0 | 0 | met on the schematic |
| Held codes of the pulsed ring at vring 1.95 V, read at the phase pins in each of its 128 gaps, that the host cannot place | at most 0 | 0 | codes | tt level=1.65 | 0 | 0 | met on the schematic |
| Host's fine count of the pulsed ring at vring 1.50 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.1423 | counts | ss_cold level=1.8 | 0.081 | 0.1423 | missed on the schematic |
| Host's fine count of the pulsed ring at vring 1.95 V at the end of its train, less the bench's count and fraction of a cycle at resume | at least -0.1, at most 0.1 | 0.1423 | counts | ss_cold level=1.8 | 0.081 | 0.1423 | missed on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| pulsed_vs_continuous | tt level=1.65 | 0.696163 | counts | schematic |
| pulsed_vs_continuous | tt level=1.8 | 1.19616 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.65 | 1.46451 | counts | schematic |
| pulsed_vs_continuous | ss_cold level=1.8 | 1.3012 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.65 | 0.0163775 | counts | schematic |
| pulsed_vs_continuous | ff_hot level=1.8 | 0.554183 | counts | schematic |
| gating_pulse_error_1v50 | tt level=1.65 | -33.5748 | ps | schematic |
| gating_pulse_error_1v50 | tt level=1.8 | -45.6142 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.65 | -89.9921 | ps | schematic |
| gating_pulse_error_1v50 | ss_cold level=1.8 | -58.6772 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.65 | -0.661417 | ps | schematic |
| gating_pulse_error_1v50 | ff_hot level=1.8 | -18.7244 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.65 | -33.5748 | ps | schematic |
| gating_pulse_error_1v95 | tt level=1.8 | -45.6142 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.65 | -89.9921 | ps | schematic |
| gating_pulse_error_1v95 | ss_cold level=1.8 | -58.6772 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.65 | -0.661417 | ps | schematic |
| gating_pulse_error_1v95 | ff_hot level=1.8 | -18.7244 | ps | schematic |
| gating_unplaced_codes_1v50 | tt level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v50 | tt level=1.8 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v50 | ss_cold level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v50 | ss_cold level=1.8 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v50 | ff_hot level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v50 | ff_hot level=1.8 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | tt level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | tt level=1.8 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ss_cold level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ss_cold level=1.8 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ff_hot level=1.65 | 0.0 | codes | schematic |
| gating_unplaced_codes_1v95 | ff_hot level=1.8 | 0.0 | codes | schematic |
| gating_fine_count_error_1v50 | tt level=1.65 | 0.142 | counts | schematic |
| gating_fine_count_error_1v50 | tt level=1.8 | 0.0941 | counts | schematic |
| gating_fine_count_error_1v50 | ss_cold level=1.65 | 0.081 | counts | schematic |
| gating_fine_count_error_1v50 | ss_cold level=1.8 | 0.1423 | counts | schematic |
| gating_fine_count_error_1v50 | ff_hot level=1.65 | 0.0949 | counts | schematic |
| gating_fine_count_error_1v50 | ff_hot level=1.8 | 0.0891 | counts | schematic |
| gating_fine_count_error_1v95 | tt level=1.65 | 0.142 | counts | schematic |
| gating_fine_count_error_1v95 | tt level=1.8 | 0.0941 | counts | schematic |
| gating_fine_count_error_1v95 | ss_cold level=1.65 | 0.081 | counts | schematic |
| gating_fine_count_error_1v95 | ss_cold level=1.8 | 0.1423 | counts | schematic |
| gating_fine_count_error_1v95 | ff_hot level=1.65 | 0.0949 | counts | schematic |
| gating_fine_count_error_1v95 | ff_hot level=1.8 | 0.0891 | counts | schematic |

6 of 6 runs simulated the extracted ring core (read from each run's cells.spice).
