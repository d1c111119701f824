// Behavioural ring, clock gate and first counter flop for the logic testbench
`timescale 1ns / 1ps

module ring_model #(
    parameter real TAP0_MHZ = 150.0,
    parameter real TAP1_MHZ = 200.0,
    parameter real TAP2_MHZ = 250.0,
    parameter real TAP3_MHZ = 300.0,
    parameter real MONITOR_MHZ = 220.0,
    parameter real STEP_NS = 0.01
) (
    input  logic       cal_run,
    input  logic       meas_armed,
    input  logic       ring_preset,
    input  logic       ring_run,
    input  logic       aperture,
    input  logic       path_a_en,
    input  logic       path_b_en,
    input  logic       reg_en,
    input  logic [3:0] tap_en,
    input  logic       window,
    input  logic       count_reset_b,
    output logic       ring_out,
    output logic       gclk,
    output logic       count_q0
);

  logic enable;
  logic gate_latch;
  real  phase_ns;
  real  frequency_mhz;
  int   rising_edges;

  assign enable = cal_run | ring_preset | (meas_armed & aperture);

  // Rail the ring runs from, as a frequency
  always @* begin
    frequency_mhz = 0.0;
    if (path_b_en && !path_a_en && reg_en)
      case (tap_en)
        4'b0001: frequency_mhz = TAP0_MHZ;
        4'b0010: frequency_mhz = TAP1_MHZ;
        4'b0100: frequency_mhz = TAP2_MHZ;
        4'b1000: frequency_mhz = TAP3_MHZ;
        default: frequency_mhz = 0.0;
      endcase
    else if (path_a_en && !path_b_en)
      frequency_mhz = MONITOR_MHZ;
  end

  // Phase is kept while enable is low, as the hold gates do. With ring_run
  // low the NAND is forced, and a preset puts the ring at phase zero.
  initial begin
    ring_out     = 1'b0;
    phase_ns     = 0.0;
    rising_edges = 0;
    forever begin
      #(STEP_NS);
      if (!ring_run) begin
        if (ring_preset) begin
          phase_ns = 0.0;
          ring_out = 1'b0;
        end
      end else if (enable && frequency_mhz > 0.0) begin
        phase_ns = phase_ns + STEP_NS;
        if (phase_ns >= 500.0 / frequency_mhz) begin
          phase_ns = phase_ns - 500.0 / frequency_mhz;
          ring_out = ~ring_out;
          if (ring_out) rising_edges = rising_edges + 1;
        end
      end
    end
  end

  // sky130_fd_sc_hd__dlclkp_1
  always @(ring_out or window) if (!ring_out) gate_latch = window;

  assign gclk = ring_out & gate_latch;

  // sky130_fd_sc_hd__dfrbp_1 with D from Q_N
  always_ff @(posedge gclk or negedge count_reset_b)
    if (!count_reset_b) count_q0 <= 1'b0;
    else count_q0 <= ~count_q0;

endmodule
