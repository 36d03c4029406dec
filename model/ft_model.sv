// fluxtally real-number core model
`timescale 1ns / 1ps

module ft_model #(
    parameter int CurvePoints = 41
) (
    input  real  vin,
    input  real  vref,
    input  real  vcm,
    input  logic pd_n,
    input  logic first,
    input  logic clk_core,
    output logic cmp
);

  // Voltages are against vcm. The defaults are the ideal core; a parameter file from the
  // block runs of one corner overrides them (+parameters=FILE, lines "name value").
  real gain = 0.2;               // Cs/Ci
  real half_gain = 0.1;          // Ch/Ci, with the reset switch's injection
  real reset_level = 0.0;        // output after the Ci reset
  real injection0 = 0.0;         // step injected by the switches at vin = 0.5 V
  real injection1 = 0.0;         // its slope per volt of vin - 0.5 V
  real injection2 = 0.0;         // its curvature per square volt
  real comparator_offset = 0.0;  // threshold

  // OTA input error (summing node) against output, both from vcm, at rising outputs
  real curve_out[CurvePoints];
  real curve_error[CurvePoints];
  int curve_size = 0;

  real out = 0.0;

  initial begin
    string path;
    string name;
    int file;
    real value;
    real error;

    cmp = 1'b0;
    if ($value$plusargs("parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "ft_model: cannot read %s", path);
      while ($fscanf(file, "%s %f", name, value) == 2) begin
        case (name)
          "gain": gain = value;
          "half_gain": half_gain = value;
          "reset_level": reset_level = value;
          "injection0": injection0 = value;
          "injection1": injection1 = value;
          "injection2": injection2 = value;
          "comparator_offset": comparator_offset = value;
          "curve": begin
            if (curve_size == CurvePoints || $fscanf(file, "%f", error) != 1)
              $fatal(1, "ft_model: bad curve line in %s", path);
            curve_out[curve_size] = value;
            curve_error[curve_size] = error;
            curve_size++;
          end
          default: $fatal(1, "ft_model: unknown parameter %s in %s", name, path);
        endcase
      end
      $fclose(file);
      if (curve_size == 1) $fatal(1, "ft_model: a curve needs two points or none");
    end
  end

  function automatic real injection(real v);
    real x = v - 0.5;
    return injection0 + injection1 * x + injection2 * x * x;
  endfunction

  // OTA input error at output x, linear between curve points and flat beyond them
  function automatic real ota_error(real x);
    if (curve_size == 0) return 0.0;
    if (x <= curve_out[0]) return curve_error[0];
    for (int i = 1; i < curve_size; i++)
      if (x <= curve_out[i])
        return curve_error[i-1] + (curve_error[i] - curve_error[i-1])
               * (x - curve_out[i-1]) / (curve_out[i] - curve_out[i-1]);
    return curve_error[curve_size-1];
  endfunction

  // Solve the phase-2 charge balance x - load * e(x) = target. e falls as x rises, so the
  // left side rises and the root is unique. Beyond the curve the output rests at its end.
  function automatic real settle(real target, real load);
    real low;
    real high;
    real f_low;
    real f_high;
    if (curve_size == 0) return target;
    for (int i = 1; i < curve_size; i++) begin
      low = curve_out[i-1];
      high = curve_out[i];
      f_low = low - load * curve_error[i-1] - target;
      f_high = high - load * curve_error[i] - target;
      if (f_low <= 0.0 && f_high >= 0.0)
        return f_high == f_low ? low : low - f_low * (high - low) / (f_high - f_low);
    end
    return target < curve_out[0] - load * curve_error[0] ? curve_out[0] : curve_out[curve_size-1];
  endfunction

  // decide at the end of phase 2
  always @(posedge clk_core or negedge pd_n) begin
    if (!pd_n) cmp <= 1'b0;
    else cmp <= out > comparator_offset;
  end

  // Move the charge of Cs (and of Ch in cycle 0, after the Ci reset) at the start of phase 2.
  // Charge balance on the summing node: x - (1 + k) e(x) = x0 - e(x0) + k (vin - d vref).
  always @(negedge clk_core or negedge pd_n) begin
    real x0;
    if (!pd_n) begin
      out <= -vcm;
    end else if (first) begin
      x0 = reset_level;
      out <= settle(x0 - ota_error(x0) + gain * vin - half_gain * vref + injection(vin),
                    1.0 + gain + half_gain);
    end else begin
      x0 = out;
      out <= settle(x0 - ota_error(x0) + gain * (vin - (cmp ? vref : 0.0)) + injection(vin),
                    1.0 + gain);
    end
  end

endmodule
