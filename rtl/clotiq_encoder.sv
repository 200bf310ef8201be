`timescale 1ns/1ps

// Thermometer-to-binary encoder for the fifteen comparators. The thermometer
// register is the sampling instant, the code leaves the output register one
// clock later, and each bit is voted with its two neighbours so that a single
// bubble moves the code by at most one. rst_n low or pd high clears the
// registers and drops ready at once, and the release passes through a two-flop
// synchroniser, after which a counter holds code at 0 and ready low while the
// rail settles. ready rises on the WAKE_CLOCKS-th rising edge of clk (8192,
// 32.8 us at 250 MHz) after the later of pd falling and rst_n rising, counting
// the synchroniser's two edges.
module clotiq_encoder #(
  parameter int WAKE_CLOCKS = 8192
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic [14:0] therm,
  output logic [3:0]  code,
  output logic        ready
);

  logic        clear_n;
  logic [1:0]  reset_pipe;
  logic        reset_n;
  logic [12:0] wake;
  logic        run;
  logic [14:0] therm_q;
  logic [16:0] padded;
  logic [15:0] voted;
  logic [14:0] one_hot;
  logic [3:0]  binary;

  function automatic logic [12:0] wake_step(logic [12:0] state);
    return {state[11:0], state[12] ^ state[3] ^ state[2] ^ state[0]};
  endfunction

  function automatic logic [12:0] wake_after(int steps);
    logic [12:0] state = 13'd1;
    for (int i = 0; i < steps; i++)
      state = wake_step(state);
    return state;
  endfunction

  localparam logic [12:0] WAKE_LAST = wake_after(WAKE_CLOCKS - 4);

  if (WAKE_CLOCKS < 4 || WAKE_CLOCKS > 8194)
    $error("WAKE_CLOCKS must lie from 4 to 8194 for the 13-bit LFSR");

  // reset synchroniser
  assign clear_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) reset_pipe <= 2'b00;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // wake counter
  // The count is a 13-bit LFSR (x^13 + x^4 + x^3 + x + 1, period 8191) because
  // the carry chain of a binary counter missed 4 ns at the slow corner. It holds
  // 1 up to the synchroniser's second edge and steps once an edge after it, so
  // run is set on edge WAKE_CLOCKS - 1 and ready one edge later.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)  wake <= 13'd1;
    else if (!run) wake <= wake_step(wake);

  // run releases the output register one edge before ready rises, so the first
  // code that ready marks is a sample and not the cleared 0.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      run   <= 1'b0;
      ready <= 1'b0;
    end else begin
      if (wake == WAKE_LAST) run <= 1'b1;
      ready <= run;
    end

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
  // Its clear comes from run, a flop, rather than a gate on its data input, so
  // the path from the thermometer register is the same as without power-down.
  always_ff @(posedge clk or negedge run)
    if (!run) code <= '0;
    else      code <= binary;

endmodule
