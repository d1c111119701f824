# elast_logic on sky130hd, run from the project root through flow/flow.mk
export DESIGN_NAME = elast_flow
export PLATFORM = sky130hd

export VERILOG_FILES = $(ELAST_ROOT)/flow/elast_flow.sv \
    $(ELAST_ROOT)/rtl/ripple_counter.sv $(ELAST_ROOT)/rtl/elast_logic.sv
export SDC_FILE = $(ELAST_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Repair every corner that STA signs off, not only the typical one. Bit 0's
# clock to Q_N is slowest at the cold slow corner.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow cold fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export PRE_FLOORPLAN_TCL = $(ELAST_ROOT)/flow/keep_kit_cells.tcl

# Timing repair after the tree moves to the hook, which adds the ripple clocks first
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ELAST_ROOT)/flow/post_cts.tcl
