`timescale 1ns/1ps

// clotiq_encoder through power-down, reset and the wake count
module encoder_powerdown;

  localparam int WAKE_CLOCKS = 8192;
  localparam int WAKE_LIMIT = 9000;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n;
  logic        pd = 1'b0;
  logic [14:0] therm = 'x;
  logic [3:0]  code;
  logic        ready;

  bit armed = 1'b0;
  int edges = 0;
  int powerdown_errors = 0;
  int unknown_outputs = 0;
  int ready_clocks = -1;
  int reset_ready_clocks = -1;
  int wakes = 0;
  int code_checks = 0;

  clotiq_encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .therm(therm), .code(code), .ready(ready));

  always #2 if (clock_on) clk = ~clk;

  always @(posedge clk) edges++;

  function automatic logic [14:0] thermometer(int ones);
    return 15'((32'd1 << ones) - 1);
  endfunction

  task automatic fail(input string what);
    powerdown_errors++;
    if (powerdown_errors <= 10)
      $display("%0.1f ns: %s (code %b, ready %b)", $realtime, what, code, ready);
  endtask

  task automatic observe;
    for (int b = 0; b < 4; b++)
      if (code[b] === 1'bx || code[b] === 1'bz) unknown_outputs++;
    if (ready === 1'bx || ready === 1'bz) unknown_outputs++;
    if (ready !== 1'b1 && code !== 4'd0) fail("code nonzero while ready is low");
    if ((pd !== 1'b0 || rst_n !== 1'b1) && ready !== 1'b0) fail("ready high in power-down or reset");
  endtask

  // every clock, just after the edge
  always @(posedge clk)
    if (armed) begin
      #0.1;
      observe;
    end

  // outputs cleared with no clock edge
  task automatic expect_cleared(input string what);
    int start;
    start = edges;
    #0.1;
    if (edges != start) fail({what, ": test timing, a clock edge fell inside the check"});
    if (ready !== 1'b0) fail({what, ": ready did not drop at once"});
    if (code !== 4'd0) fail({what, ": code did not clear at once"});
  endtask

  // Rising edges from the release up to and including the one that raises
  // ready. Call it at the release, between clock edges, with ready low.
  task automatic measure(output int clocks, input logic [14:0] word, input int expected);
    if (ready !== 1'b0) fail("ready high at the release");
    clocks = 0;
    while (clocks < WAKE_LIMIT) begin
      @(posedge clk);
      clocks++;
      #0.1;
      if (ready === 1'b1) break;
    end
    wakes++;
    if (ready !== 1'b1) begin
      fail("ready did not rise");
      clocks = -1;
    end else if (clocks != WAKE_CLOCKS) begin
      fail($sformatf("ready rose after %0d clocks", clocks));
    end
    if (code !== 4'(expected)) fail($sformatf("first code after ready is %0d, expected %0d", code, expected));
    if (therm !== word) fail("test timing, therm changed during the count");
  endtask

  // Comparators unknown for the first clocks of the count, as after the rail's
  // collapse, and then a steady thermometer word.
  task automatic settle(input logic [14:0] word);
    therm = 'x;
    repeat (100) @(negedge clk);
    therm = word;
  endtask

  // Word n is applied at negedge n and read at negedge n + 2.
  task automatic spot_check;
    logic [14:0] words [0:7];
    int expected [0:7];
    words = '{thermometer(0), thermometer(15), thermometer(3), thermometer(9),
              thermometer(12), thermometer(1), thermometer(14), 15'b000000000111101};
    expected = '{0, 15, 3, 9, 12, 1, 14, 6};
    for (int n = 0; n <= 9; n++) begin
      @(negedge clk);
      if (n > 1) begin
        code_checks++;
        if (code !== expected[n-2][3:0])
          fail($sformatf("therm %b gives %0d, expected %0d", words[n-2], code, expected[n-2]));
      end
      if (n < 8) therm = words[n];
    end
  endtask

  initial begin
    int clocks;

    // power-up reset with pd low, comparators unknown
    rst_n = 1'b0;
    #1;
    armed = 1'b1;
    observe;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    fork
      measure(reset_ready_clocks, thermometer(5), 5);
      settle(thermometer(5));
    join
    spot_check;

    // pd with the clock running and ready high
    @(negedge clk);
    #0.5;
    pd = 1'b1;
    expect_cleared("pd with the clock running");
    therm = 'x;
    repeat (20) @(negedge clk);
    #0.7;
    pd = 1'b0;
    fork
      measure(ready_clocks, thermometer(8), 8);
      settle(thermometer(8));
    join

    // pd pulse of 1.1 ns between clock edges
    @(posedge clk);
    #0.7;
    pd = 1'b1;
    expect_cleared("short pd pulse");
    #1.0;
    pd = 1'b0;
    fork
      measure(clocks, thermometer(10), 10);
      settle(thermometer(10));
    join

    // pd pulse of 3 ns across a rising edge, halfway through the count
    @(negedge clk);
    #1.5;
    pd = 1'b1;
    expect_cleared("pd pulse across an edge");
    #2.9;
    pd = 1'b0;
    repeat (WAKE_CLOCKS / 2) @(negedge clk);
    #1.5;
    pd = 1'b1;
    #3.0;
    pd = 1'b0;
    measure(clocks, thermometer(10), 10);

    // pd pulse with the clock stopped, clock restarted 2 us after pd falls
    @(negedge clk);
    clock_on = 1'b0;
    #10;
    pd = 1'b1;
    expect_cleared("pd with the clock stopped");
    therm = 'x;
    #100;
    pd = 1'b0;
    fork
      measure(clocks, thermometer(2), 2);
      begin
        repeat (20) begin
          #100;
          observe;
          if (ready !== 1'b0) fail("ready rose with the clock stopped");
        end
        therm = thermometer(2);
        clock_on = 1'b1;
      end
    join
    spot_check;

    // reset with pd high, rst_n released first
    @(negedge clk);
    #0.5;
    pd = 1'b1;
    expect_cleared("pd before reset");
    #1.0;
    rst_n = 1'b0;
    therm = 'x;
    repeat (5) @(negedge clk);
    #0.5;
    rst_n = 1'b1;
    repeat (50) @(negedge clk);
    #0.7;
    pd = 1'b0;
    fork
      measure(clocks, thermometer(11), 11);
      settle(thermometer(11));
    join

    // reset with pd high, pd released first
    @(negedge clk);
    #0.5;
    rst_n = 1'b0;
    expect_cleared("reset before pd");
    #1.0;
    pd = 1'b1;
    therm = 'x;
    repeat (5) @(negedge clk);
    #0.5;
    pd = 1'b0;
    repeat (50) @(negedge clk);
    #0.7;
    rst_n = 1'b1;
    fork
      measure(clocks, thermometer(4), 4);
      settle(thermometer(4));
    join

    // reset with pd low and ready high
    @(negedge clk);
    #0.5;
    rst_n = 1'b0;
    expect_cleared("reset with the clock running");
    therm = 'x;
    repeat (5) @(negedge clk);
    #0.7;
    rst_n = 1'b1;
    fork
      measure(clocks, thermometer(13), 13);
      settle(thermometer(13));
    join
    spot_check;

    $display("ready_clocks = %0d", ready_clocks);
    $display("reset_ready_clocks = %0d", reset_ready_clocks);
    $display("wakes = %0d", wakes);
    $display("code_checks = %0d", code_checks);
    $display("powerdown_errors = %0d", powerdown_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // watchdog
  initial begin
    #1000000;
    $fatal(1, "encoder_powerdown did not finish");
  end

endmodule
