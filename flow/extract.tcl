# Parasitics of one routed design with the kit's minimum or maximum OpenRCX rules
set build $::env(FLOW_BUILD)
set design $::env(FLOW_DESIGN)
set rc $::env(FLOW_RC)
array set design_db [list elast_flow $::env(FLOW_RESULTS)/6_final.odb elast_logic $build/elast_logic.odb]

read_db $design_db($design)
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.$rc.calibre
write_spef $build/${design}_$rc.spef
