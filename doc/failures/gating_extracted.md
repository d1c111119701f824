# Per-pulse error on the extracted ring core

The aperture trim was first set on the schematic, with 1 fF of estimated wiring on every ring node. On the capacitance-only extraction of the drawn core the pulsed ring gained far more per pulse. The gating testbench (128 pulses of 4 ns against a 512 ns window) read +170 ps a pulse at vring 1.50 V and +70 ps at 1.95 V at tt, and the drawn ring ran at 8.85 ns against 6.40 ns on the schematic at 1.50 V.

## Cause

We edited the extracted netlist of a short copy of the testbench (32 pulses, tt, 1.50 V, +179 ps) and removed one group of capacitors at a time:

| Capacitors removed | Per-pulse error (ps) |
|---|---|
| none | +179 |
| coupling across each hold gate (0.58 to 0.64 fF) | +124 |
| every signal net's capacitance to ground | -7 |
| ground capacitance of the enable logic only | +240 |
| ground capacitance of the ring nodes only | -66 |
| ground capacitance of the held nodes only | +143 |
| ground capacitance of the stage outputs only | +40 |

Most of the error comes from the stage outputs (2.2 fF each, 6.6 fF on out4, which closes the ring). While the hold gates are off, each stage output keeps moving to the level that its held input sets. When the gates close again, that charge is shared with the next held node, so the ring jumps ahead by a part of a stage delay in every hold. The jump scales with the stage delay, so the error in ps is largest at the low end of the rail.

The same short copy at tt with the temperature at 125 C and -40 C read +32 and +67 ps. At tt and 27 C the 4 ns pulses move the held phase by 0.45 of a period each time, which spreads the holds over every phase. At 125 C the step is 0.49 of a period, so the holds fall on two phases only. The gain per hold depends on the held phase, which makes single corners read the error low or high.

## Trim on the extracted core

The window start is delayed by the pull-up xen_p1. In the short copy at tt the first trials read:

| xen_p1 W/L (um) | 1.50 V (ps) | 1.95 V (ps) |
|---|---|---|
| 1.03 / 0.15 (schematic trim) | +179 | not run |
| 0.70 / 0.15 | +16 | -37 |
| 0.55 / 0.15 | -147 | -115 |
| 1.03 / 0.20 | +23 | +21 |
| 1.03 / 0.30 | -423 | -114 |
| 1.03 / 0.45 | -598 | -232 |

A longer channel follows the ring's own long-channel stages better over the rail than a narrower device. The whole testbench at every corner then gave, in ps a pulse (count difference in brackets):

| xen_p1 W/L (um) | vring | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1.03 / 0.15 | 1.50 V | +170 (2.44) | not run | +10 (0.20) |
| 1.03 / 0.15 | 1.95 V | +70 (2.09) | -8 (0.21) | not run |
| 1.03 / 0.20 | 1.50 V | +20 (0.29) | no result, ring too slow for the old stop time | +10 (0.19) |
| 1.03 / 0.20 | 1.95 V | +13 (0.39) | -87 (2.28) | +30 (0.98) |
| 1.03 / 0.19 | 1.50 V | +79 (1.14) | +71 (0.69) | +10 (0.19) |
| 1.03 / 0.19 | 1.95 V | +26 (0.79) | -56 (1.48) | +38 (1.24) |

We kept 1.03/0.19 um, which holds the count difference to 1.5 counts at every corner against the limit of 3 and gives the smallest worst per-pulse error. Between tt and ss_cold at 1.95 V the error still spreads by 80 to 100 ps for every trim we tried, so no start delay can hold 12 ps at 1.95 V and 20 ps at 1.50 V at every corner. Probing at ss_cold showed the enable lines 30 ps narrower than at tt, and the rest of the spread is the smaller gain per hold at ss_cold.

Closing these rows needs far less capacitance on the stage outputs, for example each stage drain sharing its diffusion with the next hold gate, or stages gated in their own supply path so that the output is the held node. Both change the ring core and its layout and are not done yet.

`make crossings` on the extracted core with this trim found the largest errors away from the sign-off corners: +121.9 ps at 1.50 V and +90.7 ps at 1.95 V at ff, -40 C with both supplies low, where 128 pulses and one window differ by 3.38 counts against the specification's 3, and +161.9 ps at ss_cold and 1.65 V.
