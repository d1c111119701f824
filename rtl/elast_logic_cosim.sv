// Top for ngspice d_cosim. It has one input and one output vector, because
// the generated model lists ports in its own order. Element 0 of each d_cosim
// vector is the MSB here.
module elast_logic_cosim (
    input  logic [7:0]  digital_in,
    output logic [37:0] digital_out
);

  logic        cal_run;
  logic        meas_armed;
  logic        ring_preset;
  logic        ring_run;
  logic        path_a_en;
  logic        path_b_en;
  logic        reg_en;
  logic [3:0]  tap_en;
  logic        window;
  logic        count_reset_b;
  logic [11:0] count;
  logic [11:0] table_count;
  logic        cal_done;

  elast_logic logic_core (
      .clk          (digital_in[7]),
      .rst_n        (digital_in[6]),
      .short_window (digital_in[5]),
      .aperture     (digital_in[4]),
      .count_clear  (digital_in[3]),
      .table_select (digital_in[2:1]),
      .count_q0     (digital_in[0]),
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

  assign digital_out = {
    cal_run, meas_armed, ring_preset, ring_run, path_a_en, path_b_en, reg_en,
    tap_en[0], tap_en[1], tap_en[2], tap_en[3], window, count_reset_b, cal_done,
    count, table_count
  };

endmodule
