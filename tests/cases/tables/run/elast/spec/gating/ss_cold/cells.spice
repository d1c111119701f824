* The cells of bench gating
* ring_core, extracted by Magic
.subckt ring_core vmon vcal vring vdda vss aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate tap
Cw204 vring vss 8.95877e-14
.ends ring_core

* count_buffer, extracted by Magic
.subckt count_buffer in out vring vccd vss
X2 restore schmitt vccd vccd sky130_fd_pr__pfet_01v8_hvt ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
.ends count_buffer
