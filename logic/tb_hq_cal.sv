// Self-checking bench of hq_cal around an oscillator that follows the model's f_osc table.
`timescale 1ns/1ps

// OSCILLATOR
// f_osc of the code and trim applied, read again every half period, with a small random
// jitter so that the window's phase against clk moves. It starts after the kick and is
// held low while calm is low.
module osc_model (
  input  logic       calm,
  input  logic       kick,
  input  logic [3:0] code,
  input  logic [3:0] trim,
  output logic       osc
);
  real    f_osc [0:255];
  logic   dead = 1'b0;
  logic   running = 1'b0;
  logic   level = 1'b0;
  integer seed = 1;
  real    half_ns;

  assign osc = level & calm;

  always @(negedge kick)
    if (calm === 1'b1 && !dead && !running) begin
      running = 1'b1;
      #(20 + $unsigned($random(seed)) % 40);
      while (calm === 1'b1 && !dead) begin
        half_ns = 0.5e9 / f_osc[{code, trim}] * (1.0 + 0.002 * (($unsigned($random(seed)) % 1001) / 500.0 - 1.0));
        level = !level;
        #(half_ns);
      end
      level = 1'b0;
      running = 1'b0;
    end
endmodule

module tb_hq_cal;

  // DUT AND OSCILLATOR
  logic       clk = 1'b0, rst_n, cal = 1'b0, sel = 1'b1, pd = 1'b0;
  logic [3:0] code_pin = 4'd0;
  logic [3:0] code, trim;
  logic       calm, kick, done, osc;

  hq_cal dut (.clk, .rst_n, .cal, .sel, .pd, .osc, .code_pin, .code, .trim, .calm, .kick, .done);
  osc_model oscillator (.calm, .kick, .code, .trim, .osc);

  // CLOCK
  real    clk_half_ns = 10.0;
  logic   clk_run = 1'b0;
  integer clk_edges = 0;
  integer gated_edges = 0;

  initial forever
    if (clk_run) begin
      #(clk_half_ns);
      clk = clk_run ? !clk : 1'b0;
    end else begin
      clk = 1'b0;
      @(posedge clk_run);
    end

  always @(posedge clk) clk_edges = clk_edges + 1;
  always @(posedge dut.clk_gated) gated_edges = gated_edges + 1;

  // TABLE
  reg [8*16-1:0] corner, row_corner;
  real    f_osc [0:255];
  real    fc [0:255];
  real    trim_target = 0.0;
  integer coarse_keep = -1, coarse_pair = -1, trim_keep = -1, trim_pair = -1;
  integer failures = 0;
  integer rows = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %0s at %0t ns", what, $time);
  endtask

  task automatic read_table(input string path);
    integer handle, items, row_code, row_trim, periods, keep, pair, status;
    reg [8*1000-1:0] line;
    real f_w0, f_lin, osc_hz, fc_hz, count;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      fail({"no table ", path});
      return;
    end
    while (!$feof(handle)) begin
      line = 0;
      status = $fgets(line, handle);
      if (status == 0) continue;
      items = $sscanf(line, "# window %d target_count = %f keep_count = %d pair_sum = %d", periods, count, keep, pair);
      if (items == 4) begin
        if (periods == 4) begin
          coarse_keep = keep;
          coarse_pair = pair;
        end else if (periods == 10) begin
          trim_keep = keep;
          trim_pair = pair;
          trim_target = count;
        end
        continue;
      end
      row_corner = 0;
      items = $sscanf(line, "%s %d %d %f %f %f %f", row_corner, row_code, row_trim, f_w0, f_lin, osc_hz, fc_hz);
      if (items == 7 && row_code >= 0 && row_code < 16 && row_trim >= 0 && row_trim < 16 && osc_hz > 0 && fc_hz > 0) begin
        if (row_corner == corner) begin
          f_osc[16 * row_code + row_trim] = osc_hz;
          fc[16 * row_code + row_trim] = fc_hz;
          rows = rows + 1;
        end
      end else if (items > 0 && row_corner != "#")
        fail($sformatf("unread line in the table: %0s", line));
    end
    $fclose(handle);
    if (rows != 256) fail($sformatf("table has %0d rows for the corner, not 256", rows));
    if (trim_keep < 0 || coarse_keep < 0) fail("table has no target counts");
    for (int i = 0; i < 256; i++) oscillator.f_osc[i] = f_osc[i];
  endtask

  // CONSTANTS AGAINST THE TABLE
  // a synthesised netlist has no parameters, so GATE_LEVEL leaves this check out
  task automatic check_constants;
`ifndef GATE_LEVEL
    if (dut.COARSE_PERIODS != 4 || dut.TRIM_PERIODS != 10) fail("window lengths differ from the table's");
    if (dut.COARSE_KEEP != coarse_keep || dut.COARSE_PAIR != coarse_pair)
      fail($sformatf("coarse constants %0d %0d, table %0d %0d", dut.COARSE_KEEP, dut.COARSE_PAIR, coarse_keep, coarse_pair));
    if (dut.TRIM_KEEP != trim_keep || dut.TRIM_PAIR != trim_pair)
      fail($sformatf("trim constants %0d %0d, table %0d %0d", dut.TRIM_KEEP, dut.TRIM_PAIR, trim_keep, trim_pair));
`endif
  endtask

  // CALIBRATION
  real    started_ns, took_ns;
  logic [3:0] held_code, held_trim;

  task automatic start_clock(input real f_clk_mhz);
    clk_half_ns = 500.0 / f_clk_mhz;
    clk_run = 1'b1;
  endtask

  // raises cal and waits for calm to fall, at most limit_ns; took_ns is the time to done
  task automatic run_calibration(input real limit_ns);
    cal = 1'b0;
    #200;
    cal = 1'b1;
    started_ns = $realtime;
    while (calm !== 1'b1 && $realtime - started_ns < 1000) #10;
    while (calm === 1'b1 && $realtime - started_ns < limit_ns) #10;
    took_ns = $realtime - started_ns;
    #50;
  endtask

  task automatic expect_result(input string what, input logic [3:0] want_code, input logic [3:0] want_trim);
    if (done !== 1'b1) fail({what, ": done low"});
    else if (code !== want_code || trim !== want_trim)
      fail($sformatf("%0s: held %0d/%0d, expected %0d/%0d", what, code, trim, want_code, want_trim));
  endtask

  task automatic expect_kept(input string what);
    if (sel !== 1'b1) fail({what, ": sel must be high here"});
    if (code !== held_code || trim !== held_trim)
      fail($sformatf("%0s: code/trim %0d/%0d, the held pair was %0d/%0d", what, code, trim, held_code, held_trim));
  endtask

  // LOCK ACROSS THE RANGE
  // Best is judged by f_osc against the target the count stands for (40 f_clk/target count),
  // which is what the logic sees. A held pair passes when its f_osc error is at most the
  // best pair's plus one trim step at the held code: a 10-period window reads one clk cycle
  // either way with the phase of clk against osc (1.3% at 79 counts), so near the midpoint
  // of two settings either may be held. The cutoff error against f_clk/2 adds fc/f_osc's
  // spread over the corners (the table's k) and is held to the lock row's 5%.
  real worst_fc_error = 0.0, worst_time_ns = 0.0;

  task automatic lock_at(input real f_clk_mhz);
    real f_target, error, best_error, held_error, step, fc_error, best_fc_error;
    integer best, best_fc, held;
    start_clock(f_clk_mhz);
    run_calibration(40000);
    if (done !== 1'b1) begin
      fail($sformatf("f_clk %.1f MHz: no result", f_clk_mhz));
      return;
    end
    if (took_ns > 20000) fail($sformatf("f_clk %.1f MHz: calibration took %.0f ns", f_clk_mhz, took_ns));
    if (took_ns > worst_time_ns) worst_time_ns = took_ns;
    held = 16 * code + trim;
    f_target = 40.0 * f_clk_mhz * 1e6 / trim_target;
    best = 0;
    best_fc = 0;
    best_error = 1e9;
    best_fc_error = 1e9;
    for (int i = 0; i < 256; i++) begin
      error = f_osc[i] / f_target - 1.0;
      if (error < 0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = i;
      end
      fc_error = fc[i] / (f_clk_mhz * 0.5e6) - 1.0;
      if (fc_error < 0) fc_error = -fc_error;
      if (fc_error < best_fc_error) begin
        best_fc_error = fc_error;
        best_fc = i;
      end
    end
    held_error = f_osc[held] / f_target - 1.0;
    if (held_error < 0) held_error = -held_error;
    step = 0.0;
    if (trim < 15) step = f_osc[held + 1] / f_osc[held] - 1.0;
    if (trim > 0 && 1.0 - f_osc[held - 1] / f_osc[held] > step) step = 1.0 - f_osc[held - 1] / f_osc[held];
    fc_error = fc[held] / (f_clk_mhz * 0.5e6) - 1.0;
    $display("lock %0s f_clk %.1f MHz: held %0d/%0d, best by f_osc %0d/%0d, best by fc %0d/%0d, f_osc error %.2f%% (best %.2f%%), fc error %+.2f%% (best %.2f%%), %.2f us",
             corner, f_clk_mhz, code, trim, best / 16, best % 16, best_fc / 16, best_fc % 16,
             held_error * 100, best_error * 100, fc_error * 100, best_fc_error * 100, took_ns / 1000);
    if (held_error > best_error + step + 1e-9)
      fail($sformatf("f_clk %.1f MHz: held %0d/%0d is more than a trim step from the best %0d/%0d",
                     f_clk_mhz, code, trim, best / 16, best % 16));
    if (fc_error < 0) fc_error = -fc_error;
    if (fc_error > worst_fc_error) worst_fc_error = fc_error;
    if (fc_error > 0.05) fail($sformatf("f_clk %.1f MHz: cutoff %.2f%% off", f_clk_mhz, fc_error * 100));
  endtask

  // EDGE CASES
  integer edges_before;

  // a calibration to come back to, at 48 MHz
  task automatic settle_result;
    start_clock(48.0);
    run_calibration(40000);
    if (done !== 1'b1) fail("reference calibration at 48 MHz: no result");
    held_code = code;
    held_trim = trim;
  endtask

  task automatic case_pd_mid_calibration;
    settle_result();
    cal = 1'b0;
    #200;
    cal = 1'b1;
    wait (kick === 1'b1);
    @(posedge clk);
    #1;
    edges_before = clk_edges;
    pd = 1'b1;
    #1;
    if (clk_edges != edges_before) fail("pd: a clock edge came before the check");
    if (calm !== 1'b0 || kick !== 1'b0) fail("pd: calm or kick still high without a clock edge");
    #2000;
    expect_kept("pd mid-calibration");
    if (done !== 1'b0) fail("pd mid-calibration: done high after an unfinished calibration");
    pd = 1'b0;
    #3000;
    if (calm !== 1'b0) fail("pd released with cal high: a calibration started with no rising edge of cal");
    cal = 1'b0;
    #200;
  endtask

  task automatic case_rst_mid_calibration;
    settle_result();
    cal = 1'b0;
    #200;
    cal = 1'b1;
    #4000;
    @(posedge clk);
    #1;
    edges_before = clk_edges;
    rst_n = 1'b0;
    #1;
    if (clk_edges != edges_before) fail("rst_n: a clock edge came before the check");
    if (calm !== 1'b0 || kick !== 1'b0 || done !== 1'b0) fail("rst_n: calm, kick or done high without a clock edge");
    if (code !== 4'd0 || trim !== 4'd8) fail($sformatf("rst_n: held pair %0d/%0d, not 0/8", code, trim));
    cal = 1'b0;
    #200;
    rst_n = 1'b1;
    #200;
  endtask

  task automatic case_cal_low(input logic with_clock);
    settle_result();
    cal = 1'b0;
    #200;
    cal = 1'b1;
    #5000;
    if (!with_clock) begin
      clk_run = 1'b0;
      #200;
    end else begin
      @(posedge clk);
      #1;
    end
    edges_before = clk_edges;
    cal = 1'b0;
    #1;
    if (clk_edges != edges_before) fail("cal low: a clock edge came before the check");
    if (calm !== 1'b0 || kick !== 1'b0)
      fail(with_clock ? "cal low with clock: calm still high" : "cal low without clock: calm still high");
    expect_kept(with_clock ? "cal low with clock" : "cal low without clock");
    if (done !== 1'b0) fail("cal low: done high after an unfinished calibration");
    start_clock(48.0);
    #500;
  endtask

  task automatic case_clock_stops;
    settle_result();
    cal = 1'b0;
    #200;
    cal = 1'b1;
    #5000;
    clk_run = 1'b0;
    started_ns = $realtime;
    while (calm === 1'b1 && $realtime - started_ns < 100000) #10;
    if (calm !== 1'b0) fail("clock stopped: calibration never ended");
    else $display("clock stopped: calibration ended %.2f us later", ($realtime - started_ns) / 1000);
    if (done !== 1'b0) fail("clock stopped: done high");
    expect_kept("clock stopped");

    // a new rising edge of cal with the clock back calibrates again
    start_clock(48.0);
    run_calibration(40000);
    if (done !== 1'b1) fail("clock back: no result from the next calibration");
  endtask

  task automatic case_dead_oscillator;
    settle_result();
    oscillator.dead = 1'b1;
    run_calibration(40000);
    if (calm !== 1'b0) fail("dead oscillator: calibration never ended");
    else $display("dead oscillator: calibration ended after %.2f us", took_ns / 1000);
    if (done !== 1'b0) fail("dead oscillator: done high");
    expect_kept("dead oscillator");
    oscillator.dead = 1'b0;
    cal = 1'b0;
    #200;
  endtask

  task automatic case_beyond_range;
    real f_clk;
    f_clk = 0.9 * 2 * fc[0] / 1e6;
    start_clock(f_clk);
    run_calibration(60000);
    expect_result($sformatf("target %.2f MHz under the range", f_clk / 2), 4'd0, 4'd0);
    f_clk = 1.1 * 2 * fc[255] / 1e6;
    start_clock(f_clk);
    run_calibration(60000);
    expect_result($sformatf("target %.2f MHz over the range", f_clk / 2), 4'd15, 4'd15);
  endtask

  task automatic case_power_down_idle;
    settle_result();
    pd = 1'b1;
    #200;
    edges_before = gated_edges;
    #2000;
    if (gated_edges != edges_before) fail("power-down: the gated clock runs");
    expect_kept("power-down");
    if (done !== 1'b1 || calm !== 1'b0 || kick !== 1'b0) fail("power-down: done, calm or kick changed");
    pd = 1'b0;
    #500;
    expect_kept("power-down released");
    if (done !== 1'b1) fail("power-down released: done low");
  endtask

  task automatic case_select_and_hold;
    settle_result();
    #5000;
    if (calm !== 1'b0 || done !== 1'b1) fail("cal held high: a second calibration started");
    code_pin = 4'd5;
    sel = 1'b0;
    #10;
    if (code !== 4'd5 || trim !== 4'd8) fail($sformatf("sel low: %0d/%0d, not the pins' 5/8", code, trim));
    sel = 1'b1;
    #10;
    expect_kept("sel high");
    cal = 1'b0;
    #200;
  endtask

  // SEQUENCE
  initial begin
    string path;
    if (!$value$plusargs("corner=%s", corner)) corner = "tt";
    if (!$value$plusargs("table=%s", path)) path = "logic/osc_table.txt";
    if (!$value$plusargs("seed=%d", oscillator.seed)) oscillator.seed = 1;
    rst_n = 1'b1;
    #5;
    rst_n = 1'b0;
    read_table(path);
    check_constants();
    if (failures == 0) begin
      #100;
      rst_n = 1'b1;
      for (int f = 32; f <= 52; f++) lock_at(f);
      $display("lock %0s: worst cutoff error %.2f%%, longest calibration %.2f us", corner, worst_fc_error * 100,
               worst_time_ns / 1000);
      case_pd_mid_calibration();
      case_rst_mid_calibration();
      case_cal_low(1'b1);
      case_cal_low(1'b0);
      case_clock_stops();
      case_dead_oscillator();
      case_beyond_range();
      case_power_down_idle();
      case_select_and_hold();
    end
    $display("failures = %0d", failures);
    $finish;
  end

  // WATCHDOG OF THE BENCH
  initial begin
    #20ms;
    fail("bench time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
