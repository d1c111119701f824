# Final timing of one design at one Liberty corner, on the routed layout and that corner's parasitics
set design $::env(FLOW_DESIGN)
set corner $::env(FLOW_CORNER)
set build $::env(FLOW_BUILD)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set corner_rc {ss_100C_1v60 max ss_n40C_1v60 max ff_n40C_1v95 min}
array set design_db [list elast_flow $::env(FLOW_RESULTS)/6_final.odb elast_logic $build/elast_logic.odb]
array set design_sdc {elast_flow flow/constraint.sdc elast_logic rtl/elast_logic.sdc}
set rc $corner_rc($corner)

read_liberty $kit_lib/sky130_fd_sc_hd__$corner.lib
read_db $design_db($design)
read_spef $build/${design}_$rc.spef
set ::clock_tree_built 1
read_sdc $design_sdc($design)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "design $design"
puts "corner $corner"
puts "parasitics $rc"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
if {$design eq "elast_flow"} {
  report_checks -path_delay max -to [get_pins count_bit0/D] -format full_clock_expanded -digits 3
  report_checks -path_delay min -to [get_pins count_bit0/D] -format full_clock_expanded -digits 3
}

# Pulse width, slew and load
# sky130hd sets no fanout limit, in its Liberty or in the platform, so there is
# no fanout check to report.
foreach check {min_pulse_width max_slew max_capacitance} {
  puts "check $check"
  report_check_types -$check -digits 3 -no_line_splits
}

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
