`timescale 1ns/1ps

// clotiq_encoder against every thermometer and single-bubble code
module encoder_bench;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic [14:0] therm = '0;
  logic [3:0]  code;
  logic        ready;

  logic [14:0] words [0:255];
  int          expected [0:255];
  bit          seen [0:32767];
  int          total = 0;
  int          bubbles = 0;
  int          errors = 0;
  int          cases = 0;
  int          latency;

  clotiq_encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .therm(therm), .code(code), .ready(ready));

  always #2 clk = ~clk;

  function automatic logic [14:0] thermometer(int ones);
    return 15'((32'd1 << ones) - 1);
  endfunction

  // case list
  // A single-bubble word is a valid code with one bit flipped that is not itself
  // valid. Flipping each of 15 bits of 16 codes gives 240 words, of which 30 are
  // valid codes and 14 are reached twice (ones 0..m-1 and a lone one at m + 1,
  // from m ones and from m + 2 ones), which leaves 196.
  // The reference is what the three-input vote gives. A hole is filled, except
  // just below the top one, where the top one is lost. A stray one is dropped,
  // except just above the top one, where it fills the gap.
  initial begin
    for (int k = 0; k <= 15; k++) begin
      words[total] = thermometer(k);
      expected[total] = k;
      seen[thermometer(k)] = 1'b1;
      total++;
    end

    for (int k = 0; k <= 15; k++)
      for (int j = 0; j < 15; j++) begin
        logic [14:0] word;
        int reference;
        word = thermometer(k) ^ (15'd1 << j);
        if (seen[word]) continue;
        if (j < k) reference = (j == k - 2) ? k - 1 : k;
        else       reference = (j == k + 1) ? k + 1 : k;
        words[total] = word;
        expected[total] = reference;
        seen[word] = 1'b1;
        total++;
        bubbles++;
      end
  end

  initial begin
    #1;

    // reset and wake count
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < 9000 && ready !== 1'b1; n++)
      @(negedge clk);
    if (ready !== 1'b1) begin
      $display("ready error: still low after the wake count");
      errors++;
    end
    repeat (4) @(negedge clk);

    // latency from the sampling edge
    therm = '0;
    repeat (3) @(negedge clk);
    therm = '1;
    @(posedge clk);
    #0.1;
    latency = 0;
    while (code !== 4'd15 && latency < 4) begin
      @(posedge clk);
      #0.1;
      latency++;
    end
    if (latency != 1) begin
      $display("latency error: code after %0d clocks", latency);
      errors++;
    end

    // one case a clock
    // Word n is applied at negedge n and sampled at the next posedge, so its
    // code is read at negedge n + 2.
    for (int n = 0; n <= total + 1; n++) begin
      @(negedge clk);
      if (n > 1) begin
        cases++;
        if (code !== expected[n-2][3:0]) begin
          errors++;
          if (errors <= 10)
            $display("therm %b gives %b, expected %0d", words[n-2], code, expected[n-2]);
        end
      end
      if (n < total) therm = words[n];
    end

    $display("thermometer_cases = %0d", total - bubbles);
    $display("bubble_cases = %0d", bubbles);
    $display("latency_clocks = %0d", latency);
    $display("errors = %0d", errors);
    $display("cases = %0d", cases);
    $finish(0);
  end

  // watchdog
  initial begin
    #100000;
    $fatal(1, "encoder_bench did not finish");
  end

endmodule
