# Short apertures lost in the enable gate

The threshold testbench steps the held ring through the count buffer's threshold with 64 short apertures. On the extracted ring core, after the aperture trim was moved to a longer xen_p1, 300 ps apertures did not move the ring at all at ss_cold (0 counted edges in the clean-clone sign-off of commit 54d2e1c), so the bench gave no figure. At ss_cold the enable gate shortens every aperture by about 100 ps (probe of the gating testbench at 1.95 V), and a pulse of a few hundred ps no longer gets through the two NAND levels and the line drivers with enough swing to open the hold gates.

500 ps apertures passed at the three sign-off corners, but `make crossings` then found 2 counted edges at ss, 125 C, and 1 at tt with vring 1.50 V and vccd 1.98 V, where 3 to 4 were due. The testbench now uses 1 ns apertures, which step the ring a tenth to a fifth of a period at a time. They gave 11, 13 and 14 counted edges at ss_cold, tt and ff_hot, 10 at ss and 125 C, and 8 at tt with vring 1.50 V and vccd 1.98 V, with no false count in any run (extracted). The logic port table now asks for apertures of at least 1 ns.
