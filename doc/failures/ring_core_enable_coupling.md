# Enable coupling in the redrawn ring core

In the first compact redraw of the ring core, out4 closed the ring on a metal3 line through the channel, halfway between the enable line under the NMOS row and the enable_b line over the PMOS row. The extraction gave out4 1.2 fF to enable_b and 0.7 fF to enable, and the gating bench on the extracted core gave 3.15 counts at tt (+105 ps a pulse), against at most 3, while ff_hot gave 0.80 and ss_cold 0.09.

Moving out4 to metal4 cut its coupling to the two lines to 0.2 and 0.1 fF, but the metal3 line had also been screening enable from enable_b. Their coupling rose from 0.2 to 0.65 fF, and tt got worse (4.55 counts, +149 ps a pulse). Both lines switch at every aperture edge in opposite directions, so even a small coupling between them shifts the hold gates' switching.

We kept out4 on metal4 and added a vss line on metal3 between enable and enable_b along the ring, tied to the vss rail left of the ring. Coupling between the lines is back to 0.2 fF, out4 sees 0.17 fF of enable_b, and tt gives 2.17 counts (+72 ps a pulse). All three figures are from the gating bench on the extracted core at vring 1.95 V.
