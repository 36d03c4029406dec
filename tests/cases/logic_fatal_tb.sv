// controller bench that stops with an error
module ft_logic_tb;
  initial begin
    #10 $fatal(1, "ft_logic_tb: model parameters unreadable");
    $display("ft_logic_tb summary: checks 1 failures 0 unknown_outputs 0");
  end
endmodule
