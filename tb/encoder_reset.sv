`timescale 1ns/1ps

// clotiq_encoder from power-up: unknown inputs in reset, known outputs after it
module encoder_reset;

  logic        clk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rst_n;
  logic        pd = 1'b0;
  logic [14:0] therm = 'x;
  logic [3:0]  code;
  logic        ready;

  int unknown_outputs = 0;
  int reset_errors = 0;

  clotiq_encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .therm(therm), .code(code), .ready(ready));

  always #2 if (clock_on) clk = ~clk;

  task automatic check(input bit in_reset);
    for (int b = 0; b < 4; b++)
      if (code[b] === 1'bx || code[b] === 1'bz) unknown_outputs++;
    if (ready === 1'bx || ready === 1'bz) unknown_outputs++;
    if (in_reset && (code !== 4'd0 || ready !== 1'b0)) reset_errors++;
  endtask

  // wake count, then two clocks for the code
  task automatic wake;
    for (int n = 0; n < 9000 && ready !== 1'b1; n++) begin
      @(negedge clk);
      check(0);
    end
    repeat (2) begin
      @(negedge clk);
      check(0);
    end
  endtask

  initial begin
    // power-up with the clock stopped, so only the asynchronous path can clear
    #1;
    rst_n = 1'b0;
    #2;
    check(1);

    // clock running, reset held, comparators still unknown
    clock_on = 1'b1;
    repeat (4) begin
      @(negedge clk);
      check(1);
    end

    // release with known data, which reaches the code once ready rises
    therm = 15'h007f;
    rst_n = 1'b1;
    wake;
    if (code !== 4'd7) reset_errors++;

    // assert again between edges and with unknown data
    #1;
    rst_n = 1'b0;
    therm = 'x;
    #0.5;
    check(1);
    repeat (3) begin
      @(negedge clk);
      check(1);
    end

    // second release
    therm = 15'h0fff;
    rst_n = 1'b1;
    wake;
    if (code !== 4'd12) reset_errors++;

    $display("reset_errors = %0d", reset_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // watchdog
  initial begin
    #100000;
    $fatal(1, "encoder_reset did not finish");
  end

endmodule
