* elast_logic in d_cosim, with kit buffers on the outputs that drive analog blocks

* make cosim writes the model card below with the absolute path of the shared
* object, so the same line serves a plain run from the project root and a
* signoff run from its own folder. Bridge delays are set to 10 ps, because
* XSPICE bridges default to 1 ns.
.include build/logic/elast_logic_model.spice

.subckt elast_logic_cosim vccd vss clk rst_n short_window aperture count_clear
+ table_select1 table_select0 count_q0 cal_run meas_armed ring_preset ring_run
+ path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3 window count_reset_b
+ cal_done count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 table_count11 table_count10 table_count9 table_count8 table_count7
+ table_count6 table_count5 table_count4 table_count3 table_count2 table_count1
+ table_count0

* Inputs
ain [%vd(clk vss) %vd(rst_n vss) %vd(short_window vss) %vd(aperture vss)
+ %vd(count_clear vss) %vd(table_select1 vss) %vd(table_select0 vss) %vd(count_q0 vss)]
+ [d_clk d_rst_n d_short_window d_aperture d_count_clear d_table_select1
+ d_table_select0 d_count_q0] elast_logic_adc

* Logic
acore [d_clk d_rst_n d_short_window d_aperture d_count_clear d_table_select1
+ d_table_select0 d_count_q0]
+ [d_cal_run d_meas_armed d_ring_preset d_ring_run d_path_a_en d_path_b_en d_reg_en
+ d_tap_en0 d_tap_en1 d_tap_en2 d_tap_en3 d_window d_count_reset_b d_cal_done
+ d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4
+ d_count3 d_count2 d_count1 d_count0 d_table_count11 d_table_count10
+ d_table_count9 d_table_count8 d_table_count7 d_table_count6 d_table_count5
+ d_table_count4 d_table_count3 d_table_count2 d_table_count1 d_table_count0]
+ elast_logic_core

* Levels to analog blocks, through kit buffers
aout [d_cal_run d_meas_armed d_ring_preset d_ring_run d_path_a_en d_path_b_en
+ d_reg_en d_tap_en0 d_tap_en1 d_tap_en2 d_tap_en3 d_window d_count_reset_b]
+ [cal_run_a meas_armed_a ring_preset_a ring_run_a path_a_en_a path_b_en_a reg_en_a
+ tap_en0_a tap_en1_a tap_en2_a tap_en3_a window_a count_reset_b_a] elast_logic_dac
xcal_run cal_run_a vss vss vccd vccd cal_run sky130_fd_sc_hd__buf_2
xmeas_armed meas_armed_a vss vss vccd vccd meas_armed sky130_fd_sc_hd__buf_2
xring_preset ring_preset_a vss vss vccd vccd ring_preset sky130_fd_sc_hd__buf_2
xring_run ring_run_a vss vss vccd vccd ring_run sky130_fd_sc_hd__buf_2
xpath_a_en path_a_en_a vss vss vccd vccd path_a_en sky130_fd_sc_hd__buf_2
xpath_b_en path_b_en_a vss vss vccd vccd path_b_en sky130_fd_sc_hd__buf_2
xreg_en reg_en_a vss vss vccd vccd reg_en sky130_fd_sc_hd__buf_2
xtap_en0 tap_en0_a vss vss vccd vccd tap_en0 sky130_fd_sc_hd__buf_2
xtap_en1 tap_en1_a vss vss vccd vccd tap_en1 sky130_fd_sc_hd__buf_2
xtap_en2 tap_en2_a vss vss vccd vccd tap_en2 sky130_fd_sc_hd__buf_2
xtap_en3 tap_en3_a vss vss vccd vccd tap_en3 sky130_fd_sc_hd__buf_2
xwindow window_a vss vss vccd vccd window sky130_fd_sc_hd__buf_2
xcount_reset_b count_reset_b_a vss vss vccd vccd count_reset_b sky130_fd_sc_hd__buf_2

* Status and counts, read by the bench only
astatus [d_cal_done d_count11 d_count10 d_count9 d_count8 d_count7 d_count6
+ d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_table_count11
+ d_table_count10 d_table_count9 d_table_count8 d_table_count7 d_table_count6
+ d_table_count5 d_table_count4 d_table_count3 d_table_count2 d_table_count1
+ d_table_count0]
+ [cal_done count11 count10 count9 count8 count7 count6 count5 count4 count3 count2
+ count1 count0 table_count11 table_count10 table_count9 table_count8 table_count7
+ table_count6 table_count5 table_count4 table_count3 table_count2 table_count1
+ table_count0] elast_logic_dac

.model elast_logic_adc adc_bridge(in_low={vccd/2} in_high={vccd/2}
+ rise_delay=10p fall_delay=10p)
.model elast_logic_dac dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2}
+ t_rise=100p t_fall=100p)
.ends elast_logic_cosim
