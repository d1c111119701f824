// Self-checking testbench for elast_logic around the behavioural ring
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_NS = 20.0;
  localparam real TAP0_MHZ = 150.0;
  localparam real TAP1_MHZ = 200.0;
  localparam real TAP2_MHZ = 250.0;
  localparam real TAP3_MHZ = 300.0;
  localparam real MONITOR_MHZ = 220.0;
  localparam int SIGNALS = 11;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        short_window = 1'b0;
  logic        aperture = 1'b0;
  logic        count_clear = 1'b0;
  logic [1:0]  table_select = 2'd0;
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
  logic        ring_out;
  logic        gclk;

  elast_logic dut (.*);

  ring_model #(
      .TAP0_MHZ   (TAP0_MHZ),
      .TAP1_MHZ   (TAP1_MHZ),
      .TAP2_MHZ   (TAP2_MHZ),
      .TAP3_MHZ   (TAP3_MHZ),
      .MONITOR_MHZ(MONITOR_MHZ)
  ) ring (.*);

  always #(CLOCK_NS / 2) clk = ~clk;

  // Bookkeeping
  int      failures = 0;
  int      cycle = -1;
  realtime release_time;
  int      gclk_edges = 0;
  logic    toggle_short = 1'b0;
  logic    clear_noise = 1'b0;

  task automatic fail(input string text);
    failures++;
    $display("FAIL %0t: %s", $realtime, text);
  endtask

  realtime done_time;

  always @(posedge clk) if (rst_n) cycle = cycle + 1;

  always @(posedge cal_done) done_time = $realtime;

  always @(posedge gclk or negedge count_reset_b)
    if (!count_reset_b) gclk_edges = 0;
    else gclk_edges = gclk_edges + 1;

  // Rules checked after every clock edge, each counted once
  logic [4:0] rule_broken = '0;

  task automatic rule(input int index, input logic broken, input string text);
    if (broken && !rule_broken[index]) begin
      rule_broken[index] = 1'b1;
      fail(text);
    end
  endtask

  always @(posedge clk) begin
    #1;
    rule(0, path_a_en && path_b_en, "both rail paths on");
    rule(1, ring_preset && (cal_run || meas_armed || ring_run), "ring preset while the ring may run");
    rule(2, tap_en != 4'd0 && (!reg_en || !$onehot(tap_en)), "tap select not one-hot under the regulator");
    rule(3, meas_armed && (cal_run || reg_en || path_b_en || !path_a_en),
         "aperture armed outside measurement mode");
    rule(4, cal_done && (cal_run || reg_en), "calibration still running after cal_done");
  end

  // R8: short_window and count_clear move during calibration
  always @(posedge window)
    if (toggle_short && cal_run) begin
      repeat (8) @(posedge clk);
      #3 short_window = ~short_window;
    end

  always @(posedge window)
    if (toggle_short && cal_run) begin
      repeat (40) @(posedge clk);
      if (window) #3 short_window = ~short_window;
    end

  always @(negedge window)
    if (toggle_short && cal_run) #3 short_window = ~short_window;

  always @(tap_en)
    if (clear_noise && cal_run) begin
      #5 count_clear = 1'b1;
      repeat (4) @(posedge clk);
      #7 count_clear = 1'b0;
    end

  // Expected sequence, as the value of each level after clock edge n
  function automatic logic [SIGNALS-1:0] expected(input int n, input int length);
    int   period;
    int   open[4];
    int   close[4];
    int   last_store;
    logic in_window;
    logic clearing;
    logic reg_on, path_a, path_b, run_cal, run_ring, preset, clear_b, armed, done;

    period = 25 + length;
    for (int k = 0; k < 4; k++) begin
      open[k]  = 27 + k * period;
      close[k] = open[k] + length;
    end
    last_store = close[3] + 2;

    in_window = 1'b0;
    clearing  = n < open[0] - 1;
    for (int k = 0; k < 4; k++) begin
      if (n >= open[k] && n < close[k]) in_window = 1'b1;
      if (k > 0 && n == open[k] - 2) clearing = 1'b1;
    end

    reg_on   = n >= 2 && n < last_store - 1;
    path_b   = n >= 7 && n < last_store;
    path_a   = n > last_store;
    run_cal  = n >= 7 && n < last_store;
    run_ring = (n >= 7 && n < last_store) || n >= last_store + 3;
    preset   = n >= last_store && n < last_store + 2;
    clear_b  = !clearing && !(n >= last_store + 1 && n < last_store + 3);
    armed    = n >= last_store + 4;
    done     = n >= last_store + 5;

    if (n < 0) return '0;
    return {reg_on, path_a, path_b, run_cal, run_ring, preset, in_window || path_a, clear_b,
            armed, done, 1'b0};
  endfunction

  function automatic logic [SIGNALS-1:0] observed();
    return {reg_en, path_a_en, path_b_en, cal_run, ring_run, ring_preset, window,
            count_reset_b, meas_armed, cal_done, 1'b0};
  endfunction

  function automatic logic [3:0] expected_tap(input int n, input int length);
    int period;
    int last_store;
    period = 25 + length;
    last_store = 27 + 3 * period + length + 2;
    if (n < 2) return 4'b0000;
    for (int k = 0; k < 3; k++) if (n < 27 + k * period + length) return 4'b0001 << k;
    if (n < last_store - 1) return 4'b1000;
    return 4'b0000;
  endfunction

  function automatic string signal_name(input int index);
    case (index)
      0: return "reg_en";
      1: return "path_a_en";
      2: return "path_b_en";
      3: return "cal_run";
      4: return "ring_run";
      5: return "ring_preset";
      6: return "window";
      7: return "count_reset_b";
      8: return "meas_armed";
      9: return "cal_done";
      default: return "tap_en";
    endcase
  endfunction

  function automatic real tap_mhz(input int tap);
    case (tap)
      0: return TAP0_MHZ;
      1: return TAP1_MHZ;
      2: return TAP2_MHZ;
      default: return TAP3_MHZ;
    endcase
  endfunction

  // Reset, release between clock edges, and start counting cycles
  task automatic release_reset(input logic short_level);
    rst_n = 1'b0;
    aperture = 1'b0;
    count_clear = 1'b0;
    short_window = short_level;
    repeat (4) @(posedge clk);
    #7;
    rst_n = 1'b1;
    release_time = $realtime;
    cycle = -1;
  endtask

  // Compare every level with the expected sequence, cycle by cycle
  int entry_count[4];

  task automatic check_calibration(input int length, input int last, input string label);
    int first_bad[SIGNALS];
    int store[4];
    int period;
    logic [11:0] held_count;
    int held_edges;
    logic [SIGNALS-1:0] want;
    logic [SIGNALS-1:0] seen;

    period = 25 + length;
    for (int k = 0; k < 4; k++) store[k] = 27 + k * period + length + 2;
    for (int s = 0; s < SIGNALS; s++) first_bad[s] = -1;

    for (int n = 0; n <= last; n++) begin
      @(posedge clk);
      #1;
      if (cycle != n) fail($sformatf("%s: cycle count %0d, expected %0d", label, cycle, n));
      want = expected(n, length);
      seen = observed();
      for (int s = 0; s < SIGNALS - 1; s++)
        if (want[SIGNALS-1-s] !== seen[SIGNALS-1-s] && first_bad[s] < 0) first_bad[s] = n;
      if (tap_en !== expected_tap(n, length) && first_bad[SIGNALS-1] < 0)
        first_bad[SIGNALS-1] = n;

      // Stores: the counter must match the gated edges, and the table the counter
      for (int k = 0; k < 4; k++) begin
        if (n == store[k] - 1) begin
          held_count = count;
          held_edges = gclk_edges;
        end
        if (n == store[k]) begin
          entry_count[k] = dut.entry[k];
          if (dut.entry[k] !== held_count || held_count !== 12'(held_edges))
            fail($sformatf("%s: tap %0d stored %0d, counter %0d, gated edges %0d", label, k,
                           dut.entry[k], held_count, held_edges));

          // The clear must come a cycle after the store, never on its edge
          if (!count_reset_b || count !== held_count)
            fail($sformatf("%s: counter cleared on the edge that stores tap %0d", label, k));
        end
      end
    end

    for (int s = 0; s < SIGNALS; s++)
      if (first_bad[s] >= 0)
        fail($sformatf("%s: %s departs from the sequence at cycle %0d", label, signal_name(s),
                       first_bad[s]));
  endtask

  // Table against the ring frequency at each tap, and read through table_select
  task automatic check_table(input int length, input string label);
    real expected_count;
    for (int k = 0; k < 4; k++) begin
      table_select = 2'(k);
      #1;
      expected_count = tap_mhz(k) * length * CLOCK_NS / 1000.0;
      if (table_count !== 12'(entry_count[k]))
        fail($sformatf("%s: table_count %0d for select %0d, stored %0d", label, table_count, k,
                       entry_count[k]));
      if (table_count < expected_count - 1.0 || table_count > expected_count + 1.0)
        fail($sformatf("%s: tap %0d counted %0d, ring gives %0.1f", label, k, table_count,
                       expected_count));
    end
    table_select = 2'd0;
  endtask

  task automatic print_timeline(input int length);
    int period;
    int open;
    period = 25 + length;
    $display("calibration with %0d-cycle windows, cycles after the first edge:", length);
    $display("  reg_en and tap_en[0] rise at 2, path_b_en, cal_run and ring_run at 7");
    for (int k = 0; k < 4; k++) begin
      open = 27 + k * period;
      $display("  tap %0d: clear at %0d, window %0d to %0d, store at %0d", k,
               k == 0 ? 26 : open - 2, open, open + length, open + length + 2);
    end
    open = 27 + 3 * period + length + 2;
    $display("  regulator off at %0d; last store, ring halted, path B off, preset on at %0d",
             open - 1, open);
    $display("  path A on and counter cleared at %0d, preset off at %0d", open + 1, open + 2);
    $display("  ring_run and counter released at %0d, meas_armed at %0d, cal_done at %0d",
             open + 3, open + 4, open + 5);
  endtask

  // A pulse train on the aperture pin, not related to the clock
  task automatic aperture_train(input int pulses, input real width_ns, input real spacing_ns);
    repeat (pulses) begin
      aperture = 1'b1;
      #(width_ns);
      aperture = 1'b0;
      #(spacing_ns - width_ns);
    end
  endtask

  // Up to ten cycles for the preset that a clear starts
  task automatic await_preset(input string label, output logic found);
    for (int n = 0; n < 10 && !ring_preset; n++) begin
      @(posedge clk);
      #1;
    end
    found = ring_preset;
    if (!found) fail($sformatf("%s: no ring preset after count_clear", label));
  endtask

  // Clear by the host, and the ring phase reset that goes with it
  task automatic check_clear(input int hold_cycles, input string label);
    realtime clear_time;
    realtime armed_time;
    logic found;
    int seen_run;
    int seen_release;
    int seen_armed;

    @(negedge clk);
    #3 count_clear = 1'b1;
    clear_time = $realtime;
    fork
      begin
        repeat (hold_cycles) @(posedge clk);
        #3 count_clear = 1'b0;
      end
    join_none

    await_preset(label, found);
    if (!found) return;
    if (ring_run || meas_armed)
      fail($sformatf("%s: preset starts without stopping ring_run and the aperture", label));

    seen_run = -1;
    seen_release = -1;
    seen_armed = -1;
    for (int n = 1; n < 12; n++) begin
      @(posedge clk);
      #1;
      if (n == 1 && !ring_preset) fail($sformatf("%s: preset shorter than 2 cycles", label));
      if (n == 1 && count_reset_b) fail($sformatf("%s: counter not cleared in the preset", label));
      if (n >= 2 && ring_preset) fail($sformatf("%s: preset longer than 2 cycles", label));
      if (ring_run && seen_run < 0) seen_run = n;
      if (count_reset_b && seen_release < 0) seen_release = n;
      if (meas_armed && seen_armed < 0) begin
        seen_armed = n;
        armed_time = $realtime - 1.0;
      end
      if (!cal_done || !path_a_en || !window) fail($sformatf("%s: left measurement mode", label));
    end
    if (seen_run != 3 || seen_release != 3 || seen_armed != 4)
      fail($sformatf("%s: ring_run at %0d, counter release at %0d, armed at %0d after the preset (3, 3, 4)",
                     label, seen_run, seen_release, seen_armed));
    if (seen_armed > 0 && armed_time - clear_time > 8 * CLOCK_NS)
      fail($sformatf("%s: armed %0.1f ns after count_clear, the datasheet gives 160 ns", label,
                     armed_time - clear_time));
    if (count !== 12'd0) fail($sformatf("%s: counter holds %0d after the clear", label, count));
  endtask

  // Apertures inside the clear latency: a short one ends before arming, a long one
  // holds arming off. Neither may count, and the preset phase must survive both.
  task automatic check_early_apertures(input string label);
    int   edges_at_preset;
    logic found;

    @(negedge clk);
    #3 count_clear = 1'b1;
    repeat (2) @(posedge clk);
    #3 count_clear = 1'b0;

    await_preset(label, found);
    if (!found) return;
    edges_at_preset = ring.rising_edges;

    // Short pulse across the next edge, so the synchroniser sees it
    @(posedge clk);
    #18 aperture = 1'b1;
    #4 aperture = 1'b0;
    wait (meas_armed);
    if (count !== 12'd0 || ring.rising_edges != edges_at_preset)
      fail($sformatf("%s: short aperture in the latency counted %0d", label, count));

    // Long pulse from inside the latency past the arming edge
    @(negedge clk);
    #3 count_clear = 1'b1;
    repeat (2) @(posedge clk);
    #3 count_clear = 1'b0;
    wait (ring_preset);
    edges_at_preset = ring.rising_edges;
    @(posedge clk);
    #5 aperture = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    if (meas_armed) fail($sformatf("%s: armed while the aperture was high", label));
    #4 aperture = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (!meas_armed) fail($sformatf("%s: not armed after the long aperture fell", label));
    if (count !== 12'd0 || ring.rising_edges != edges_at_preset)
      fail($sformatf("%s: long aperture in the latency counted %0d", label, count));
  endtask

  // Count of a pulse train, read with the ring halted
  task automatic check_read(input int pulses, input real width_ns, output int counted,
                            input string label);
    real expected_count;
    aperture_train(pulses, width_ns, 21.7);
    repeat (3) @(posedge clk);
    #1;
    counted = count;
    expected_count = MONITOR_MHZ * pulses * width_ns / 1000.0;
    if (count !== 12'(gclk_edges))
      fail($sformatf("%s: counter %0d, gated edges %0d", label, count, gclk_edges));
    if (count < expected_count - 1.0 || count > expected_count + 1.0)
      fail($sformatf("%s: read %0d, ring gives %0.2f", label, count, expected_count));
  endtask

  // Scenarios
  int first_read;
  int second_read;
  int armed_cycle;
  int low_cycle;
  int ring_edges;

  initial begin : bench
    $timeformat(-9, 0, " ns", 0);

    // 64-cycle calibration
    release_reset(1'b0);
    print_timeline(64);
    check_calibration(64, 370, "64-cycle");
    check_table(64, "64-cycle");

    // Measurement reads, clears and the phase reset
    check_read(32, 4.0, first_read, "first read");
    check_clear(5, "clear released mid-preset");
    check_read(32, 4.0, second_read, "read after clear");
    if (first_read != second_read)
      fail($sformatf("reads from a reset phase differ: %0d and %0d", first_read, second_read));
    check_clear(1, "one-cycle clear");

    // Apertures sent inside the clear latency
    check_early_apertures("aperture in the clear latency");
    check_read(32, 4.0, second_read, "read after apertures in the latency");
    if (first_read != second_read)
      fail($sformatf("read after apertures in the latency %0d, from a reset phase %0d",
                     second_read, first_read));
    check_clear(1, "clear after apertures in the latency");

    // count_clear while the aperture runs the ring waits for the aperture to fall
    @(negedge clk);
    aperture = 1'b1;
    repeat (3) @(posedge clk);
    #2 count_clear = 1'b1;
    repeat (3) @(posedge clk);
    #2 count_clear = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (ring_preset || !count_reset_b) fail("clear acted while the aperture ran the ring");
    aperture = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    if (count !== 12'd0) fail("clear asked while running was not done once the ring halted");

    // Reset during measurement returns every level at once
    #3 rst_n = 1'b0;
    #1;
    if ({reg_en, path_a_en, path_b_en, cal_run, ring_run, ring_preset, window, count_reset_b,
         meas_armed, cal_done, tap_en, count, table_count} !== '0)
      fail("outputs not at their reset levels right after rst_n falls");

    // 16-cycle calibration within 3.5 us
    release_reset(1'b1);
    print_timeline(16);
    check_calibration(16, 180, "16-cycle");
    check_table(16, "16-cycle");
    if (!cal_done || done_time - release_time > 3500.0)
      fail($sformatf("16-cycle: cal_done %0.0f ns after release", done_time - release_time));
    $display("16-cycle calibration done %0.0f ns after reset release", done_time - release_time);

    // R8: short_window and count_clear moved at each tap and mid-window
    toggle_short = 1'b1;
    clear_noise = 1'b1;
    release_reset(1'b1);
    check_calibration(16, 180, "short_window toggled from high");
    check_table(16, "short_window toggled from high");
    release_reset(1'b0);
    check_calibration(64, 370, "short_window toggled from low");
    check_table(64, "short_window toggled from low");
    toggle_short = 1'b0;
    clear_noise = 1'b0;
    @(negedge clk);
    if (ring_preset || !count_reset_b) fail("clear left over from calibration");

    // R8: aperture high through cal_done
    release_reset(1'b1);
    fork
      check_calibration(16, 171, "aperture high through cal_done");
      begin
        repeat (140) @(posedge clk);
        #4 aperture = 1'b1;
      end
    join
    ring_edges = ring.rising_edges;
    armed_cycle = -1;
    for (int n = 0; n < 30; n++) begin
      @(posedge clk);
      #1;
      if (n == 20) begin
        #4 aperture = 1'b0;
        low_cycle = cycle;
      end
      if (meas_armed && armed_cycle < 0) armed_cycle = cycle;
      if (cal_done && armed_cycle < 0) fail("cal_done before meas_armed");
    end
    if (armed_cycle != low_cycle + 3)
      fail($sformatf("armed at cycle %0d, aperture seen low after cycle %0d", armed_cycle, low_cycle));
    if (ring.rising_edges != ring_edges)
      fail("ring ran on an aperture that was high before arming");
    if (count !== 12'd0) fail($sformatf("counter %0d at arming", count));
    check_table(16, "aperture high through cal_done");
    repeat (2) @(posedge clk);
    #1;
    if (!cal_done) fail("no cal_done after arming");

    $display("failures = %0d", failures);
    $finish(0);
  end

  initial begin : watchdog
    #200_000;
    $fatal(1, "testbench did not finish");
  end

endmodule
