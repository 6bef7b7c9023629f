// Reset test of hq_cal: every output is known once rst_n is low, with or without a clock.
`timescale 1ns/1ps

module tb_hq_cal_reset;

  logic       clk = 1'b0, rst_n, cal, sel, pd, osc;
  logic [3:0] code_pin;
  logic [3:0] code, trim;
  logic       calm, kick, done;
  logic       clk_run = 1'b0;
  integer     unknown_outputs = 0;
  integer     checks = 0;

  hq_cal dut (.clk, .rst_n, .cal, .sel, .pd, .osc, .code_pin, .code, .trim, .calm, .kick, .done);

  initial forever
    if (clk_run) #10 clk = !clk;
    else begin
      clk = 1'b0;
      @(posedge clk_run);
    end

  // CHECK
  // every output bit that is not 0 or 1 counts once a check
  task automatic check(input string when);
    logic [10:0] outputs;
    outputs = {code, trim, calm, kick, done};
    checks = checks + 1;
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown_outputs = unknown_outputs + 1;
        $display("unknown output bit %0d (%b) %0s", i, outputs, when);
      end
  endtask

  task automatic sweep_inputs(input string when);
    for (int s = 0; s < 2; s++)
      for (int p = 0; p < 2; p++) begin
        sel = s[0];
        pd = p[0];
        code_pin = 4'd9;
        #5;
        check($sformatf("%0s, sel %0d, pd %0d", when, s, p));
      end
    sel = 1'b0;
    pd = 1'b0;
  endtask

  initial begin
    // inputs known, everything inside unknown, no clock edge yet
    cal = 1'b0;
    osc = 1'b0;
    sel = 1'b0;
    pd = 1'b0;
    code_pin = 4'd0;
    #5;
    rst_n = 1'b0;
    #5;
    sweep_inputs("in reset without a clock");

    // cal high and osc toggling while in reset, clock running
    clk_run = 1'b1;
    cal = 1'b1;
    repeat (8) #7 osc = !osc;
    sweep_inputs("in reset with a clock and cal high");

    // released with cal low, idle for a while
    cal = 1'b0;
    osc = 1'b0;
    #100;
    rst_n = 1'b1;
    #500;
    sweep_inputs("after reset, idle");

    // cal rising with no oscillation: the calibration must end with every output known
    cal = 1'b1;
    #200;
    check("calibrating");
    #20000;
    sweep_inputs("after a calibration with no oscillation");

    if (checks == 0) unknown_outputs = unknown_outputs + 1;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
