// Four-bit shift register for mapping checks with each written library.
module shift4 (clk, din, dout);
  input clk;
  input din;
  output [3:0] dout;
  reg [3:0] stages;

  always @(posedge clk)
    stages <= {stages[2:0], din};

  assign dout = stages;
endmodule
