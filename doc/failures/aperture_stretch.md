# Aperture stretched by the enable gate

The first enable gate was one AOI stage (cal_run, ring_preset and meas_armed with aperture) followed by weak hold gate drivers. Its pull-up for a falling aperture ran through three PMOS in series, and enable rose with a 190 ps edge. In the gating testbench at tt and 1.95 V, 128 pulses of 4 ns gave 3.9 counts more than one 512 ns window, about 97 ps of extra ring time a pulse, so the row of 3 counts failed.

We split the gate into two NAND levels, so that each aperture edge passes exactly one series pair and one single device, and added a strong inverter before the hold gate lines. enable is one inverter after that node and enable_b an always-on transmission gate, so both lines switch together with edges near 50 ps. The remaining skew is trimmed with the PMOS of the second NAND.

A narrow NMOS pair at the aperture input made the error swing by 50 ps between tt and ss_cold, because at -40 C and vccd 1.62 V that pair has little overdrive on a vring supply of 1.95 V. The aperture pair is therefore kept wide (1.5 um) and the trim sits in a stage with full gate drive.
