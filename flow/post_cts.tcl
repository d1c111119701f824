# Ripple clocks and timing repair once the tree is built
set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] constraint.sdc]
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
