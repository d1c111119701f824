# Half-count correction of the wrong size

The host reader added half a count to every read, which assumes that the first counted edge comes a whole period after the ring starts. In the first cut it came about a third of a period in. A read of running time T then counts T/P - p + 1/2 on average for a start phase p, so with p near 0.3 every read came out about 0.7 count high (about 6 mV at 1.70 V, tt), and every static and droop error of the first cut was positive.

The ring bench now prints the start phase at each level, from enable's 50 % point to the first rising edge at the count buffer output, in periods taken from the steady edges that follow. The schematic gives 0.32 to 0.37 at every corner, level and both temperature ends. The host takes the start phase as a parameter of the read, with 0.34 as its default, and corrects by p - 1/2. We kept the count buffer on the same held node, because moving it would not remove the spread over levels and corners, and the correction now follows the measured phase instead.

Note that the figure includes the count buffer's delay after its Schmitt stage trips, which is when an edge is committed to the count. A hand run at 1.65 V, tt, put that delay at 0.16 ns, about 0.03 of a period.
