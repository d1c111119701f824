* elast: analog IP with its logic-side ports
.include path_b_driver.spice

.subckt elast vdda vccd vss vmon vref ibias aperture cal_run meas_armed ring_preset ring_run
+ path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3 window count_reset_b count_q0 vring vcal
+ rst_n logic_rst_n phase0 phase1 phase2 phase3 phase4

* level shifters, vccd to vdda
xshift_path_a path_a_en path_a_on path_a_off vccd vdda vss level_shifter
xshift_path_b path_b_en path_b_on path_b_off vccd vdda vss level_shifter
xshift_regulator reg_en reg_on reg_off vccd vdda vss level_shifter
xshift_tap0 tap_en0 tap0 tap0_off vccd vdda vss level_shifter
xshift_tap1 tap_en1 tap1 tap1_off vccd vdda vss level_shifter
xshift_tap2 tap_en2 tap2 tap2_off vccd vdda vss level_shifter
xshift_tap3 tap_en3 tap3 tap3_off vccd vdda vss level_shifter

* path B closes slowly
xdrive_path_b path_b_on path_b_gate vdda vss path_b_driver

* calibration rail
xregulator vcal vref ibias reg_on reg_off tap0 tap1 tap2 tap3 vdda vss regulator

* ring and its count buffers
xring vmon vcal vring vdda vccd vss aperture cal_run meas_armed ring_preset ring_run path_a_on path_b_gate
+ ring_clock phase0 phase1 phase2 phase3 phase4 ring_readout

* calibration window gate and counter bit 0, kit cells
xwindow ring_clock window vss vss vccd vccd gated_clock sky130_fd_sc_hd__dlclkp_1
xbit0 gated_clock bit0_b count_reset_b vss vss vccd vccd count_q0 bit0_b sky130_fd_sc_hd__dfrbp_1

* vdda-present detector
* The logic runs from vccd and would calibrate an unpowered ring if vdda came late, so
* its reset is held until vdda is up. vdda_mid sits at about vdda/2 between two equal
* diodes, and the sense device turns on at about two thresholds of vdda (1.6 to 2.2 V over
* the corners). The diodes take about 1.3 uA from vdda at 3.6 V and nothing below the
* threshold, and the pull-up takes under 1 uA from vccd once vdda is up.
xvdda_top vdda vdda vdda_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the divider current
xvdda_bottom vdda_mid vdda_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xvdda_top
xvdda_sense vdda_low vdda_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the pull-up once on
xvdda_pull1 vdda_pull1 vss vccd vccd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, under 1 uA
xvdda_pull2 vdda_pull2 vss vdda_pull1 vccd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xvdda_pull1
xvdda_pull3 vdda_low vss vdda_pull2 vccd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xvdda_pull1
xreset_gate vdda_low rst_n vss vss vccd vccd logic_rst_n sky130_fd_sc_hd__and2b_1

* estimated wire loads
cwire_vdda_mid vdda_mid vss 2f
cwire_vdda_low vdda_low vss 5f
cwire_logic_rst_n logic_rst_n vss 5f
cwire_ring_clock ring_clock vss 5f
cwire_gated_clock gated_clock vss 5f
cwire_count_q0 count_q0 vss 10f
.ends
