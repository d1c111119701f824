// Flow top: elast_logic with the clock gate and counter bit 0 as the same kit
// cells that the transistor benches place, so the ring-rate stage is timed.
module elast_flow (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        short_window,
    input  logic        aperture,
    input  logic        count_clear,
    input  logic [1:0]  table_select,
    input  logic        ring_clock,
    output logic        cal_run,
    output logic        meas_armed,
    output logic        ring_preset,
    output logic        ring_run,
    output logic        path_a_en,
    output logic        path_b_en,
    output logic        reg_en,
    output logic [3:0]  tap_en,
    output logic        window,
    output logic        count_reset_b,
    output logic [11:0] count,
    output logic [11:0] table_count,
    output logic        cal_done
);

  logic gated_clock;
  logic count_q0;
  logic bit0_b;

  sky130_fd_sc_hd__dlclkp_1 window_gate (
      .CLK (ring_clock),
      .GATE(window),
      .GCLK(gated_clock)
  );

  sky130_fd_sc_hd__dfrbp_1 count_bit0 (
      .CLK    (gated_clock),
      .D      (bit0_b),
      .RESET_B(count_reset_b),
      .Q      (count_q0),
      .Q_N    (bit0_b)
  );

  elast_logic logic_core (
      .clk          (clk),
      .rst_n        (rst_n),
      .short_window (short_window),
      .aperture     (aperture),
      .count_clear  (count_clear),
      .table_select (table_select),
      .count_q0     (count_q0),
      .cal_run      (cal_run),
      .meas_armed   (meas_armed),
      .ring_preset  (ring_preset),
      .ring_run     (ring_run),
      .path_a_en    (path_a_en),
      .path_b_en    (path_b_en),
      .reg_en       (reg_en),
      .tap_en       (tap_en),
      .window       (window),
      .count_reset_b(count_reset_b),
      .count        (count),
      .table_count  (table_count),
      .cal_done     (cal_done)
  );

endmodule
