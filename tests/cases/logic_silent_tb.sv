// controller bench that finishes without a summary
module ft_logic_tb;
  initial begin
    $display("ft_logic_tb: reset with en low");
    $finish;
  end
endmodule
