# Wire load of the first ring core layout

The first layout put all 59 devices of the ring core in one row of 161 um, each in its own tap ring, and wired every net through shared metal3 channels above and below the row, with metal4 jumpers between them. It was DRC-clean and matched LVS, but the capacitance-only extraction gave 9.5 to 14.9 fF on the held nodes, 6.6 to 9.0 fF on the stage outputs, 26 fF on enable and 24 fF on enable_b, where the schematic estimates 1 fF and 4 fF. The extracted ring ran at about half the schematic's frequency (period 6.03 ns against 2.92 ns at ff_hot, vring 1.95 V), and the gating bench on the extracted core gave 4.27 counts at ff_hot, against at most 3. Every net crossed a large part of the row to reach its channel track, and the channel wiring had grown into a small router.

The redraw places two rows that face a 2.6 um channel, NMOS below with their gates on top and PMOS above with their gates below, so that the gates of a column meet across the channel. Each ring stage is one column of hold gate, dummy load and stage. The held node stays on first metal inside its column, and each stage output runs on second metal to the hold gates of the next column. The hold gates face outwards, so enable runs on third metal under the NMOS row and enable_b over the PMOS row. Both lines cover the same span and never run side by side. The enable logic uses the same rows left of the ring, the paths and the path A driver sit above the ring in a vss guard ring, and the vring MIM capacitor sits over the enable logic.

The capacitance-only extraction of the redraw (signoff run of the compact configuration with drc, lvs and pex) gives the wiring loads below. Only out4 is long, because it closes the ring across all five columns. It runs on metal4 over the channel, above a vss line on metal3 that separates enable from enable_b (see the note on enable coupling in the redrawn ring core).

| Net | First layout (fF) | Redraw (fF) |
|---|---|---|
| hold0, hold1, hold2, hold4 | 9.5 to 14.9 | 3.4 to 3.6 |
| tap | 9.5 to 14.9 | 2.7 |
| out1, out2, out3 | 6.6 to 9.0 | 2.3 |
| out0 (NAND) | 6.6 to 9.0 | 3.6 |
| out4 | 6.6 to 9.0 | 6.1 |
| enable | 26 | 9.7 |
| enable_b | 24 | 8.7 |
| enable to enable_b | 1.0 | 0.2 |

The gating bench on the extracted redraw, with the count buffer drawn too, gives 2.17 counts at tt (+72 ps a pulse, period 4.24 ns), 0.91 at ff_hot (+28 ps, 3.88 ns) and 0.18 at ss_cold (-7 ps, 4.84 ns). The ring is still about a third slower than the schematic, whose wire estimates stay below the drawn loads, so the aperture trim must be made again on the extracted core.
