# Run time bought with looser simulation

With the five count buffers every run that places the ring took about twice as long, and the droop and model runs passed half their 15-minute limit in a clean-clone sign-off. Looser simulation settings were tried on single runs at tt, each against the same deck with its own settings, in the sign-off's ngspice set-up. A setting was kept only where the figures it moved stayed within what the deck's own comment allows.

Kept:
- KLU on ring, threshold, loop and creep: a fifth off ring and threshold with no figure moved past its sixth digit, a tenth off loop with the same margins and settling, 23 % off creep with the hold creep moved from 0.113 to 0.126 counts (limit 0.3).
- Each pulse train of the model on a ring of its own in place of both trains in one run: 28 % off at 1.50 V and 39 % at 1.95 V, per-pulse error moved by +2.4 and -2.0 ps.

Tried and dropped, because the figure moved more than the time saved was worth:
- taps with device bypass: 19 % faster, tap errors moved by up to 1.3 mV (sample 1), where two runs of the deck differ by nothing.
- the model's pulse runs at the default trtol: 35 % faster, per-pulse error moved by 11 ps at 1.95 V.
- gating with steps of up to 500 ps in the gaps: per-pulse error 6 ps lower at 1.50 V, and no faster at 1.95 V.
- droop with steps of up to 1 ns: a quarter fewer time points but hardly faster, since the gaps are cheap, and the 15 ns droop read moved by 5 mV.
- cal16 with steps of up to 1 ns: 6 % faster, static read moved by 1.6 mV. Gear integration made it slower.

What is left is the ring itself: in droop most of the time goes into the 64-cycle calibration windows, where the ring runs without a break. The droop run took 8.8 and 7.3 minutes in two clean-clone CI runs with the rest of CI beside it, about half its limit, and the model's tt run 6.6 and 7.5 minutes; the README writes both down as open.

## Droop after the path B driver

With the path B driver in place the droop run took 8.4 minutes in the clean-clone sign-off of c91b797, and 496 s by hand with one other run beside it. We ran the sign-off's droop deck of that run at tt by hand, four at a time, with the step cap changed, and against a tighter reference (reltol 2e-3, vntol 10 uV, abstol 1e-11, no device bypass, steps of up to 100 ps). The reads are the host's errors in mV, static read first, then the droop reads at 0, 5, 10 and 15 ns.

| Setting | Run time (s) | Reads (mV) |
|---|---|---|
| reference | 1310 | -6.33, +10.06, -2.59, -7.03, -5.18 |
| sign-off, steps of up to 200 ps | 496 | -6.28, +6.45, +0.28, -7.21, -6.84 |
| steps of up to 100 ps | 604 | -8.11, +1.78, -2.87, -5.84, -8.11 |
| steps of up to 500 ps | 543 | -4.20, +5.16, +1.02, -5.24, -17.43 |
| steps of up to 1 ns | 496 | +9.15, -27.18, +0.48, -5.65, -6.75 |

No cap made the run shorter. Between the reads the step is set by the 50 MHz clock's edges and the breakpoints of the sources rather than by the cap, and during calibration by the ring. The sign-off setting stays within 3.6 mV of the reference, and the other caps do not, so it is kept. The same deck also moved by up to 3.3 mV with the path B driver taken out, and by up to 2.9 mV between the sequencer before and after the counter clear moved by a cycle. Neither change touches the read path, so a droop figure carries a simulation spread of a few mV at reltol 1e-2, which the table does not cancel. The droop run stays above half its limit on this machine, and we found no setting that shortens it.
