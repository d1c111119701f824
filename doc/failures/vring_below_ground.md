# vring below ground when path B turns on

With both rail paths off, vring floats. When path B then turns on with vring discharged, path_b_gate falls from vdda and couples through the 400 um of path PMOS into vring. A hand deck of the ring core with both level shifters, vmon at 1.8 V and vcal held at 0 through 20 ohm (schematic, tt) gave -0.19 V on vring when path B turned on and -0.18 V when it turned off again, which forward-biases the junctions of the ring's wells.

We added a clamp of two g5v0d10v5 NMOS in series (xcl_a on gate_a, xcl_b on path_b_gate, 10 um each) from vring to vss, which conducts only while both paths are off. In the same deck the dip is now -0.12 V with vcal at 0 and -0.04 V with vcal at 1.5 V, and vring sits at 0 V instead of floating. The clamp lets go once path_b_gate falls below its threshold, and with vcal at 0 path B does not conduct yet, so the rest of the gate edge still couples into vring. Clamps of 40 um gave -0.11 V, so width alone does not close this case.

## Whole circuit

The cal16 testbench (schematic) still missed both rows with the clamp. vring dipped to -0.134 V at tt, -0.097 V at ss_cold and -0.161 V at ff_hot when path B turned on, because the sequencer enabled the regulator and path B at the same clock edge, so vcal was still at 0. It peaked at 2.030 V at tt, 2.044 V at ss_cold and 2.005 V at ff_hot when path B turned off after the 1.95 V tap. There the regulator was still on, so vring was at 1.95 V and floated once path B let go, and the rest of the rising gate edge lifted it before the clamp could pull it down.

We tried the order of the sequencer in a hand deck of the elast subcircuit (level shifters, regulator, ring core and count buffer, logic pins driven through 50 ohm with 100 ps edges, vmon at 1.70 V through 1 ohm, schematic):

| Order | tt | ss_cold | ff_hot |
|---|---|---|---|
| path B with the regulator (as before), lowest vring at path B on | -0.133 V | | |
| path B 60 ns after the regulator | | -0.041 V | -0.039 V |
| path B 100 ns after the regulator | -0.035 V | -0.039 V | -0.026 V |
| regulator off 20 ns after path B off (as before), highest vring | 2.027 V | | |
| regulator off with path B off | 1.954 V | | |
| regulator off 20 ns before path B off | 1.945 V | 1.946 V | 1.943 V |

With the regulator off first, the vcal clear pulls vring down through path B, so path B opens with vring near ground and its gate edge only lifts vring by tens of millivolts. The last figure is the running level at the 1.95 V tap, with no overshoot after path B opens.

## Fix

The sequencer now enables the regulator at clock edge 2 and closes path B, with cal_run and ring_run, five cycles later at edge 7. In the hand deck vcal had reached 1.30 V at ss_cold by then (1.49 V at tt), so path B conducts as soon as its gate falls past the clamp's threshold. At the end of calibration reg_en and tap_en fall one cycle before path B opens (edge 167 of a 16-cycle calibration). The windows, stores and cal_done keep their cycles. The ring core and the level shifters are unchanged.

cal16 after the change (schematic):

| Corner | Lowest vring | Highest vring | Path B on | static_read_16 |
|---|---|---|---|---|
| tt | -0.053 V | 1.947 V | -0.035 V | +4.7 mV |
| ss_cold | -0.042 V | 1.947 V | -0.039 V | -2.6 mV |
| ff_hot | -0.065 V | 1.957 V | -0.026 V | +9.9 mV |

The lowest figure at tt and ff_hot now comes when path A turns on (it was -0.054 V and -0.066 V there before the change). The highest is the ripple of the running ring at the 1.95 V tap. The loop testbench follows the new order, with path B and cal_run 100 ns after the enable. Its worst settling is 407 ns at tt, 448 ns at ss_cold (444 ns before the change) and 343 ns at ff_hot, against 500 ns.

A reset during the 1.95 V tap still drops reg_en and path_b_en together. That is the "regulator off with path B off" case above (1.954 V at tt). The loop testbench contains such a reset, and its highest vring over the whole run is 1.949 V at tt, 1.950 V at ss_cold and 1.958 V at ff_hot.
