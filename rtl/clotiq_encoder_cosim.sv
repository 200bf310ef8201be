`timescale 1ns/1ps

// d_cosim top for ngspice, one input vector and one output vector
module clotiq_encoder_cosim #(
  parameter int WAKE_CLOCKS = 8192
) (
  input  logic [17:0] pins_in,
  output logic [4:0]  pins_out
);

  // pins_in is {therm[14:0], pd, rst_n, clk}, pins_out is {ready, code[3:0]}
  clotiq_encoder #(.WAKE_CLOCKS(WAKE_CLOCKS)) encoder (
    .clk   (pins_in[0]),
    .rst_n (pins_in[1]),
    .pd    (pins_in[2]),
    .therm (pins_in[17:3]),
    .code  (pins_out[3:0]),
    .ready (pins_out[4])
  );

endmodule
