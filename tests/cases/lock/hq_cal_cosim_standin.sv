// d_cosim view of the stand-in hq_cal, with one input and one output vector.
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

  // the lock bench reads the last count from this line
  always @(negedge core.calm_q)
    $display("hq_cal count = %0d", core.count);
endmodule
