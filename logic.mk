# elast_logic: d_cosim model for ngspice and the Icarus benches

LOGIC_RTL := rtl/ripple_counter.sv rtl/elast_logic.sv
LOGIC_BUILD := build/logic
COSIM_OBJ := $(LOGIC_BUILD)/cosim_obj
COSIM_SO := $(LOGIC_BUILD)/elast_logic.so
COSIM_MODEL := $(LOGIC_BUILD)/elast_logic_model.spice
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)

.PHONY: cosim logic-bench logic-reset

cosim: $(COSIM_SO) $(COSIM_MODEL)

# benches/logic_cosim.spice includes this card. The path is absolute, so it
# holds from any run folder, and it keeps its case because the line has
# exactly two double quotes.
$(COSIM_MODEL): $(COSIM_SO)
	@printf '%s\n' '* Written by make cosim' \
	    '.model elast_logic_core d_cosim(simulation="$(abspath $(COSIM_SO))" delay=10p)' > $@

# Same steps as ngspice's vlnggen script, with two changes: the shim masks
# bits with 64-bit constants, because the output vector is 38 bits wide and the
# stock shim shifts a plain int, and the build stays in build/.
# The compiler's lines go to build/logic/cosim.log, which is printed only when a step fails.
COSIM_LOG := $(LOGIC_BUILD)/cosim.log
$(COSIM_SO): $(LOGIC_RTL) rtl/elast_logic_cosim.sv logic.mk
	@echo "cosim: Verilator and g++ build elast_logic for ngspice's d_cosim (about 10 seconds), log in $(COSIM_LOG)"
	@rm -rf $(COSIM_OBJ)
	@mkdir -p $(COSIM_OBJ)
	@{ \
	  $(VERILATOR) --cc -sv --no-timing -Wno-fatal --top-module elast_logic_cosim \
	    --Mdir $(COSIM_OBJ) --prefix Vlng rtl/elast_logic_cosim.sv $(LOGIC_RTL) && \
	  echo "/* Generated */" > $(COSIM_OBJ)/inouts.h && \
	  sed -n 's/^ *VL_IN\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/inputs.h && \
	  sed -n 's/^ *VL_OUT\([0-9]*\)(&\([^)]*\)).*/VL_DATA(\1,\2)/p' $(COSIM_OBJ)/Vlng.h > $(COSIM_OBJ)/outputs.h && \
	  test -s $(COSIM_OBJ)/inputs.h && test -s $(COSIM_OBJ)/outputs.h && \
	  sed 's/(1 << /(1ULL << /g' $(NGSPICE_SHIM)/verilator_shim.cpp > $(COSIM_OBJ)/verilator_shim.cpp && \
	  $(VERILATOR) --cc -sv --no-timing -Wno-fatal --top-module elast_logic_cosim \
	    --Mdir $(COSIM_OBJ) --prefix Vlng --build --build-jobs 2 --exe \
	    -CFLAGS "-fpic -O1 -I$(NGSPICE_SHIM)" \
	    $(NGSPICE_SHIM)/verilator_main.cpp $(abspath $(COSIM_OBJ))/verilator_shim.cpp \
	    rtl/elast_logic_cosim.sv $(LOGIC_RTL) && \
	  g++ -shared $(COSIM_OBJ)/verilator_shim.o $(COSIM_OBJ)/verilated.o \
	    $(COSIM_OBJ)/verilated_threads.o $(COSIM_OBJ)/Vlng__ALL.a -pthread -lpthread -latomic -o $@; \
	} > $(COSIM_LOG) 2>&1 || { tail -n 30 $(COSIM_LOG); echo "cosim: build failed, see $(COSIM_LOG)"; rm -f $@; exit 1; }

# Self-checking testbench around the behavioural ring. It prints failures last,
# and make stops with an error where the testbench cannot be built or run.
logic-bench: $(LOGIC_BUILD)/logic_tb.vvp
	@$(VVP) -n $<

$(LOGIC_BUILD)/logic_tb.vvp: $(LOGIC_RTL) benches/logic/ring_model.sv benches/logic/logic_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s logic_tb $^

# Reset test from a start with every flop unknown
logic-reset: $(LOGIC_BUILD)/reset_tb.vvp
	@$(VVP) -n $<

$(LOGIC_BUILD)/reset_tb.vvp: $(LOGIC_RTL) benches/logic/reset_tb.sv
	@mkdir -p $(LOGIC_BUILD)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s reset_tb $^
