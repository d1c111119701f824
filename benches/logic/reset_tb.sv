// Reset test: every flop starts unknown, and no output may stay unknown
`timescale 1ns / 1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        short_window = 1'b1;
  logic        aperture = 1'b0;
  logic        count_clear = 1'b0;
  logic [1:0]  table_select = 2'd2;
  logic        count_q0;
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
  logic        ring_clock = 1'b0;
  logic        gclk;
  logic        gate_latch;

  elast_logic dut (.*);

  // Clock gate and first counter flop, unknown until count_reset_b acts
  always @(ring_clock or window) if (!ring_clock) gate_latch = window;
  assign gclk = ring_clock & gate_latch;

  always @(posedge gclk or negedge count_reset_b)
    if (!count_reset_b) count_q0 <= 1'b0;
    else count_q0 <= ~count_q0;

  always #2.3 ring_clock = ~ring_clock;

  logic [37:0] levels;
  logic [37:0] ever_unknown = '0;

  assign levels = {cal_run, meas_armed, ring_preset, ring_run, path_a_en, path_b_en, reg_en,
                   tap_en, window, count_reset_b, cal_done, count, table_count};

  function automatic string level_name(input int index);
    if (index < 12) return $sformatf("table_count[%0d]", index);
    if (index < 24) return $sformatf("count[%0d]", index - 12);
    if (index >= 27 && index < 31) return $sformatf("tap_en[%0d]", index - 27);
    case (index)
      24: return "cal_done";
      25: return "count_reset_b";
      26: return "window";
      31: return "reg_en";
      32: return "path_b_en";
      33: return "path_a_en";
      34: return "ring_run";
      35: return "ring_preset";
      36: return "meas_armed";
      default: return "cal_run";
    endcase
  endfunction

  task automatic sample(input string when_taken);
    for (int i = 0; i < 38; i++)
      if ($isunknown(levels[i]) && !ever_unknown[i]) begin
        ever_unknown[i] = 1'b1;
        $display("unknown %s %s", level_name(i), when_taken);
      end
  endtask

  initial begin
    // Asynchronous assertion alone, with no clock edge
    #5 rst_n = 1'b0;
    #20 sample("with rst_n low and no clock");

    // Clocked reset
    repeat (8) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
    sample("after 8 clocks in reset");

    // Release, and the first 200 cycles of calibration
    #7 rst_n = 1'b1;
    repeat (200) begin
      #10 clk = 1'b1;
      #1 sample("after reset release");
      #9 clk = 1'b0;
    end

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $finish(0);
  end

endmodule
