# elast_logic on its own ports, with the clock gate and counter bit 0 outside

# Clocks
create_clock -name clk -period 20.0 [get_ports clk]

# count_q0 is bit 0, which toggles on every gated ring edge, so it runs at half
# the ring rate (250 MHz at most).
create_clock -name count_clock_1 -period 4.0 [get_ports count_q0]

# Ripple stages
# Each stage toggles on the falling edge of the stage below. Every clock sits on
# the clock pin of the stage it drives, and its source is the pin or port of the
# clock before, because OpenSTA did not finish reporting clocks whose -source pin
# has no clock of its own. The cell names are the ones Yosys gives the stages,
# and a netlist from another synthesis tool needs its own names here.
set stage_source [get_ports count_q0]
for {set stage 2} {$stage < 12} {incr stage} {
  set stage_pin [get_pins "counter.g_stage?$stage?.q*/CLK_N"]
  create_generated_clock -name count_clock_$stage -source $stage_source \
      -edges {2 4 6} $stage_pin
  set stage_source $stage_pin
}

# Crossings between clk and the ring
# Each crossing gets a max delay for its written reason and no hold check. The
# integrator's clock gate and bit 0 take the rest of each budget, which is the
# same as in the flow's own constraints. The window and reset bounds are data path
# only, and the counter's bound keeps the clock latency, because the stage
# clocks' latency is the ripple that the bound is for. OpenSTA reads
# -ignore_clock_latency where other tools take -datapath_only. The exceptions
# name pins and ports, never a clock in -from, because OpenSTA then drops the
# minimum pulse width checks of every register on that clock.

# Window to the clock gate
# The window opens and closes on clk while the ring runs on vcal, so the clock
# gate's GATE pin is asynchronous to the ring by design. The closing edge has 5 ns to reach
# GATE, 3 ns inside elast_logic and 2 ns for the wire to the gate.
set_max_delay -ignore_clock_latency 3.0 -to [get_ports window]
set_false_path -hold -to [get_ports window]

# Counter to table and count port
# The table stores the counter two clk cycles (40 ns) after the window closes.
# Less 5 ns for the window and 15 ns for the last gated edge (one period of the
# slowest ring, 12.2 ns), the ripple has 20 ns from a ring edge at the gate. The
# gate, bit 0 and the wire to count_q0 take 2 ns of it, and the stages and the
# table take the other 18 ns.
set counter_outputs [list [get_ports count_q0] [get_pins counter.g_stage*/Q]]
set_max_delay 18.0 -through $counter_outputs -to [get_clocks clk]
set_false_path -hold -through $counter_outputs -to [get_clocks clk]

# Counter reset
# count_reset_b is released one clk cycle before a calibration window opens, and
# one cycle before the aperture is armed, so the release must reach every stage,
# recovery included, within 20 ns. Bit 0 is reached through the port, which
# keeps 5 ns of that for the wire and bit 0's own recovery. The reset falls only
# while the gate is closed or the ring is halted, so removal is not checked.
set stage_resets [get_pins counter.g_stage*/RESET_B]
set_max_delay -ignore_clock_latency 20.0 -to $stage_resets
set_max_delay -ignore_clock_latency 15.0 -to [get_ports count_reset_b]
set_false_path -hold -to $stage_resets
set_false_path -hold -to [get_ports count_reset_b]

# Host and analog ports
# The host drives and samples on clk through its own flops. rst_n, aperture,
# count_clear and short_window enter two-flop synchronisers, and table_select
# only steers the table mux to table_count. The outputs to the analog blocks are
# held to the host's budget too, which keeps each step of the sequence well
# inside the clk cycle that separates it from the next.
set host_inputs [get_ports {rst_n short_window aperture count_clear table_select*}]
set clk_outputs [get_ports {cal_run meas_armed ring_preset ring_run path_a_en path_b_en
    reg_en tap_en* count[*] table_count* cal_done}]
set_input_delay -clock clk -max 4.0 $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs
set_output_delay -clock clk -max 4.0 $clk_outputs
set_output_delay -clock clk -min 0.0 $clk_outputs

# The ring-side outputs take no output delay of their own, so that the max
# delays above are their whole constraint.
set_output_delay -clock clk 0.0 [get_ports {window count_reset_b}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfrbp_1 -from_pin CLK -pin Q [get_ports count_q0]
set_load 0.01 [all_outputs]
