// fluxtally model testbench for code records
`timescale 1ns / 1ps

module ft_histogram_tb;

  real vin;
  real vref = 1.0;
  real vcm = 0.9;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic cmp;
  logic pd_n;
  logic first;
  logic clk_core;
  logic drdy;
  logic [7:0] code;

  int samples = 108816;
  int periods = 1009;
  real amplitude = 0.548;
  real middle = 0.5;
  string codes_path = "codes.txt";
  int codes_file;
  int started = 0;
  int written = 0;

  ft_controller controller (
      .clk, .rst_n, .en, .cmp, .pd_n, .first, .clk_core, .code, .drdy
  );

  ft_model core (
      .vin, .vref, .vcm, .pd_n, .first, .clk_core, .cmp
  );

  always #125 clk = ~clk;

  // Start each conversion's sample with its cycle 0, because by drdy the next conversion
  // has already sampled. first rises once at wake-up and then at every cycle 0.
  always @(posedge first) begin
    vin = middle + amplitude * $sin(2.0 * 3.14159265358979 * periods * started / samples
                                    + 3.14159265358979 / samples);
    started++;
  end

  // record each code one clock after drdy
  always @(posedge clk) begin
    if (drdy) begin
      $fdisplay(codes_file, "%0d", code);
      written++;
      if (written == samples) begin
        $fclose(codes_file);
        $display("conversions = %0d", written);
        $finish;
      end
    end
  end

  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("middle=%f", middle));
    void'($value$plusargs("codes=%s", codes_path));
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "cannot write %s", codes_path);
    vin = middle;
    #300 rst_n = 1'b1;
    #200 en = 1'b1;
  end

endmodule
