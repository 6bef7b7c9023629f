// hq_cal with one input and one output vector, for d_cosim in ngspice.
`timescale 1ns/1ps

// | Bit | in | Bit | out |
// |---|---|---|---|
// | 0 | clk | 3:0 | code |
// | 1 | rst_n | 7:4 | trim |
// | 2 | cal | 8 | calm |
// | 3 | sel | 9 | kick |
// | 4 | pd | 10 | done |
// | 5 | osc | | |
// | 9:6 | code_pin | | |
module hq_cal_cosim (
  input  logic [9:0]  in,
  output logic [10:0] out
);

  hq_cal core (
    .clk(in[0]), .rst_n(in[1]), .cal(in[2]), .sel(in[3]), .pd(in[4]), .osc(in[5]),
    .code_pin(in[9:6]),
    .code(out[3:0]), .trim(out[7:4]), .calm(out[8]), .kick(out[9]), .done(out[10])
  );

  // WINDOW LOG
  // a line a window, then the held pair's own count when it was counted (trim 0 under the
  // range is held uncounted); the lock bench reads the last "hq_cal count" line
  always @(posedge core.clk_gated) begin
    if (core.state == core.COUNTING && core.last_period)
      $display("hq_cal window code = %0d trim = %0d count = %0d", core.code_trial, core.trim_trial, core.timer);
    if (core.state == core.CHOOSING && core.trim_phase) begin
      if (core.fast_nearer) $display("hq_cal count = %0d", core.count_rejected);
      else if (core.kept_valid) $display("hq_cal count = %0d", core.count_kept);
    end
  end

endmodule
