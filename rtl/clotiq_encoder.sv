`timescale 1ns/1ps

// Thermometer-to-binary encoder for the fifteen comparators. The thermometer
// register is the sampling instant, and the code leaves the output register one
// clock later. Each bit is voted with its two neighbours before the 1-of-n stage,
// so a single bubble moves the code by at most one. The reset is asserted
// asynchronously and released through a two-flop synchroniser.
module clotiq_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [14:0] therm,
  output logic [3:0]  code
);

  logic [1:0]  reset_pipe;
  logic        reset_n;
  logic [14:0] therm_q;
  logic [16:0] padded;
  logic [15:0] voted;
  logic [14:0] one_hot;
  logic [3:0]  binary;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // thermometer register
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) therm_q <= '0;
    else          therm_q <= therm;

  // majority vote
  assign padded = {1'b0, therm_q, 1'b1};

  always_comb begin
    for (int i = 0; i < 15; i++)
      voted[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2]) | (padded[i] & padded[i+2]);
    voted[15] = 1'b0;
  end

  // 1-of-n
  always_comb
    for (int i = 0; i < 15; i++)
      one_hot[i] = voted[i] & ~voted[i+1];

  // fat OR tree, one_hot[i] stands for code i + 1
  always_comb
    for (int b = 0; b < 4; b++) begin
      binary[b] = 1'b0;
      for (int i = 0; i < 15; i++)
        if (((i + 1) >> b) & 1)
          binary[b] = binary[b] | one_hot[i];
    end

  // output register
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else          code <= binary;

endmodule
