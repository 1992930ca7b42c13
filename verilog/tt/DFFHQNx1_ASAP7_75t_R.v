// Verilog model of DFFHQNx1_ASAP7_75t_R at tt (0.70 V, 25 C), written by tocsin run (tocsin/cli.py)
// run 20261220T054527Z-99b8b357-735acd92: every figure is from ngspice 45 binary a99b287a8975aacd on the kit's .sp netlist
`timescale 1ps/1fs

module DFFHQNx1_ASAP7_75t_R (CLK, D, QN);
  input CLK, D;
  output QN;
  reg stored;

  always @(posedge CLK)
    stored <= D;

  assign QN = ~stored;

  // delays at clock slew 20 ps and load 2.88 fF
  specify
    (posedge CLK => (QN -: D)) = (66.577, 66.932);
  endspecify
endmodule
