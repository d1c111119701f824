# elast_logic through the stock ORFS flow on sky130hd

FLOW_BUILD := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/elast_flow/base
FLOW_SOURCES := flow/elast_flow.sv flow/config.mk flow/constraint.sdc flow/keep_kit_cells.tcl flow/post_cts.tcl $(LOGIC_RTL)
OPENROAD ?= openroad

# One thread, so the flow takes one of CI's cores like any other run
ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) \
    WORK_HOME=$(abspath $(FLOW_BUILD)) ELAST_ROOT=$(CURDIR) NUM_CORES=1

.PHONY: flow flow-sta flow-bench

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES) flow/flow.mk
	@rm -rf $(FLOW_BUILD)
	@mkdir -p $(FLOW_BUILD)
	@$(ORFS) finish > $(FLOW_BUILD)/flow.log 2>&1 || \
	    { tail -n 40 $(FLOW_BUILD)/flow.log; echo "flow failed, see $(FLOW_BUILD)/flow.log"; exit 1; }

# elast_logic is cut from the routed top and timed against its own constraints.
# Each design gets the kit's maximum and minimum parasitics, and STA loads one
# Liberty corner at a time: both slow corners with the maximum, the fast one with
# the minimum.
FLOW_DESIGNS := elast_flow elast_logic
FLOW_LIBERTY := ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95
FLOW_TCL = FLOW_BUILD=$(FLOW_BUILD) FLOW_RESULTS=$(FLOW_RESULTS) $(OPENROAD) -no_init -exit

flow-sta: flow
	@$(FLOW_TCL) flow/logic_netlist.tcl > $(FLOW_BUILD)/logic_netlist.log 2>&1 || \
	    { tail -n 20 $(FLOW_BUILD)/logic_netlist.log; echo "cutting elast_logic out failed"; exit 1; }
	@for design in $(FLOW_DESIGNS); do for rc in max min; do \
	    FLOW_DESIGN=$$design FLOW_RC=$$rc $(FLOW_TCL) flow/extract.tcl \
	        > $(FLOW_BUILD)/extract_$${design}_$$rc.log 2>&1 || \
	        { tail -n 20 $(FLOW_BUILD)/extract_$${design}_$$rc.log; echo "extraction failed for $$design ($$rc)"; exit 1; }; \
	done; done
	@for design in $(FLOW_DESIGNS); do for corner in $(FLOW_LIBERTY); do \
	    FLOW_DESIGN=$$design FLOW_CORNER=$$corner $(FLOW_TCL) flow/sta.tcl \
	        > $(FLOW_BUILD)/sta_$${design}_$$corner.log 2>&1 || \
	        { tail -n 20 $(FLOW_BUILD)/sta_$${design}_$$corner.log; echo "STA failed for $$design at $$corner"; exit 1; }; \
	done; done

# From scratch, then the figures from the flow's own reports
flow-bench:
	@rm -rf $(FLOW_BUILD)
	@$(MAKE) --no-print-directory flow-sta
	@$(PYTHON) flow/flow_reports.py $(FLOW_BUILD)
