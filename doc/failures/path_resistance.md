# Rail path resistance at the slow corner

The first rail paths used two pfet_g5v0d10v5 of 100 um width each. With vmon at 1.50 V, ss and -40 C, the gate overdrive of these thick-oxide devices is only about 0.4 V, and a DC run with 200 uA drawn from vring gave 542 ohm for the pair against the 300 ohm limit.

We doubled both devices to 200 um (20 fingers) in path A and path B alike, which gives 248 ohm in the same run. The vring MIM capacitor was then cut from 25 x 25 um to 22 x 22 um, so that the path resistance times the decoupling stays near 0.27 ns at the high capacitor corner.
