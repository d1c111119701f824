// Calibration sequencer, ring counter and count table of ELAST.
// After reset we run the ring on the regulated rail, count it over a 64 or
// 16-cycle window at each of the four taps and store the counts. The ring is
// then halted, moved to the monitored rail and reset to a known phase before
// the aperture pin is armed. In measurement mode the host reads the counter
// and may clear it while the ring is halted.
module elast_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        short_window,
    input  logic        aperture,
    input  logic        count_clear,
    input  logic [1:0]  table_select,
    input  logic        count_q0,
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

  localparam int SETTLE_CYCLES = 25;
  localparam int LONG_WINDOW = 64;
  localparam int SHORT_WINDOW = 16;
  localparam int STORE_DELAY = 2;
  localparam int PRESET_CYCLES = 2;
  localparam int PATH_B_DELAY = 5;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    COUNT,
    DRAIN,
    PRESET,
    RESTART,
    ARM,
    MEASURE
  } state_t;

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_b;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_b = reset_sync[1];

  // short_window must be settled when reset is released, so its
  // synchroniser runs through reset and has no reset of its own.
  logic [1:0] short_sync;

  always_ff @(posedge clk) short_sync <= {short_sync[0], short_window};

  // Host pin synchronisers
  // aperture_sync resets high, so arming waits for a low that was really seen.
  logic [1:0] aperture_sync;
  logic [1:0] clear_sync;
  logic       clear_last;
  logic       aperture_high;
  logic       clear_rise;

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) begin
      aperture_sync <= 2'b11;
      clear_sync    <= 2'b00;
      clear_last    <= 1'b0;
    end else begin
      aperture_sync <= {aperture_sync[0], aperture};
      clear_sync    <= {clear_sync[0], count_clear};
      clear_last    <= clear_sync[1];
    end

  assign aperture_high = aperture_sync[1];
  assign clear_rise    = clear_sync[1] & ~clear_last;

  // Counter
  logic [11:1] count_upper;

  ripple_counter #(.WIDTH(12)) counter (
      .count_q0     (count_q0),
      .count_reset_b(count_reset_b),
      .upper        (count_upper)
  );

  assign count = {count_upper, count_q0};

  // Sequencer
  state_t     state;
  logic [5:0] timer;
  logic [1:0] tap;
  logic       short_mode;
  logic       clear_pending;
  logic       window_close;
  logic [5:0] window_last;

  assign window_last  = short_mode ? 6'(SHORT_WINDOW - 1) : 6'(LONG_WINDOW - 1);
  assign window_close = state == COUNT && timer == 6'd0;

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) begin
      state         <= START;
      timer         <= '0;
      tap           <= '0;
      short_mode    <= 1'b0;
      clear_pending <= 1'b0;
      reg_en        <= 1'b0;
      path_a_en     <= 1'b0;
      path_b_en     <= 1'b0;
      tap_en        <= '0;
      cal_run       <= 1'b0;
      ring_run      <= 1'b0;
      ring_preset   <= 1'b0;
      meas_armed    <= 1'b0;
      window        <= 1'b0;
      count_reset_b <= 1'b0;
      cal_done      <= 1'b0;
    end else begin
      cal_done <= cal_done | meas_armed;

      // Clears are taken only in measurement mode, one per rising edge
      if (state != MEASURE) clear_pending <= 1'b0;
      else if (clear_rise) clear_pending <= 1'b1;

      case (state)
        // Regulator on at tap 0
        START: begin
          short_mode <= short_sync[1];
          reg_en     <= 1'b1;
          tap_en     <= 4'b0001;
          timer      <= 6'(SETTLE_CYCLES - 1);
          state      <= SETTLE;
        end

        // Settle, clearing the counter while the clock gate is closed
        SETTLE: begin
          // Path B closes once vcal is most of the way up. Its gate edge would otherwise
          // couple into the floating vring and pull it below ground.
          if (timer == 6'(SETTLE_CYCLES - PATH_B_DELAY)) begin
            path_b_en <= 1'b1;
            cal_run   <= 1'b1;
            ring_run  <= 1'b1;
          end
          if (timer == 6'd2) count_reset_b <= 1'b0;
          if (timer == 6'd1) count_reset_b <= 1'b1;
          if (timer == 6'd0) begin
            window <= 1'b1;
            timer  <= window_last;
            state  <= COUNT;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // Window, then the next tap at once
        COUNT: begin
          if (timer == 6'd0) begin
            window <= 1'b0;
            if (tap == 2'd3) begin
              timer <= 6'(STORE_DELAY - 1);
              state <= DRAIN;
            end else begin
              tap    <= tap + 2'd1;
              tap_en <= tap_en << 1;
              timer  <= 6'(SETTLE_CYCLES - 1);
              state  <= SETTLE;
            end
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // Regulator off a cycle ahead of path B, so vring follows vcal to ground
        // and path B's rising gate edge cannot lift it above the 1.95 V tap.
        DRAIN: begin
          reg_en <= 1'b0;
          tap_en <= '0;
          if (timer == 6'd0) begin
            cal_run     <= 1'b0;
            path_b_en   <= 1'b0;
            ring_preset <= 1'b1;
            ring_run    <= 1'b0;
            timer       <= 6'(PRESET_CYCLES - 1);
            state       <= PRESET;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // Ring phase reset on path A. The counter is cleared from the first preset
        // edge on, because the calibration tail enters here on the edge that stores
        // the last table entry.
        PRESET: begin
          path_a_en     <= 1'b1;
          window        <= 1'b1;
          count_reset_b <= 1'b0;
          if (timer == 6'd0) begin
            ring_preset <= 1'b0;
            state       <= RESTART;
          end else begin
            timer <= timer - 6'd1;
          end
        end

        // The counter is released a cycle ahead of arming, so the first gated edge
        // of a read never races its reset
        RESTART: begin
          ring_run      <= 1'b1;
          count_reset_b <= 1'b1;
          state         <= ARM;
        end

        // Arm once the aperture has been seen low
        ARM: begin
          if (!aperture_high) begin
            meas_armed <= 1'b1;
            state      <= MEASURE;
          end
        end

        MEASURE: begin
          if (clear_pending && !aperture_high) begin
            meas_armed  <= 1'b0;
            ring_preset <= 1'b1;
            ring_run    <= 1'b0;
            timer       <= 6'(PRESET_CYCLES - 1);
            state       <= PRESET;
          end
        end
      endcase
    end

  // Count table
  logic [STORE_DELAY-1:0] store_pipe;
  logic [1:0]  store_tap;
  logic [11:0] entry[4];

  always_ff @(posedge clk or negedge reset_b)
    if (!reset_b) begin
      store_pipe <= '0;
      store_tap  <= '0;
      for (int i = 0; i < 4; i++) entry[i] <= '0;
    end else begin
      store_pipe <= {store_pipe[STORE_DELAY-2:0], window_close};
      if (window_close) store_tap <= tap;
      if (store_pipe[STORE_DELAY-1]) entry[store_tap] <= count;
    end

  assign table_count = entry[table_select];

endmodule
