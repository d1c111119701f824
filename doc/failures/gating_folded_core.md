# Per-pulse error on the folded ring core

The ring core was redrawn so that each stage's drains share their diffusion with the next hold gate, and the five slices were folded in the order 0, 4, 1, 3, 2. The capacitance-only extraction now puts 0.55 fF of wiring on out1 to out4 and 0.95 fF on out0 (the NAND, whose second PMOS drain reaches the strap on local interconnect), against 2.3 to 6.1 fF before. The held nodes carry 1.8 to 2.0 fF each, and every one of them now also drives a count buffer.

The window start was then trimmed again on the new extraction. None of the trims below met all six per-pulse rows, so the note keeps every attempt.

## Attempts

Every figure is the gating testbench (128 pulses of 4 ns against one 512 ns window) on the extracted ring core and count buffers, in ps a pulse, with the count difference in brackets where the run gave it. xap_n is the width of xap_n1 and xap_n2, and the xen_p1 column gives its W/L in um.

| Run | xap_n | xen_p1 | tt 1.50 V | ss_cold 1.50 V | ff_hot 1.50 V | tt 1.95 V | ss_cold 1.95 V | ff_hot 1.95 V |
|---|---|---|---|---|---|---|---|---|
| step1 (unfolded core, buffers on every held node) | 1.5 | 1.03 / 0.19 | -55 (0.71) | -34 (0.31) | +76 (1.29) | +8 (0.22) | +3 (0.06) | +47 (1.39) |
| t0 | 1.5 | 1.03 / 0.19 | -101 (1.53) | -172 (1.79) | -31 (0.61) | -14 (0.43) | -92 (2.57) | -13 (0.46) |
| tA, tAf, tA95 | 1.5 | 1.03 / 0.15 | -8 (0.13) | +37 (0.38) | -4 (0.08) | -2 (0.07) | -67 (1.87) | -25 (0.85) |
| tB | 1.5 | 1.03 / 0.16 | not run | +37 (0.38) | not run | not run | not run | not run |
| tC | 3 | 1.03 / 0.15 | not run | +55 (0.58) | not run | +0.5 (0.02) | -16 (0.45) | not run |
| tD | 3.5 | 1.03 / 0.17 | +25 (0.38) | +55 (0.58) | not run | not run | not run | not run |
| tD | 3.5 | 1.03 / 0.18 | not run | +42 (0.44) | not run | not run | not run | not run |
| tE | 4 | 1.3 / 0.19 | not run | +56 (0.58) | not run | not run | not run | not run |
| tE | 4 | 1.45 / 0.19 | +177 (2.68) | not run | not run | not run | not run | not run |
| tE | 4 | 1.6 / 0.19 | not run | +204 (2.12) | not run | not run | not run | not run |
| tF | 4 | 1.19 / 0.19 | +48 (0.74) | +56 (0.58) | not run | not run | not run | not run |
| tG | 3 | 1.03 / 0.15 | +52 (0.79) | as tC | not run | as tC | as tC | not run |

## What the runs show

The hold gain fell with the stage output capacitance, so the old trim (1.03/0.19 um) now delays the window start far too much, most at ss_cold. At the shortest channel the rows at 1.50 V and tt and ff_hot are met, but ss_cold reads +37 ps at 1.50 V and -67 ps at 1.95 V.

The ss_cold error at 1.95 V comes from the first stage of the enable gate. The aperture swings only to vccd (1.62 V at ss_cold), while the rest of the gate runs from vring, so at vring 1.95 V the series pull-down of armed_n is the slow edge, and it only slows the window start. Widening xap_n1 and xap_n2 from 1.5 to 3 um moved ss_cold at 1.95 V from -67 to -16 ps and tt at 1.95 V by only 3 ps, but it also moved both corners at 1.50 V up (+18 ps at ss_cold and +60 ps at tt).

Note that xen_p1's length is not a smooth trim. The kit's hvt PMOS model changes bins at L = 0.18 um, and within the short bin (0.15 to 0.18 um) the length moved ss_cold at 1.50 V by only 13 ps, while 0.19 um moved it by -208 ps. The magic generator also draws lengths on a 0.01 um grid, so 0.155 um came out as 0.16 um and failed LVS against the schematic.

At ss_cold and 1.50 V the error stays near +55 ps over a wide range of trims (tC to tF), and then jumps to +204 or -172 ps. With a period of 12.2 ns, every 4 ns aperture moves the held phase by about a third of a period, so the holds fall on the same few phases, and a small change of the window start either keeps that pattern or moves to another one. The error at tt and 1.50 V moves far more with xap_n than we expected (+60 ps from 1.5 to 3 um), so the widening that fixes ss_cold at 1.95 V breaks tt at 1.50 V.

## Kept

We kept xap_n at 1.5 um and xen_p1 at 1.03/0.15 um (tA), the better of the two trims run at every corner (t0 is the other). It meets three of the six rows: -8, +37 and -4 ps at 1.50 V (tt, ss_cold, ff_hot), and -2, -67 and -25 ps at 1.95 V. Every count difference stays within 1.9 counts against 3. The mismatch testbench at tt and 1.50 V gave -25.1, +2.5 and +2.8 ps over its three fixed-seed samples, so that row is missed by its first sample. The ss_cold rows at both levels and ff_hot at 1.95 V are missed too.

## Still open

Closing ss_cold needs a window start that is early at vring 1.95 V and late at 1.50 V with vccd at 1.62 V. One way is an aperture input stage that restores the aperture to vring before the series pull-down, so that vccd no longer sets one edge only. That changes the enable gate and was not tried.

