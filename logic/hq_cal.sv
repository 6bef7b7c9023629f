// Cutoff calibration of hibquad3: counts the biquad's own oscillation against clk and searches code and trim.
`timescale 1ns/1ps

module hq_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cal,
  input  logic       sel,
  input  logic       pd,
  input  logic       osc,
  input  logic [3:0] code_pin,
  output logic [3:0] code,
  output logic [3:0] trim,
  output logic       calm,
  output logic       kick,
  output logic       done
);

  // CONSTANTS
  // A window of n periods of osc/4 counts 4n f_clk/f_osc clk cycles. Locked, fc = f_clk/2,
  // so the count is 8n fc/f_osc whatever f_clk is. Measured on the transistors (the
  // oscillation bench at codes 0, 7 and 15, logic/osc_table.txt), fc/f_osc runs from 0.9847
  // to 1.0415 over the best settings for f_clk of 32 to 52 MHz at the four corners, so it is
  // taken as 1.0131 midway and the target is 8.105 counts a period: 32.42 for the coarse
  // window, 81.05 for the trim window. A count above the target (keep)
  // is at or below the target frequency and keeps its bit. Of a slow and a fast setting,
  // the fast one is nearer when their counts add up to more than twice the target (pair).
  // Four windows of 12 periods take 12 us at f_clk = 32 MHz, so the trim window has 10.
  localparam int COARSE_PERIODS = 4;
  localparam int TRIM_PERIODS   = 10;
  localparam int COARSE_KEEP    = 33;
  localparam int COARSE_PAIR    = 65;
  localparam int TRIM_KEEP      = 82;
  localparam int TRIM_PAIR      = 163;
  localparam int SETTLE_FIRST   = 32;   // clk cycles, start-up from the kick
  localparam int SETTLE         = 12;
  localparam int KICK_FROM      = 2;
  localparam int KICK_UNTIL     = 3;    // one clk cycle: a kick of 83 ns left A1 latched at ff_hot (doc/notes/hibquad3-lock-latch.md)
  localparam int TIMER_LIMIT    = 255;  // no osc/4 edge within this many cycles ends the calibration

  typedef enum logic [2:0] {IDLE, SETTLING, WAITING, COUNTING, CHOOSING} state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [3:0]  periods;
  logic        trim_phase;
  logic [1:0]  bit_index;
  logic [3:0]  code_trial, trim_trial;
  logic [7:0]  count_kept, count_rejected;
  logic        kept_valid, rejected_valid;
  logic        first;
  logic        calm_q, kick_q, beat;
  logic [3:0]  held_code, held_trim;
  logic        done_q;
  logic        lost;

  // CLOCK GATE
  // pd is taken in on the falling edge, so the enable only moves while clk is low and
  // the AND gives no runt pulse. Only these two flops see clk in power-down.
  logic enable_meta, enable, clk_gated;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) {enable, enable_meta} <= 2'b00;
    else {enable, enable_meta} <= {enable_meta, !pd};

  assign clk_gated = clk & enable;

  // RESETS
  // Lowering cal, pd and a lost clock leave a calibration without a clock edge. The held
  // result and done answer to rst_n only.
  logic cal_clear_n, run_n;

  assign cal_clear_n = rst_n & cal;
  assign run_n = cal_clear_n & !pd & !lost;

  // OSCILLATION DIVIDED BY 4
  logic [1:0] divider;
  logic       osc_divided;

  always_ff @(posedge osc or negedge calm_q)
    if (!calm_q) divider <= 2'd0;
    else divider <= divider + 2'd1;

  assign osc_divided = divider[1];

  // CLOCK WATCHDOG
  // Counted on osc/4: beat toggles once a window in the clk domain, and 63 divided periods
  // without a toggle mean that clk has stopped. A step takes at most about 20.
  logic [1:0] beat_sync;
  logic       beat_seen;
  logic [5:0] watchdog;

  always_ff @(posedge osc_divided or negedge calm_q)
    if (!calm_q) begin
      beat_sync <= 2'b00;
      beat_seen <= 1'b0;
      watchdog <= 6'd0;
    end else begin
      beat_sync <= {beat_sync[0], beat};
      beat_seen <= beat_sync[1];
      if (beat_sync[1] != beat_seen) watchdog <= 6'd0;
      else if (watchdog != 6'd63) watchdog <= watchdog + 6'd1;
    end

  always_ff @(posedge osc_divided or negedge cal_clear_n)
    if (!cal_clear_n) lost <= 1'b0;
    else if (watchdog == 6'd63) lost <= 1'b1;

  // SYNCHRONISERS
  logic [1:0] cal_sync, osc_sync;
  logic       cal_seen, osc_seen;
  logic       start, osc_edge;

  always_ff @(posedge clk_gated or negedge cal_clear_n)
    if (!cal_clear_n) {cal_seen, cal_sync} <= 3'b000;
    else {cal_seen, cal_sync} <= {cal_sync, cal};

  always_ff @(posedge clk_gated or negedge run_n)
    if (!run_n) {osc_seen, osc_sync} <= 3'b000;
    else {osc_seen, osc_sync} <= {osc_sync, osc_divided};

  assign start = cal_sync[1] & !cal_seen;
  assign osc_edge = osc_sync[1] & !osc_seen;

  // WINDOW RESULT
  logic [3:0] periods_needed;
  logic [7:0] keep_count;
  logic [8:0] pair_sum, pair_limit;
  logic       keep, last_period, fast_nearer;
  logic [3:0] trial, next_trial;

  assign periods_needed = trim_phase ? 4'(TRIM_PERIODS) : 4'(COARSE_PERIODS);
  assign keep_count = trim_phase ? 8'(TRIM_KEEP) : 8'(COARSE_KEEP);
  assign pair_limit = trim_phase ? 9'(TRIM_PAIR) : 9'(COARSE_PAIR);
  assign last_period = osc_edge && periods == periods_needed - 4'd1;
  assign keep = timer >= keep_count;
  assign trial = trim_phase ? trim_trial : code_trial;
  assign pair_sum = {1'b0, count_kept} + {1'b0, count_rejected};
  assign fast_nearer = kept_valid && rejected_valid && pair_sum >= pair_limit;

  // successive approximation: a fast window clears its bit, and the next bit is tried
  always_comb begin
    next_trial = trial;
    if (!keep) next_trial[bit_index] = 1'b0;
    if (bit_index != 2'd0) next_trial[bit_index - 2'd1] = 1'b1;
  end

  // SEARCH
  always_ff @(posedge clk_gated or negedge run_n)
    if (!run_n) begin
      state <= IDLE;
      timer <= 8'd0;
      periods <= 4'd0;
      trim_phase <= 1'b0;
      bit_index <= 2'd3;
      code_trial <= 4'd8;
      trim_trial <= 4'd8;
      count_kept <= 8'd0;
      count_rejected <= 8'd0;
      kept_valid <= 1'b0;
      rejected_valid <= 1'b0;
      first <= 1'b0;
      calm_q <= 1'b0;
      kick_q <= 1'b0;
      beat <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state <= SETTLING;
            timer <= 8'd0;
            trim_phase <= 1'b0;
            bit_index <= 2'd3;
            code_trial <= 4'd8;
            trim_trial <= 4'd8;
            kept_valid <= 1'b0;
            rejected_valid <= 1'b0;
            first <= 1'b1;
            calm_q <= 1'b1;
          end

        SETTLING: begin
          timer <= timer + 8'd1;
          kick_q <= first && timer >= 8'(KICK_FROM - 1) && timer < 8'(KICK_UNTIL - 1);
          if (timer == (first ? 8'(SETTLE_FIRST - 1) : 8'(SETTLE - 1))) begin
            state <= WAITING;
            timer <= 8'd0;
            first <= 1'b0;
          end
        end

        WAITING:
          if (timer == 8'(TIMER_LIMIT)) begin
            state <= IDLE;
            calm_q <= 1'b0;
          end else if (osc_edge) begin
            state <= COUNTING;
            timer <= 8'd1;
            periods <= 4'd0;
          end else
            timer <= timer + 8'd1;

        COUNTING:
          if (last_period) begin
            beat <= !beat;
            timer <= 8'd0;
            if (keep) begin
              count_kept <= timer;
              kept_valid <= 1'b1;
            end else begin
              count_rejected <= timer;
              rejected_valid <= 1'b1;
            end
            if (trim_phase) trim_trial <= next_trial;
            else code_trial <= next_trial;
            if (bit_index == 2'd0) state <= CHOOSING;
            else begin
              bit_index <= bit_index - 2'd1;
              state <= SETTLING;
            end
          end else if (timer == 8'(TIMER_LIMIT)) begin
            state <= IDLE;
            calm_q <= 1'b0;
          end else begin
            timer <= timer + 8'd1;
            if (osc_edge) periods <= periods + 4'd1;
          end

        // The last kept trial is the searched value and the last fast one that value plus one,
        // so the pair of counts left is the one to choose from. With no kept trial the value
        // is 0 (uncounted) and is held, which is also the end of the range.
        CHOOSING:
          if (!trim_phase) begin
            state <= SETTLING;
            trim_phase <= 1'b1;
            code_trial <= code_trial + {3'b000, fast_nearer};
            bit_index <= 2'd3;
            trim_trial <= 4'd8;
            kept_valid <= 1'b0;
            rejected_valid <= 1'b0;
          end else begin
            state <= IDLE;
            calm_q <= 1'b0;
          end

        default: state <= IDLE;
      endcase
    end

  // HELD RESULT
  // done falls when a calibration starts and rises only when one ends with a result
  always_ff @(posedge clk_gated or negedge rst_n)
    if (!rst_n) begin
      held_code <= 4'd0;
      held_trim <= 4'd8;
      done_q <= 1'b0;
    end else if (state == IDLE && start && run_n) done_q <= 1'b0;
    else if (state == CHOOSING && trim_phase) begin
      held_code <= code_trial;
      held_trim <= trim_trial + {3'b000, fast_nearer};
      done_q <= 1'b1;
    end

  // OUTPUTS
  assign calm = calm_q;
  assign kick = kick_q;
  assign done = done_q;
  assign code = calm_q ? code_trial : (sel ? held_code : code_pin);
  assign trim = calm_q ? trim_trial : (sel ? held_trim : 4'd8);

endmodule
