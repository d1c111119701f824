* elast with its logic in d_cosim
.subckt elast_chip vdda vccd vss vmon vref ibias clk rst_n short_window aperture count_clear
+ table_select1 table_select0 cal_done
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ table_count11 table_count10 table_count9 table_count8 table_count7 table_count6
+ table_count5 table_count4 table_count3 table_count2 table_count1 table_count0 vring vcal
+ phase4 phase3 phase2 phase1 phase0
xanalog vdda vccd vss vmon vref ibias aperture cal_run meas_armed ring_preset ring_run
+ path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3 window count_reset_b count_q0 vring vcal
+ rst_n logic_rst_n phase0 phase1 phase2 phase3 phase4 elast
xlogic vccd vss clk logic_rst_n short_window aperture count_clear table_select1 table_select0 count_q0
+ cal_run meas_armed ring_preset ring_run path_a_en path_b_en reg_en tap_en0 tap_en1 tap_en2 tap_en3
+ window count_reset_b cal_done
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ table_count11 table_count10 table_count9 table_count8 table_count7 table_count6
+ table_count5 table_count4 table_count3 table_count2 table_count1 table_count0 elast_logic_cosim
.ends
