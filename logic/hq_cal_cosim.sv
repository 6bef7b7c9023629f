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
  // one line a window, the last of a calibration being the held pair's; the lock bench reads them
  always @(posedge core.clk_gated)
    if (core.state == core.COUNTING && core.last_period)
      $display("hq_cal count = %0d code = %0d trim = %0d", core.timer, core.code_trial, core.trim_trial);

endmodule
