# Final timing of elast_flow at one corner, on the routed design and its parasitics
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set corner_lib {slow ss_100C_1v60 fast ff_n40C_1v95}

read_liberty $kit_lib/sky130_fd_sc_hd__$corner_lib($corner).lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $corner"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -to [get_pins count_bit0/D] -format full_clock_expanded -digits 3
report_checks -path_delay min -to [get_pins count_bit0/D] -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
