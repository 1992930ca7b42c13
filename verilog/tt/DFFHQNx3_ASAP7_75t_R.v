// Verilog model of DFFHQNx3_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
// run 20261220T204951Z-ab70f0d9-669df49a: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist
`timescale 1ps/1fs

module DFFHQNx3_ASAP7_75t_R (CLK, D, QN);
  input CLK, D;
  output QN;
  reg stored;

  always @(posedge CLK)
    stored <= D;

  assign QN = ~stored;

  // delays at clock slew 20 ps and load 2.88 fF
  specify
    (posedge CLK => (QN -: D)) = (71.979, 79.822);
  endspecify
endmodule
