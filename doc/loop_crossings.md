# Regulator loop at the crossings

Written by `make loop-crossings` (crossings/report.py) from its own runs. Each section lists every row that its benches reached, met or not. The status and view columns are signoff's, which names every view of this configuration schematic, so each section counts the runs whose cell netlists held the extracted ring core.

## loop_crossings

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulator phase margin, ring halted | at least 50 | 55.915 | deg | ff_hot | 55.915 | 63.864 | met on the schematic |
| Regulator phase margin, ring running | at least 50 | 62.232 | deg | ff_3v6_cold | 62.232 | 67.188 | met on the schematic |
| Regulator start-up and tap-step settling to within 2 mV, the worst of enable and each tap step | at most 500 | 489 | ns | ss_hot | 246 | 489 | met on the schematic |
| Lowest vring from a reset during the 1.95 V tap, released at once, through the restart and path B closing again | at least -0.1 | -0.063982 | V | ss_3v6_cold | -0.063982 | -0.01289 | met on the schematic |

Each run:

| Row | Run | Value | Unit | View |
|---|---|---|---|---|
| phase_margin_idle | tt_3v0_cold | 61.6373 | deg | schematic |
| phase_margin_idle | tt_3v0_hot | 60.3105 | deg | schematic |
| phase_margin_idle | tt_3v6_cold | 60.9403 | deg | schematic |
| phase_margin_idle | tt_3v6_hot | 59.7147 | deg | schematic |
| phase_margin_idle | ss_cold | 63.8635 | deg | schematic |
| phase_margin_idle | ss_hot | 63.2306 | deg | schematic |
| phase_margin_idle | ss_3v6_cold | 63.2006 | deg | schematic |
| phase_margin_idle | ss_3v6_hot | 62.6441 | deg | schematic |
| phase_margin_idle | ff_cold_low | 58.9813 | deg | schematic |
| phase_margin_idle | ff_3v0_hot | 56.3478 | deg | schematic |
| phase_margin_idle | ff_3v6_cold | 58.3506 | deg | schematic |
| phase_margin_idle | ff_hot | 55.915 | deg | schematic |
| phase_margin_running | tt_3v0_cold | 64.5847 | deg | schematic |
| phase_margin_running | tt_3v0_hot | 66.0353 | deg | schematic |
| phase_margin_running | tt_3v6_cold | 62.5515 | deg | schematic |
| phase_margin_running | tt_3v6_hot | 64.8241 | deg | schematic |
| phase_margin_running | ss_cold | 64.8447 | deg | schematic |
| phase_margin_running | ss_hot | 67.1875 | deg | schematic |
| phase_margin_running | ss_3v6_cold | 62.7388 | deg | schematic |
| phase_margin_running | ss_3v6_hot | 66.0331 | deg | schematic |
| phase_margin_running | ff_cold_low | 63.5503 | deg | schematic |
| phase_margin_running | ff_3v0_hot | 65.032 | deg | schematic |
| phase_margin_running | ff_3v6_cold | 62.2323 | deg | schematic |
| phase_margin_running | ff_hot | 63.8009 | deg | schematic |
| regulator_settling | tt_3v0_cold | 372.0 | ns | schematic |
| regulator_settling | tt_3v0_hot | 457.0 | ns | schematic |
| regulator_settling | tt_3v6_cold | 250.0 | ns | schematic |
| regulator_settling | tt_3v6_hot | 451.0 | ns | schematic |
| regulator_settling | ss_cold | 428.0 | ns | schematic |
| regulator_settling | ss_hot | 489.0 | ns | schematic |
| regulator_settling | ss_3v6_cold | 277.0 | ns | schematic |
| regulator_settling | ss_3v6_hot | 486.0 | ns | schematic |
| regulator_settling | ff_cold_low | 288.0 | ns | schematic |
| regulator_settling | ff_3v0_hot | 384.0 | ns | schematic |
| regulator_settling | ff_3v6_cold | 246.0 | ns | schematic |
| regulator_settling | ff_hot | 379.0 | ns | schematic |
| vring_restart_min | tt_3v0_cold | -0.0552056 | V | schematic |
| vring_restart_min | tt_3v0_hot | -0.0161642 | V | schematic |
| vring_restart_min | tt_3v6_cold | -0.0610223 | V | schematic |
| vring_restart_min | tt_3v6_hot | -0.0195788 | V | schematic |
| vring_restart_min | ss_cold | -0.0590255 | V | schematic |
| vring_restart_min | ss_hot | -0.0230469 | V | schematic |
| vring_restart_min | ss_3v6_cold | -0.0639823 | V | schematic |
| vring_restart_min | ss_3v6_hot | -0.0262991 | V | schematic |
| vring_restart_min | ff_cold_low | -0.0500659 | V | schematic |
| vring_restart_min | ff_3v0_hot | -0.0128905 | V | schematic |
| vring_restart_min | ff_3v6_cold | -0.0560276 | V | schematic |
| vring_restart_min | ff_hot | -0.0162123 | V | schematic |

12 of 12 runs simulated the extracted ring core (read from each run's cells.spice).
