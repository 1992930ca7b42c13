// Testbench that clocks the DFFHQNx1 model and prints each clock edge and QN change in fs.
`timescale 1ps/1fs

module dffhqnx1_specify_tb;
  reg CLK = 1'b0;
  reg D = 1'b1;
  wire QN;

  DFFHQNx1_ASAP7_75t_R dut (.CLK(CLK), .D(D), .QN(QN));

  always @(posedge CLK)
    $display("edge %0t", $realtime);

  always @(QN)
    $display("qn %b %0t", QN, $realtime);

  // D changes mid-way through the low phase, far from any edge
  initial begin
    $timeformat(-15, 0, "", 0);
    #1000 CLK = 1'b1;
    #1000 CLK = 1'b0;
    #500 D = 1'b0;
    #500 CLK = 1'b1;
    #1000 CLK = 1'b0;
    #500 D = 1'b1;
    #500 CLK = 1'b1;
    #1000 CLK = 1'b0;
    #1000 $display("done");
    $finish(0);
  end
endmodule
