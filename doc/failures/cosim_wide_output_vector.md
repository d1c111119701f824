# d_cosim outputs above bit 31 stuck low

**Symptom.** With the model built by the stock Verilator shim that ships with ngspice, cal_run never rose in ngspice (peak 0 V over a 1 us run), while reg_en, which sits lower in the same output vector, behaved as expected.

**Cause.** elast_logic_cosim has one 38-bit output vector, so Verilator stores it in a 64-bit word. The shim tests and sets each bit with `1 << i` on a plain int. For i of 32 and above the shift is undefined, and on x86 it wraps to bit i - 32, so cal_run, meas_armed, ring_preset, ring_run, path_a_en and path_b_en read bits of table_count instead.

**Fix.** `make cosim` copies the shim into build/ with `1ULL << i` in place of `1 << i` and builds from that copy. With the fix the same run shows cal_run at 1.8 V. The 16- and 64-cycle calibrations in ngspice then store 48, 64, 80, 96 and 192, 256, 320, 384 counts for stand-in ring frequencies of 150, 200, 250 and 300 MHz.

Splitting the outputs into vectors of 32 bits or less would avoid the patch, but the generated model lists ports in its own order, so we keep one input and one output vector.
