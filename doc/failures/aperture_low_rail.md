# Per-pulse aperture error at the low end of the rail

In the first cut the gating testbench (128 pulses of 4 ns against one 512 ns window, schematic) gave +10.3 ps a pulse at vring 1.95 V and +54.8 ps at 1.50 V (tt), and about +80 ps at 1.50 V (ss_cold), against 20 ps at every level and corner. With the 10 ps step that the testbench now uses, a short copy of it (32 pulses) read +69.4 ps at 1.50 V and +12.7 ps at 1.95 V, tt.

Probing at 1.50 V, tt, showed enable high for 3974 ps while enable_b was low for 4024 ps. The enable line's PMOS driver and the transmission gate that makes enable_b were hvt devices, which lose more drive than the NMOS as vring falls. Moving xdr_p2 and xdr_p3 to standard-threshold PMOS (xdr_p2 6 um, xdr_p3 3 um, xdr_n3 1.5 um) brought the two widths within 9 ps of each other at every level at tt. The error hardly moved (+76.5 ps at 1.50 V), so most of it is not in the lines. The pulsed ring gains phase over a continuous one in every hold, far more at low vring.

vring recovery turned out small. The continuous ring's drop was 3.5 mV at 1.50 V and 6 mV at 1.95 V (tt), and 7.6 mV at 1.95 V (ff_hot), which with a path time constant under 0.3 ns is worth a few ps a pulse, so the decoupling was left as it is.

We now delay the window start with the hvt pull-up xen_p1 narrowed from 1.4 to 1.03 um, which delays most at low vring, and set the window end with xen_n1 and xen_n2 at 2.1 um (from 3 um). The trim is steep at ss_cold and 1.50 V (a 0.1 um change of xen_p1 moved the error there by about 50 ps in the short copy), so it sits between the tt and ss_cold ends of the low rail.

Per-pulse error after the change, gating testbench (128 pulses), schematic, in ps:

| vring | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1.50 V | +17.2 | -11.5 | +11.2 |
| 1.65 V | +9.6 | not run | not run |
| 1.80 V | +2.9 | not run | not run |
| 1.95 V | -1.7 | -22.4 | +8.9 |

The ss_cold case at 1.95 V still misses 20 ps, and the spread between it and tt at 1.50 V is about 40 ps, so the trim alone cannot close it. The short mismatch copy at 1.50 V, tt, also spreads far wider than the corners (see the gating mismatch testbench).
