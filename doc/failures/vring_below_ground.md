# vring below ground when path B turns on

With both rail paths off, vring floats. When path B then turns on with vring discharged, path_b_gate falls from vdda and couples through the 400 um of path PMOS into vring. A hand deck of the ring core with both level shifters, vmon at 1.8 V and vcal held at 0 through 20 ohm (schematic, tt) gave -0.19 V on vring when path B turned on and -0.18 V when it turned off again, which forward-biases the junctions of the ring's wells.

We added a clamp of two g5v0d10v5 NMOS in series (xcl_a on gate_a, xcl_b on path_b_gate, 10 um each) from vring to vss, which conducts only while both paths are off. In the same deck the dip is now -0.12 V with vcal at 0 and -0.04 V with vcal at 1.5 V, and vring sits at 0 V instead of floating. The clamp lets go once path_b_gate falls below its threshold, and with vcal at 0 path B does not conduct yet, so the rest of the gate edge still couples into vring. Clamps of 40 um gave -0.11 V, so width alone does not close this case.

Note that the clamp also discharges vring in the clock between path B off and path A on, so path A recharges about 1.2 pF from vmon when it closes (1.9 mA peak in the same deck).
