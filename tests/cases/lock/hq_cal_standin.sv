// Stand-in for hq_cal that only exercises the lock bench's frame: no search, code_pin is held.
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
  localparam logic [3:0] HELD_TRIM = 4'd9;   // not mid-scale, so that the bench reads real bits
  localparam int KICK_CYCLES = 4;
  localparam int SETTLE_CYCLES = 24;
  localparam int PERIODS = 12;
  localparam int TIMEOUT = 1023;

  typedef enum logic [1:0] {IDLE, KICKING, SETTLING, COUNTING} state_t;

  state_t state;
  logic [9:0] cycles;
  logic [9:0] count;
  logic [3:0] periods;
  logic [3:0] held_code;
  logic [3:0] held_trim;
  logic       calm_q, kick_q, done_q;
  logic       cal_meta, cal_sync, cal_last;
  logic       enable_latch, gated_clk;
  logic [1:0] divider;
  logic       div_meta, div_sync, div_last;

  // CLOCK GATE
  always_latch
    if (!clk) enable_latch = !pd;
  assign gated_clk = clk & enable_latch;

  // DIVIDE-BY-4 OF THE OSCILLATION
  always_ff @(posedge osc or negedge calm)
    if (!calm) divider <= '0;
    else divider <= divider + 2'd1;

  // SYNCHRONISERS
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) {cal_meta, cal_sync, cal_last, div_meta, div_sync, div_last} <= '0;
    else begin
      {cal_meta, cal_sync, cal_last} <= {cal, cal_meta, cal_sync};
      {div_meta, div_sync, div_last} <= {divider[1], div_meta, div_sync};
    end

  // SEQUENCE
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      {calm_q, kick_q, done_q} <= '0;
      cycles <= '0;
      count <= '0;
      periods <= '0;
      held_code <= '0;
      held_trim <= 4'd8;
    end else if (!cal_sync) begin
      state <= IDLE;
      {calm_q, kick_q} <= '0;
    end else begin
      cycles <= cycles + 10'd1;
      case (state)
        IDLE:
          if (!cal_last) begin
            state <= KICKING;
            {calm_q, kick_q} <= 2'b11;
            cycles <= '0;
          end
        KICKING:
          if (cycles == KICK_CYCLES - 1) begin
            state <= SETTLING;
            kick_q <= 1'b0;
            cycles <= '0;
          end
        SETTLING:
          if (cycles == SETTLE_CYCLES - 1) begin
            state <= COUNTING;
            cycles <= '0;
            count <= '0;
            periods <= '0;
          end
        COUNTING: begin
          if (periods != 0) count <= count + 10'd1;
          if (div_sync && !div_last) periods <= periods + 4'd1;
          if (periods == PERIODS + 1) begin
            state <= IDLE;
            calm_q <= 1'b0;
            held_code <= code_pin;
            held_trim <= HELD_TRIM;
            done_q <= 1'b1;
          end else if (cycles == TIMEOUT) begin
            state <= IDLE;
            calm_q <= 1'b0;
          end
        end
        default: state <= IDLE;
      endcase
    end

  // OUTPUTS
  // cal, pd and rst_n take calm and kick down without a clock edge
  assign calm = calm_q & cal & !pd & rst_n;
  assign kick = kick_q & cal & !pd & rst_n;
  assign done = done_q;
  // calibration runs at code_pin with the trim at mid-scale
  assign code = (sel && !calm_q) ? held_code : code_pin;
  assign trim = (sel && !calm_q) ? held_trim : 4'd8;
endmodule
