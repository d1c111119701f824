# Calibration ran before vdda arrived

The sequencer runs from vccd and starts calibrating two cycles after rst_n rises, whatever vdda does. We ran the late_vdda bench (whole circuit, 16-cycle windows) with rst_n released at 200 ns and vdda held at 0 until 700 ns, then ramped to its corner value in 200 ns. At tt the sequencer raised reg_en and cal_run at 240 ns, with no supply on the regulator or the level shifters, and opened the tap 0 window at 740 ns, 140 ns before vdda reached 90 % of its level. cal_done rose at 3.66 us over a table whose first entry (56) had been counted on a rail still ramping. The static 1.70 V read still came out at +4.5 mV, because it only uses the middle entries, so the table check alone did not show the fault (schematic).

The port rule asks the system to hold rst_n low until vdda is valid, but nothing in the IP enforced it. We added a vdda-present detector to elast. Two equal diode-connected devices put about half of vdda on the gate of a sense device, which pulls a weak vccd pull-up low once vdda passes about two thresholds, and a kit and2b cell combines the result with rst_n ahead of the logic. The detector trips at 1.92 V at tt, 2.15 V at ss_cold and 1.63 V at ff_hot (DC sweep at each corner's vccd), below the 3.0 V minimum of vdda at every corner.

With the detector the sequencer starts 160 to 220 ns after vdda begins to rise, its first window opens after vdda is valid at tt, ss_cold and ff_hot, and the static read after the late calibration is within -0.1 to +11.9 mV (late_vdda bench, schematic). The detector does not watch vref or ibias, which come up with vdda in the intended system. We have not run slow vdda ramps. Each tap needs vdda above its level plus the pass device's drop before its window opens, so a vdda that lingers just above the threshold could still spoil the table, and the port rule stays in the datasheet.
