# elast_logic

elast_logic is the digital part of ELAST: the calibration sequencer, the upper eleven bits of the ring counter and the four-entry count table. It runs from vccd on a 50 MHz clock. Bit 0 of the counter and the clock gate in front of it are kit cells outside the logic (sky130_fd_sc_hd__dfrbp_1 and sky130_fd_sc_hd__dlclkp_1), because they see the ring at up to 500 MHz.

| File | Contents |
|---|---|
| elast_logic.sv | sequencer, synchronisers, table |
| ripple_counter.sv | counter bits 11 to 1 |
| elast_logic_cosim.sv | top for ngspice d_cosim, one input and one output vector |

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | reset, asserted asynchronously and released through two flops. It must stay low until vdda, vref and ibias are valid. |
| short_window | input | 16-cycle windows when high, 64-cycle windows when low. Sampled once at reset release. |
| aperture | input | the measurement pin. It also goes straight to the enable gate in ring_core, and the logic only uses it to decide when to arm. It must stay low from reset until cal_done, and during a count clear. Each pulse must be at least 1 ns wide, because shorter pulses do not get through the enable gate at the slow corners and the low end of the rail. |
| count_clear | input | a rising edge clears the counter and resets the ring phase. Taken only in measurement mode while the ring is halted. |
| table_select[1:0] | input | table entry shown on table_count |
| count_q0 | input | Q of the kit flop that holds counter bit 0, clocked by the clock gate output |
| cal_run | output | ring enable during calibration |
| meas_armed | output | lets aperture enable the ring |
| ring_preset | output | ring enable during the phase reset |
| ring_run | output | second input of the ring NAND. Low stops the ring. |
| path_a_en | output | ring rail from vmon |
| path_b_en | output | ring rail from vcal |
| reg_en | output | regulator enable |
| tap_en[3:0] | output | tap select, one-hot, tap 0 is 1.50 V |
| window | output | GATE of the clock gate |
| count_reset_b | output | RESET_B of the bit 0 flop, and the reset of counter bits 11 to 1 |
| count[11:0] | output | counter, {bits 11 to 1, count_q0}. Valid while the ring is halted. |
| table_count[11:0] | output | table entry chosen by table_select |
| cal_done | output | the table is valid and measurement mode has started |

The ring_core enable is cal_run | ring_preset | (meas_armed & aperture). Every output that drives an analog block is a flop output, so it cannot glitch.

## Calibration

After reset release the sequencer turns on the regulator at tap 0. Five cycles later, with vcal most of the way up, it selects path B and starts the ring, which then runs on vcal through the last window, so the regulator sees a constant load while counting. Path B's gate edge couples into vring, so path B only switches while vring is held by a rail: it closes onto a rising vcal, and it opens one cycle after the regulator has been turned off and vring has followed vcal to ground (case C2 of the design review). For each tap we wait 25 cycles (500 ns) for vcal to settle, clear the counter, open the clock gate for 64 or 16 cycles and close it. The next tap is selected at the same edge, and the count is stored two cycles later while the next settle runs. The two cycles let the last gated ring edge ripple through the counter.

Cycle n below is the n-th rising clock edge after rst_n rises, counting from 0. Edge n comes at most (n + 1) x 20 ns after the release.

| Event | 16-cycle | 64-cycle |
|---|---|---|
| reg_en and tap_en[0] rise | 2 | 2 |
| path_b_en, cal_run and ring_run rise | 7 | 7 |
| counter released for tap 0 | 26 | 26 |
| tap 0 window open, close (tap 1 selected) | 27, 43 | 27, 91 |
| tap 0 stored | 45 | 93 |
| tap 1 clear, window open, close, store | 66, 68, 84, 86 | 114, 116, 180, 182 |
| tap 2 clear, window open, close, store | 107, 109, 125, 127 | 203, 205, 269, 271 |
| tap 3 clear, window open, close | 148, 150, 166 | 292, 294, 358 |
| reg_en and tap_en fall | 167 | 359 |
| tap 3 stored. cal_run, path_b_en and ring_run fall, ring_preset rises | 168 | 360 |
| path_a_en rises, window opens for good, counter cleared | 169 | 361 |
| ring_preset falls | 170 | 362 |
| ring_run and count_reset_b rise | 171 | 363 |
| meas_armed rises | 172 | 364 |
| cal_done rises | 173 | 365 |

A clear during calibration holds count_reset_b low for one cycle, two cycles before the window opens, while the gate is closed. With 16-cycle windows cal_done comes at most 3.48 us after the release (3.47 us in the testbenches, first edge 10 ns after the release).

## Measurement mode

The aperture is armed one cycle before cal_done, and only once the synchronised aperture has been seen low. If the host holds aperture high through the end of calibration, meas_armed and cal_done wait for it to fall, so the ring never starts on a pulse that began before arming (finding R8 of the design review). In measurement mode the clock gate stays open, and the ring runs only while aperture is high.

Each counter clear with the ring halted also resets the ring phase, so a read starts from a known phase (finding R5):

1. ring_preset rises, and ring_run and meas_armed fall.
2. One cycle later count_reset_b falls and clears the counter.
3. One cycle later ring_preset falls.
4. One cycle later ring_run and count_reset_b rise.
5. One cycle later meas_armed rises, once aperture has been seen low.

The calibration tail runs the same steps. It enters them on the edge that stores the last table entry, which is why the counter is cleared one cycle into the preset and not at its start. The counter is released a cycle before the aperture is armed, so the first gated edge of a read never races the reset.

meas_armed falls three cycles and rises seven cycles after the first clk edge that samples count_clear high. That edge comes at most one cycle after count_clear rises, so the aperture is armed at most 160 ns after count_clear rises (8 cycles). An aperture inside that latency is not counted in the read. If it comes before the preset it runs the ring and is cleared with the counter. After the preset meas_armed is low, so the ring does not run, and a pulse that the synchroniser sees holds off arming until it has been seen low. The one case that can count in part is a pulse that rises within two cycles of arming, before the synchroniser has seen it, so the host must send no aperture within 9 cycles (180 ns) of the rising edge of count_clear. count_clear is synchronised and taken on its rising edge, only in measurement mode. A clear asked for while aperture is high waits until aperture has been seen low. Once started, the steps run to the end even if count_clear falls on the way, and one rising edge gives one clear.

## Timing exceptions

Counter bits 11 to 1 toggle on the falling edge of the bit below, so each is a generated clock. The counter is read only while the clock gate is closed or the ring is halted. The table stores it two cycles after the gate closes, and the host reads count after an aperture train. aperture, count_clear and short_window are asynchronous and go through two-flop synchronisers, and rst_n is released through the reset synchroniser.

Three paths cross between clk and the ring: the window register to the clock gate, the counter to the table and the count port, and count_reset_b to the counter's resets. None of them gets a hold check, and each gets a maximum delay, with its reason written beside it in the constraints (`flow/constraint.sdc` for the flow top, `elast_logic.sdc` for this module's own ports). The section Port timing below gives the budgets.

## ngspice model

`make cosim` builds build/logic/elast_logic.so with Verilator and writes build/logic/elast_logic_model.spice, the d_cosim model card with the absolute path of the library. benches/logic_cosim.spice includes that card and defines the subcircuit elast_logic_cosim. Its ports are vccd, vss, the inputs in the order below and then the outputs in the order below, with bus bits from the MSB down.

A d_cosim vector is given MSB first, so element 0 of the input vector is digital_in[7].

| Element | digital_in | Element | digital_out |
|---|---|---|---|
| 0 | clk | 0 to 6 | cal_run, meas_armed, ring_preset, ring_run, path_a_en, path_b_en, reg_en |
| 1 | rst_n | 7 to 10 | tap_en0, tap_en1, tap_en2, tap_en3 |
| 2 | short_window | 11 to 13 | window, count_reset_b, cal_done |
| 3 | aperture | 14 to 25 | count11 down to count0 |
| 4 | count_clear | 26 to 37 | table_count11 down to table_count0 |
| 5, 6 | table_select1, table_select0 | | |
| 7 | count_q0 | | |

The inputs pass through adc_bridge models with the threshold at vccd/2. The outputs that drive analog blocks (cal_run to count_reset_b) leave through dac bridges with 100 ps edges into sky130_fd_sc_hd__buf_2 cells on vccd, so the blocks see a kit driver. cal_done, count and table_count come straight from dac bridges. Every bridge delay is set to 10 ps, because XSPICE defaults to 1 ns.

The card holds an absolute path, so one file serves a plain ngspice run started in the project root and a run by signoff in its own folder. signoff also replaces `$ROOT` in a deck with the project root, but ngspice itself does not, so a card written with `$ROOT` would only load under signoff. The path keeps its case only while the .model line has exactly two double quotes, so no sim_args are added. Note that ngspice goes on simulating without the logic when the library does not load, and only prints a message ending in "failed to load simulation binary".

The build follows ngspice's vlnggen script, except that it patches the Verilator shim for output vectors wider than 32 bits (see the failure note on wide d_cosim output vectors). It needs verilator, g++ and an installed ngspice, and nothing from the home directory.

During the windows ngspice prints "XSPICE time is behind vtime" when it rejects a time step after the logic has already seen a count_q0 edge. The model is level-driven, so it sees the same level again after the step is redone, and the stored counts are exact.

## Testbenches

| Target | Testbench | Figure |
|---|---|---|
| make logic-bench | benches/logic/logic_tb.sv around benches/logic/ring_model.sv | failures |
| make logic-reset | benches/logic/reset_tb.sv | unknown_outputs |

The ring model stands in for ring_core, the clock gate and the bit 0 flop. It runs at 150, 200, 250 and 300 MHz on taps 0 to 3 and at 220 MHz on path A. It keeps its phase while enable is low and returns to phase zero on a preset. The testbench checks every output against the sequence above, cycle by cycle, for a 64-cycle and a 16-cycle calibration. It also checks that each stored count equals the gated ring edges and is within one count of the ring frequency times the window, and that the counter is not yet cleared on the edge that stores it. The other cases are the mode changes of finding R8 (short_window toggled at each tap and in the middle of windows, count_clear pulsed during calibration, aperture high through cal_done), host clears released in the middle of the preset and one cycle long, apertures sent inside the clear latency (a short one and one held past the arming edge, neither of which may count or move the preset phase), a clear asked for while aperture runs the ring, two reads of the same pulse train from a reset phase, and a reset during measurement. The reset test starts with every flop unknown, asserts rst_n with no clock and then with eight clocks, and counts the output bits that were ever unknown through the first 200 cycles after the release.

## Port timing

`rtl/elast_logic.sdc` constrains elast_logic on its own ports, for a chip that places the clock gate and counter bit 0 outside it, next to the ring. It has two clocks of its own: clk (20 ns) and count_q0, which is bit 0's Q and so toggles on every gated ring edge. count_q0 is declared as count_clock_1 with a 4 ns period, half the ring's 500 MHz limit. Each of counter bits 2 to 11 gets a generated clock (count_clock_2 to count_clock_11) on its own clock pin, divided by 2 on the falling edge of the clock before. These name the stage cells as Yosys names them (`counter.g_stage[N].q...`), and a netlist from another synthesis tool needs its own names there.

| Port | Direction | Timing |
|---|---|---|
| clk | input | clock, 20 ns |
| count_q0 | input | clock of the ripple stages, 4 ns, driven by a dfrbp_1 |
| rst_n, short_window, aperture, count_clear, table_select[1:0] | input | 4 ns of input delay against clk at most, 0.5 ns at least, buf_2 driver |
| cal_run, meas_armed, ring_preset, ring_run, path_a_en, path_b_en, reg_en, tap_en[3:0], cal_done | output | flops on clk, 4 ns of output delay at most, 0 at least |
| window | output | flop on clk, at the port within 3 ns of its clock edge |
| count_reset_b | output | flop on clk, at the port within 15 ns of its clock edge |
| count[11:1] | output | counter flops, clocked by the ripple and not by clk, 4 ns of output delay against clk |
| count[0] | output | count_q0 passed through, with no flop in elast_logic, 4 ns of output delay |
| table_count[11:0] | output | table flops on clk, chosen by table_select through a mux, 4 ns of output delay |

count[0] follows count_q0, and table_count follows table_select, without a clock. Every other output is a flop output. table_select to table_count is timed as a clk path, so the mux gets what the 4 ns of input and output delay leave of the cycle (12 ns). The host reads count only while the ring is halted.

Three paths cross between clk and the ring, and each is held to a maximum delay with no hold check. The budgets are the flow's (see the Logic flow section of the project README), split between elast_logic and the chip around it:

| Path | In elast_logic | Left to the chip |
|---|---|---|
| window register to the clock gate's GATE | 3 ns to the window port | 2 ns from the port to GATE |
| ring edge at the clock gate to the table's setup | 18 ns from a count_q0 edge, through the stages, to the table flops and to count (less its 4 ns output delay) | 2 ns for the gate, bit 0's clock to Q and the wire to count_q0 |
| count_reset_b release to every counter reset, recovery included | 20 ns to the stages' resets, 15 ns to the count_reset_b port | 5 ns from the port to bit 0's RESET_B, with its recovery |

The window and reset bounds leave out clock latency. They are written with OpenSTA's `-ignore_clock_latency`, which other STA tools spell `-datapath_only`. The counter bound keeps the latency, because the latency of the stage clocks is the ripple that it bounds. The window and count_reset_b ports have a zero output delay against clk, so the bounds above are their whole constraint.

The flow bench reads this file. It cuts elast_logic out of the routed flow top, with count_q0 as a port, and times it at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with these constraints, and its slacks count towards the flow figures. In a run of the flow by hand on eb90245, before the counter clear moved a cycle, the window port at ss_n40C_1v60 had 1.67 ns of slack, count[11] 3.45 ns, the table 7.99 ns and the count_reset_b port 13.45 ns.
