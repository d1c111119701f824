* feedback string for the calibration rail with its tap mux

* fb is the selected tap, sel0 to sel3 are one-hot at vdda swing (1.50, 1.65, 1.80, 1.95 V)
.subckt tap_string vcal fb sel0 sel1 sel2 sel3 vss

* string, 49 kohm of res_high_po_2p85 (40 uA at 1.95 V), 4650 um2 of body in 36 unit positions of two in parallel
* Each resistor is its own instance, so each draws its own mismatch. Lengths are set per
* segment for exact ratios with the head resistance of every unit included.
xlow1a vss low_1 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow1b vss low_1 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow2a low_1 low_2 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow2b low_1 low_2 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow3a low_2 low_3 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow3b low_2 low_3 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow4a low_3 low_4 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow4b low_3 low_4 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow5a low_4 low_5 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow5b low_4 low_5 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow6a low_5 low_6 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow6b low_5 low_6 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow7a low_6 low_7 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow7b low_6 low_7 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow8a low_7 low_8 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow8b low_7 low_8 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow9a low_8 low_9 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow9b low_8 low_9 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow10a low_9 low_10 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow10b low_9 low_10 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow11a low_10 low_11 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow11b low_10 low_11 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow12a low_11 low_12 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow12b low_11 low_12 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow13a low_12 low_13 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow13b low_12 low_13 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow14a low_13 low_14 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow14b low_13 low_14 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow15a low_14 low_15 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow15b low_14 low_15 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow16a low_15 low_16 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow16b low_15 low_16 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow17a low_16 low_17 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow17b low_16 low_17 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow18a low_17 low_18 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow18b low_17 low_18 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow19a low_18 low_19 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow19b low_18 low_19 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow20a low_19 low_20 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow20b low_19 low_20 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow21a low_20 low_21 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow21b low_20 low_21 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow22a low_21 tap3 vss sky130_fd_pr__res_high_po_2p85 l=22.81
xlow22b low_21 tap3 vss sky130_fd_pr__res_high_po_2p85 l=22.81

xstep31a tap3 step3_1 vss sky130_fd_pr__res_high_po_2p85 l=20.8
xstep31b tap3 step3_1 vss sky130_fd_pr__res_high_po_2p85 l=20.8
xstep32a step3_1 tap2 vss sky130_fd_pr__res_high_po_2p85 l=20.8
xstep32b step3_1 tap2 vss sky130_fd_pr__res_high_po_2p85 l=20.8

xstep21a tap2 step2_1 vss sky130_fd_pr__res_high_po_2p85 l=24.82
xstep21b tap2 step2_1 vss sky130_fd_pr__res_high_po_2p85 l=24.82
xstep22a step2_1 tap1 vss sky130_fd_pr__res_high_po_2p85 l=24.82
xstep22b step2_1 tap1 vss sky130_fd_pr__res_high_po_2p85 l=24.82

xstep11a tap1 step1_1 vss sky130_fd_pr__res_high_po_2p85 l=19.6
xstep11b tap1 step1_1 vss sky130_fd_pr__res_high_po_2p85 l=19.6
xstep12a step1_1 step1_2 vss sky130_fd_pr__res_high_po_2p85 l=19.6
xstep12b step1_1 step1_2 vss sky130_fd_pr__res_high_po_2p85 l=19.6
xstep13a step1_2 tap0 vss sky130_fd_pr__res_high_po_2p85 l=19.6
xstep13b step1_2 tap0 vss sky130_fd_pr__res_high_po_2p85 l=19.6

xhigh1a tap0 high_1 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh1b tap0 high_1 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh2a high_1 high_2 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh2b high_1 high_2 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh3a high_2 high_3 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh3b high_2 high_3 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh4a high_3 high_4 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh4b high_3 high_4 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh5a high_4 high_5 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh5b high_4 high_5 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh6a high_5 high_6 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh6b high_5 high_6 vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh7a high_6 vcal vss sky130_fd_pr__res_high_po_2p85 l=23.33
xhigh7b high_6 vcal vss sky130_fd_pr__res_high_po_2p85 l=23.33

* feed-forward capacitor, 1.57 pF
* It cancels the pole of the tap impedance with the 400 um2 pair's gate capacitance, and a
* little more at the 1.50 V tap, whose top resistance is the smallest. A larger one slows the
* tap steps (top resistance times the capacitor).
xlead vcal fb sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* tap switches, no DC current
xswitch0 tap0 sel0 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch1 tap1 sel1 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch2 tap2 sel2 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch3 tap3 sel3 fb vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_fb fb vss 20f
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f

.ends tap_string
