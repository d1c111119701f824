// Upper bits of the ring counter, bit 0 being the kit flop outside the logic
module ripple_counter #(
    parameter int WIDTH = 12
) (
    input  logic             count_q0,
    input  logic             count_reset_b,
    output logic [WIDTH-1:1] upper
);

  logic [WIDTH-1:0] stage_q;

  assign stage_q[0] = count_q0;
  assign upper      = stage_q[WIDTH-1:1];

  // Each stage toggles on the falling edge of the stage below, so every
  // stage is its own generated clock. The sequencer reads these bits only
  // while the clock gate is closed or the ring is halted, which is the written
  // reason for the timing exception from the counter to the table registers.
  for (genvar i = 1; i < WIDTH; i++) begin : g_stage
    logic q;

    always_ff @(negedge stage_q[i-1] or negedge count_reset_b)
      if (!count_reset_b) q <= 1'b0;
      else q <= ~q;

    assign stage_q[i] = q;
  end

endmodule
