# Ring core and count buffer layouts, written by Magic from the scripts in layout/

MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_BUILD := build/layout
LAYOUT_CELLS := ring_core count_buffer

.PHONY: layout layout-png

# The scripts take about a second each, so every call redraws both cells. Magic exits
# with 0 even when a script fails, so the old GDS is removed first and must come back.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	@for cell in $(LAYOUT_CELLS); do \
	    rm -f $(LAYOUT_BUILD)/$$cell.gds; \
	    echo "layout: Magic draws $$cell from layout/$$cell.tcl (a few seconds), log in $(LAYOUT_BUILD)/$$cell.log"; \
	    $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/$$cell.tcl \
	        < /dev/null > $(LAYOUT_BUILD)/$$cell.log 2>&1; \
	    if grep -q "^Error" $(LAYOUT_BUILD)/$$cell.log || ! test -s $(LAYOUT_BUILD)/$$cell.gds; then \
	        grep "^Error" $(LAYOUT_BUILD)/$$cell.log; \
	        echo "layout/$$cell.tcl failed, see $(LAYOUT_BUILD)/$$cell.log"; exit 1; \
	    fi; \
	done

layout-png: layout
	$(KLAYOUT_PYTHON) layout/snapshot.py $(LAYOUT_BUILD)/ring_core.gds doc/ring_core_layout.png
