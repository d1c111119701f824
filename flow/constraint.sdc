# elast_flow on sky130hd: bench clock, ring clock and the ripple counter

# Clocks
create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name ring_clock -period 2.0 [get_ports ring_clock]

# The clock gate's output is the master of bit 0, so the divided clocks take
# their latency through CLK to GCLK only, never through the latch on GATE.
create_generated_clock -name gated_clock -combinational \
    -source [get_ports ring_clock] [get_pins window_gate/GCLK]

# Ripple stages, each a divide by 2 of the stage before. Every clock is placed
# on the clock pin of the stage it drives rather than on the divider's own
# output, and its source is the pin of the clock before, because OpenSTA did
# not finish reporting clocks whose -source pin has no clock of its own. Bit 0
# toggles on rising gated edges, the upper bits on falling ones. The clocks are
# created once the ring clock's tree is built, so the tree builder leaves the
# stage nets alone instead of putting a buffer tree on each.
set clock_tree_done [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$clock_tree_done} {
  set stage_source [get_pins window_gate/GCLK]
  set stage_edges {1 3 5}
  for {set stage 1} {$stage < 12} {incr stage} {
    set stage_pin [get_pins "logic_core.counter.g_stage?$stage?.q*/CLK_N"]
    create_generated_clock -name count_clock_$stage -source $stage_source \
        -edges $stage_edges $stage_pin
    set stage_source $stage_pin
    set stage_edges {2 4 6}
  }
  set counter_clocks [get_clocks {gated_clock count_clock_*}]
} else {
  set counter_clocks [get_clocks gated_clock]
}

# Window into the clock gate
# The window register changes on clk while the ring runs on vcal (the four
# calibration windows) and in the preset that starts measurement mode, where the
# ring is halted and the window then stays high. The first case is asynchronous
# by design. The latch in the clock gate holds GATE through each high phase of
# the ring clock, so a window edge near a ring edge costs at most one count at
# that end of the window, which is the window's own quantization.
set_false_path -from [get_clocks clk] -to [get_pins window_gate/GATE]

# Counter to table and count port
# The table stores the counter two clk cycles after the window closes, so the
# last gated ring edge has rippled through and the counter is frozen. The host
# reads the count port only while the ring is halted, after an aperture train.
set_false_path -from $counter_clocks -to [get_clocks clk]

# Counter reset
# count_reset_b falls and rises two and one clk cycles before a calibration
# window opens, while the gate is closed, and in the preset and release of a
# count clear, while the ring is halted (aperture must stay low through a clear).
set_false_path -from [get_clocks clk] \
    -to [get_pins {count_bit0/RESET_B logic_core.counter.g_stage*/RESET_B}]

# Ports
# The host drives and samples on clk through its own flops. rst_n, aperture,
# count_clear and short_window enter two-flop synchronisers, and table_select
# only steers the table mux to table_count.
set clk_inputs [get_ports {rst_n short_window aperture count_clear table_select*}]
set_input_delay -clock clk -max 4.0 $clk_inputs
set_input_delay -clock clk -min 0.5 $clk_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate
# Cells and nets 5% both ways, so the flow repairs against the derate we sign off with
set_timing_derate -early 0.95
set_timing_derate -late 1.05
