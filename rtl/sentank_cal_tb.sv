// Sentank calibration testbench

`timescale 1ns / 1ps

module sentank_cal_tb;

  localparam real PERIOD = 50.0;
  localparam int NEVER = 16;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'b0;
  logic [3:0] code;
  logic       done;
  logic       low;
  logic       high;
  wire  [6:0] outputs = {code, done, low, high};

  int threshold = NEVER;
  int passed = 0;
  int failed = 0;

  sentank_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Model the amplitude and the falling-edge comparator
  always @(negedge clk) cmp <= (code >= threshold);

  function automatic void check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s (code %b done %b low %b high %b)",
               $time, what, code, done, low, high);
    end
  endfunction

  // Test a packed copy because Icarus 13 misreads $isunknown on a concatenation
  function automatic void check_known(input string where);
    check(!$isunknown(outputs), {"unknown output ", where});
  endfunction

  function automatic void check_reset(input string where);
    check_known(where);
    check(code == 4'b1000 && !done && !low && !high, {"reset values ", where});
  endfunction

  // Run one calibration against a threshold code, then hold EN low two cycles
  task automatic calibrate(input int level, input real skew);
    logic [3:0] expect_code;
    int expect_edge;
    int done_edge;
    logic [3:0] frozen;

    expect_code = (level >= NEVER) ? 4'd15 : 4'(level);
    expect_edge = (level <= 1) ? 9 : 8;
    threshold = level;
    done_edge = 0;

    en = 1'b1;
    #1 check(code == 4'b1000, $sformatf("first code, threshold %0d", level));

    for (int edge_count = 1; edge_count <= 12; edge_count++) begin
      @(posedge clk);
      #1 check_known($sformatf("edge %0d, threshold %0d", edge_count, level));
      if (done && done_edge == 0) done_edge = edge_count;
      if (done_edge != 0) check(done, "done dropped");
    end

    check(code == expect_code,
          $sformatf("frozen code %0d, expected %0d, threshold %0d", code, expect_code, level));
    check(done_edge == expect_edge,
          $sformatf("done at edge %0d, expected %0d, threshold %0d", done_edge, expect_edge, level));
    check(low == (level >= NEVER), $sformatf("low flag, threshold %0d", level));
    check(high == (level == 0), $sformatf("high flag, threshold %0d", level));
    $display("  threshold %0d: code %0d, done at edge %0d, low %b, high %b",
             level, code, done_edge, low, high);

    // Move the threshold and check that the code stays frozen
    frozen = code;
    threshold = 15 - level;
    repeat (4) @(posedge clk);
    #1 check(code == frozen && done, $sformatf("code held, threshold %0d", level));

    #(skew) en = 1'b0;
    #1 check_reset($sformatf("after EN fall, threshold %0d", level));
    #(2 * PERIOD - 1);
  endtask

  initial begin
    $display("sentank_cal_tb: reset test");
    en = 1'b0;
    #1 check_reset("at power-up");
    #(3 * PERIOD + 3);

    $display("sentank_cal_tb: thresholds 0 to 15 and never reached");
    for (int level = 0; level <= NEVER; level++) begin
      calibrate(level, 4.0 + (7 * level) % 40);
    end

    $display("sentank_cal_tb: EN dropped during the search");
    threshold = 9;
    en = 1'b1;
    repeat (6) @(posedge clk);
    #3 en = 1'b0;
    #1 check_reset("after aborted search");
    #(2 * PERIOD - 1);
    calibrate(9, 11.0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "sentank_cal_tb failed");
    $finish;
  end

endmodule
