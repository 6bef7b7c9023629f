// Divide-by-4 and a counter of its periods, to prove d_cosim with Icarus.
`timescale 1ns/1ps

module probe (
  input  logic [1:0] in,   // in[1] clock, in[0] reset (active low)
  output logic [3:0] out   // out[3] clock/4, out[2:0] periods of clock/4
);
  logic [1:0] divider;
  logic [2:0] count;

  always_ff @(posedge in[1] or negedge in[0])
    if (!in[0]) divider <= '0;
    else divider <= divider + 2'd1;

  always_ff @(posedge divider[1] or negedge in[0])
    if (!in[0]) count <= '0;
    else count <= count + 3'd1;

  assign out = {divider[1], count};
endmodule
