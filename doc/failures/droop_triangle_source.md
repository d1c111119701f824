# Droop bench triangle held flat after its first ramp

**Symptom.** The first droop run gave the same rail reference (1.650 V) for the 10 ns and 15 ns delays, although the aperture mean there should be 1.680 V and 1.755 V.

**Cause.** The triangle was a PULSE source with rise and fall of 10 ns, zero pulse width and a 20 ns period. ngspice's PULSE with a zero width never runs the falling ramp, so the rail stepped down to 1.65 V and stayed there for the second half of each period. The 0 ns and 5 ns reads sit on the falling ramp and looked right.

**Fix.** The triangle is now a repeating PWL source (`pwl(0 0 10n -0.15 20n 0) td=9.4u r=0`). A short deck checked its value at 12 ns into a period (1.68 V) and the means over the 10 ns and 15 ns apertures (1.680 V and 1.755 V).
