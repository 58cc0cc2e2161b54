// Sentank calibration reset testbench

`timescale 1ns / 1ps

module sentank_cal_reset_tb;

  localparam real PERIOD = 50.0;
  localparam int THRESHOLD = 6;

  // Initialize EN in its declaration so that the logic sees no event on it,
  // as with a level held low through power-up
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] code;
  logic       done;
  logic       low;
  logic       high;
  wire  [6:0] outputs = {code, done, low, high};

  int      unknown = 0;
  int      unknown_before = 0;
  int      failed = 0;
  realtime first_edge = -1.0;
  realtime last_before = -1.0;
  bit      was_unknown = 1'b0;

  sentank_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Model the amplitude and the falling-edge comparator
  always @(negedge clk) cmp <= (code >= THRESHOLD);

  // Note the first rising edge
  initial begin
    @(posedge clk);
    first_edge = $realtime;
  end

  // Sample the outputs between events, every nanosecond, and report each
  // stretch of unknown samples after the first edge where it starts.
  // Test a packed copy because Icarus 13 misreads $isunknown on a concatenation
  initial begin
    #0.5;
    forever begin
      if ($isunknown(outputs)) begin
        if (first_edge < 0) begin
          unknown_before++;
          last_before = $realtime;
        end else begin
          unknown++;
          if (!was_unknown)
            $display("FAIL at %0.1f ns: unknown output (code %b done %b low %b high %b)",
                     $realtime, code, done, low, high);
        end
      end
      was_unknown = $isunknown(outputs) && first_edge >= 0;
      #1;
    end
  end

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failed++;
      $display("FAIL at %0.1f ns: %s (code %b done %b low %b high %b)",
               $realtime, what, code, done, low, high);
    end
  endfunction

  function automatic void check_reset(input string where);
    check(code == 4'b1000 && done === 1'b0 && low === 1'b0 && high === 1'b0,
          {"reset values ", where});
  endfunction

  initial begin
    $display("EN low from time zero, clock running");
    #(3 * PERIOD + 10);
    check_reset("with EN low since power-up");

    $display("EN high at %0.1f ns, low again after five edges", $realtime);
    en = 1'b1;
    repeat (5) @(posedge clk);
    #3 check(code != 4'b1000 || done, "search under way");
    en = 1'b0;
    #1 check_reset("1 ns after EN fell mid-search");

    // Hold EN low for two cycles, then calibrate to the end
    #(2 * PERIOD - 1);
    $display("EN high at %0.1f ns, calibration to the end", $realtime);
    en = 1'b1;
    repeat (9) @(posedge clk);
    #1 check(done && code == 4'(THRESHOLD) && !low && !high, "frozen at the threshold code");
    #(2 * PERIOD);

    if (unknown_before == 0) $display("outputs known from time zero");
    else
      $display("outputs unknown at %0d samples up to %0.1f ns, before the first clock edge at %0.1f ns",
               unknown_before, last_before, first_edge);
    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failed);
    $finish(0);
  end

endmodule
