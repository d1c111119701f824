# vring below ground when path B closes after a reset

The loop testbench resets the logic during the 1.95 V tap, releases it at once, enables the regulator again two cycles later and closes path B five cycles after that. In the clean-clone sign-off of 1638fd2 vring fell to -0.110 V at ss_cold, -0.108 V at tt and -0.093 V at ff_hot when path B closed again, against the -0.1 V of row vring_restart_min (extracted ring core, other blocks schematic). The first close after power-up in the same run, with the same gate edge and vcal at about the same 1.3 V, only went to -0.044 V at ss_cold.

## Cause

Each rail path is two PMOS in anti-series, with their sources and well on a common node (mid_b for path B). The reset opens path B while vcal and vring are still at 1.95 V. The path turns off once its gate has risen to within a threshold of them, and the rest of the 3 V gate edge lifts the floating mid_b through the gate capacitance. At ss_cold mid_b was left at 2.8 V, and it was still at 2.93 V when path B closed again 140 ns later. After power-up it sits at 0.37 V instead.

When path B closes, its gate fell from 2.5 to 0.5 V in about 2 ns (the level shifter's output stage into the 400 um of path gates) and dragged mid_b down by 1.7 V. Through the junction between mid_b's well and vring's drain diffusion, and the gate overlap, this pulled vring down faster than the ring core's clamp (two 10 um NMOS in series) could hold it. The clamp's lower device has path_b_gate on its gate, so it lets go at about 1.0 V on the gate, while path B only conducts once the gate is below vcal less a threshold, about 0.35 V with vcal at 1.33 V. Between those two levels vring floats. The lowest point came with the gate at 0.18 V, and vcal then charged vring through the path.

## Attempts

A slower fall gives the clamp and the path time to carry the coupled charge. We placed an inverter on vdda between the path B level shifter's true output and the path gate, with the opening PMOS as in the shifter (2 um, 0.5 um) and a narrow, long NMOS to close. Hand decks of the loop testbench at ss_cold (extracted ring core, the sign-off deck's netlist with the driver added):

| Closing NMOS | Restart close, 2.5 to 0.5 V | First close | Lowest vring, restart | Lowest vring, first close |
|---|---|---|---|---|
| none (level shifter alone) | about 2 ns | about 6 ns | -0.110 V | -0.044 V |
| 0.42 um, 2 um long | 12 ns | 41 ns | -0.058 V | -0.015 V |
| 0.42 um, 3 um long | 19 ns | 63 ns | -0.051 V | -0.012 V |
| 0.42 um, 4 um long | 25 ns | 86 ns | -0.046 V | -0.010 V |
| 0.42 um, 8 um long | 52 ns | 169 ns | -0.036 V | -0.006 V |

The first close is slower than the restart because the gate sees the full oxide capacitance to a low mid_b. Past 2 um the gain is small. With a slow edge mid_b follows the gate down through the gate capacitance, so the path never turns on early, and the charge coupled while the gate crosses from the clamp's threshold to the path's is the same at any speed. Only the clamp's and the path's subthreshold current grow with the time it takes.

The sequence cannot help much. The reset drops path_b_en together with every other output, so nothing in the order keeps mid_b from being lifted, and closing path B on a higher vcal only moves the path's turn-on level by the difference (0.17 V from 1.33 to 1.50 V). We did not simulate a sequence change.

## Fix

The path B driver (spice/path_b_driver.spice) with the 2 um long NMOS, placed in the IP after the path B level shifter and in the loop and taps testbenches. The ring core is unchanged. Loop testbench with the driver (extracted ring core, other blocks schematic):

| Corner | Lowest vring, restart | Restart close | First close | Worst settling | Phase margin idle, running |
|---|---|---|---|---|---|
| tt | -0.039 V (-0.108 V) | 14 ns | 38 ns | 404 ns (406 ns) | 64.2, 59.5 deg (63.4, 58.7) |
| ss_cold | -0.058 V (-0.110 V) | 12 ns | 41 ns | 444 ns (438 ns) | 63.1, 57.0 deg (62.4, 56.4) |
| ff_hot | -0.016 V (-0.093 V) | 19 ns | 35 ns | 313 ns (334 ns) | 77.9, 72.2 deg (76.7, 73.9) |

The figures in parentheses are from the same testbench without the driver, run on this machine, and they match the sign-off of 1638fd2.

The taps testbench now takes the same driver and the sequencer's order, with path B and the ring 100 ns after the regulator, so tap 0 runs 600 ns and each tap is averaged over its last 100 ns as before. The driver stands last in that deck, so every sample keeps the mismatch draw it had. Tap errors, mean plus and minus 3 sigma of 20 samples (schematic, extracted ring core), in the clean-clone sign-off of 1638fd2 and now:

| Corner | 1.50 V | 1.65 V | 1.80 V | 1.95 V |
|---|---|---|---|---|
| tt | -2.67 to +6.59, now -3.65 to +5.30 mV | -4.35 to +5.54, now -4.35 to +5.52 mV | -4.99 to +6.18, now -5.16 to +6.33 mV | -5.98 to +6.85, now -6.00 to +6.93 mV |
| ss_cold | -9.00 to +9.54, now -4.24 to +5.93 mV | -4.58 to +5.54, now -4.59 to +5.44 mV | -5.29 to +6.02, now -5.19 to +5.96 mV | -6.32 to +6.39, now -6.33 to +6.36 mV |
| ff_hot | -3.69 to +5.46, now -3.81 to +5.11 mV | -4.42 to +5.68, now -4.25 to +5.50 mV | -4.69 to +6.20, now -4.84 to +6.34 mV | -5.76 to +7.03, now -5.92 to +7.30 mV |

The 1.50 V tap moved most, and its spread at ss_cold fell from 3.1 to 1.7 mV sigma. This is probably vcal still settling at the end of the old 400 ns tap 0, which started the ring together with the regulator. We did not check it on a waveform.

In the whole circuit (cal16 at tt, schematic with the extracted ring core) vring now dips to -0.010 V when path B closes, against -0.036 V in the sign-off of 1638fd2. The other cal16 figures hardly moved: calibration done at 3.480 us, static read -4.93 mV (-4.53 mV), power 0.664 mW, lowest vring over every mode change -0.048 V (-0.048 V, at path A on) and highest 1.947 V (1.948 V). In power_sequence the highest vring with vccd held at 0 rose from 0.931 to 1.005 V at ss_cold and from 1.052 to 1.300 V at ff_hot (1.371 V at tt, which the sign-off does not run), against 1.98 V. The currents and the shifter count are unchanged.
