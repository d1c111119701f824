# Per-pulse error read low with a 20 ps step

The gating testbench ran its transient with a 20 ps step. A short copy of it (32 pulses of 4 ns against a 128 ns window, schematic, tt) gave +55.7 ps a pulse at vring 1.50 V with that step, +69.4 ps with a 10 ps step and +70.6 ps with 5 ps. At 1.95 V the 20 ps and 10 ps steps gave +10.6 and +12.7 ps. The coarse step hid about 15 ps a pulse at the low end of the rail, most of the 20 ps budget.

Both gating testbenches now run with a 10 ps step, which agreed with the 5 ps run within 1.2 ps. The long gating run takes about twice as long as before.
