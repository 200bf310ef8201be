`timescale 1ns/1ps

// d_cosim top for ngspice, one input vector and one output vector
module clotiq_encoder_cosim (
  input  logic [16:0] pins_in,
  output logic [3:0]  pins_out
);

  // pins_in is {therm[14:0], rst_n, clk}
  clotiq_encoder encoder (
    .clk   (pins_in[0]),
    .rst_n (pins_in[1]),
    .therm (pins_in[16:2]),
    .code  (pins_out)
  );

endmodule
