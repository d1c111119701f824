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
}

# Crossings between clk and the ring
# Each crossing gets a max delay for its written reason and no hold check. The
# window and reset bounds drop the clock latency at both ends, as a data-path-only
# bound would (OpenSTA spells it -ignore_clock_latency). The counter's bound keeps
# it, because the stage clocks' latency is the ripple that the bound is for. The
# exceptions name pins, never a clock in -from, because OpenSTA then drops the
# minimum pulse width checks of every register on that clock.

# Window into the clock gate
# The window opens and closes on clk while the ring runs on vcal, so GATE is
# asynchronous to the ring by design. The gate's latch costs at most one count at
# each end of a window, which is the window's own quantization. The closing edge
# shares the 40 ns before the store with the ripple below, and gets 5 ns of it.
set_max_delay -ignore_clock_latency 5.0 -to [get_pins window_gate/GATE]
set_false_path -hold -to [get_pins window_gate/GATE]

# Counter to table and count port
# The table stores the counter two clk cycles (40 ns) after the window closes. The
# last gated edge can come up to one ring period after the window reaches GATE,
# and the slowest ring, on the 1.50 V tap at ss_cold, runs at 82 MHz (12.2 ns),
# so we allow 15 ns. That leaves 20 ns from the ring edge at the gate, through the
# gate, bit 0 and the eleven stages, to the table's setup. The counter is cleared
# a cycle after the last store and the host reads the count port only with the
# ring halted, so no counter edge comes near a capturing clk edge.
set counter_outputs [get_pins {count_bit0/Q logic_core.counter.g_stage*/Q}]
set_max_delay 20.0 -through $counter_outputs -to [get_clocks clk]
set_false_path -hold -through $counter_outputs -to [get_clocks clk]

# Counter reset
# count_reset_b is released one clk cycle before a calibration window opens, and
# one cycle before the aperture is armed, so no ring edge reaches the counter
# within a cycle of the release. The release must reach every stage, recovery
# included, within that cycle (20 ns). It falls only while the gate is closed or
# the ring is halted, so removal is not checked.
set counter_resets [get_pins {count_bit0/RESET_B logic_core.counter.g_stage*/RESET_B}]
set_max_delay -ignore_clock_latency 20.0 -to $counter_resets
set_false_path -hold -to $counter_resets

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
