* elast: analog IP with its logic-side ports
.subckt elast vdda vccd vss vmon vref ibias aperture cal_run meas_armed ring_preset ring_run
+ path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3 window count_reset_b count_q0 vring vcal

* level shifters, vccd to vdda
xshift_path_a path_a_en path_a_on path_a_off vccd vdda vss level_shifter
xshift_path_b path_b_en path_b_on path_b_gate vccd vdda vss level_shifter
xshift_regulator reg_en reg_on reg_off vccd vdda vss level_shifter
xshift_tap0 tap_en0 tap0 tap0_off vccd vdda vss level_shifter
xshift_tap1 tap_en1 tap1 tap1_off vccd vdda vss level_shifter
xshift_tap2 tap_en2 tap2 tap2_off vccd vdda vss level_shifter
xshift_tap3 tap_en3 tap3 tap3_off vccd vdda vss level_shifter

* calibration rail
xregulator vcal vref ibias reg_on reg_off tap0 tap1 tap2 tap3 vdda vss regulator

* ring and count buffer
xring vmon vcal vring vdda vss aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate tap ring_core
xbuffer tap ring_clock vring vccd vss count_buffer

* calibration window gate and counter bit 0, kit cells
xwindow ring_clock window vss vss vccd vccd gated_clock sky130_fd_sc_hd__dlclkp_1
xbit0 gated_clock bit0_b count_reset_b vss vss vccd vccd count_q0 bit0_b sky130_fd_sc_hd__dfrbp_1

* estimated wire loads
cwire_ring_clock ring_clock vss 5f
cwire_gated_clock gated_clock vss 5f
cwire_count_q0 count_q0 vss 10f
.ends
