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

# One corner loaded at a time
flow-sta: flow
	@for corner in slow fast; do \
	    FLOW_CORNER=$$corner FLOW_RESULTS=$(FLOW_RESULTS) $(OPENROAD) -no_init -exit flow/sta.tcl \
	        > $(FLOW_BUILD)/sta_$$corner.log 2>&1 || \
	        { tail -n 20 $(FLOW_BUILD)/sta_$$corner.log; echo "STA failed at $$corner"; exit 1; }; \
	done

# From scratch, then the figures from the flow's own reports
flow-bench:
	@rm -rf $(FLOW_BUILD)
	@$(MAKE) --no-print-directory flow-sta
	@$(PYTHON) flow/flow_reports.py $(FLOW_BUILD)
