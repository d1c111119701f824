# 300 ps apertures lost at ss_cold

The threshold testbench steps the held ring through the count buffer's threshold with 64 apertures of 300 ps. On the extracted ring core, after the aperture trim was moved to a longer xen_p1, the ring did not move at all at ss_cold (0 counted edges in the clean-clone sign-off of commit 54d2e1c), so the bench gave no figure. At ss_cold the enable gate shortens every aperture by about 100 ps (probe of the gating testbench at 1.95 V), and a 300 ps pulse no longer gets through the two NAND levels and the line drivers with enough swing to open the hold gates.

The testbench now uses 500 ps apertures, which still step the ring about a tenth of a period at a time. It gave 6, 7 and 8 counted edges and no false counts at ss_cold, tt and ff_hot (extracted). Apertures shorter than about 0.5 ns are not counted reliably, and the logic port table now gives 0.5 ns as the shortest aperture.
