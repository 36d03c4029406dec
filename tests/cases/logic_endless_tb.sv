// controller bench that never finishes
`timescale 1ns / 1ps
module ft_logic_tb;
  logic clk = 1'b0;
  always #125 clk = ~clk;
endmodule
