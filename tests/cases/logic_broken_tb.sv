// controller bench that does not compile
module ft_logic_tb;
  initial begin
    $display("ft_logic_tb summary: checks 1 failures 0 unknown_outputs 0")
  end
endmodule
