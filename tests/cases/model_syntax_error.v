// Flop model with a missing semicolon after the port declaration.
`timescale 1ps/1fs

module DFFHQNx1_ASAP7_75t_R (CLK, D, QN);
  input CLK, D
  output QN;
  reg stored;

  always @(posedge CLK)
    stored <= D;

  assign QN = ~stored;
endmodule
