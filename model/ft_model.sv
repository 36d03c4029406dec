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

  // The integrator output and the OTA curve are against vcm; vin, vref and vcm are absolute.
  // Without +parameters=FILE the core is ideal. A file from the block runs of one corner must
  // give every parameter below and the whole curve, once each.
  real gain = 0.2;                      // Cs/Ci
  real half_gain = 0.1;                 // Ch/Ci, with the reset switch's injection
  real reset_level = 0.0;               // output after the Ci reset
  real injection0 = 0.0;                // step injected by the switches at vin = 0.5 V
  real injection1 = 0.0;                // its slope per volt of vin - 0.5 V
  real injection2 = 0.0;                // its curvature per square volt
  real comparator_offset = 0.0;         // threshold
  real vref_resistance = 0.0;           // source of vref, 0 for an ideal one
  real vref_capacitance = 0.0;          // decoupling on the vref pin
  real vcm_resistance = 0.0;            // source of vcm, 0 for an ideal one
  real vcm_capacitance = 0.0;           // decoupling on the vcm pin
  real sampling_capacitance = 94e-15;   // Cs, which draws the reference charge

  localparam int Parameters = 12;

  function automatic string parameter_name(int index);
    case (index)
      0: return "gain";
      1: return "half_gain";
      2: return "reset_level";
      3: return "injection0";
      4: return "injection1";
      5: return "injection2";
      6: return "comparator_offset";
      7: return "vref_resistance";
      8: return "vref_capacitance";
      9: return "vcm_resistance";
      10: return "vcm_capacitance";
      default: return "sampling_capacitance";
    endcase
  endfunction

  // OTA input error (summing node) against output, both from vcm, at rising outputs
  real curve_out[CurvePoints];
  real curve_error[CurvePoints];
  int curve_size = 0;

  real out = 0.0;

  // pin voltages behind the source resistances, and the input plate of Cs in phase 2
  real vref_pin = 0.0;
  real vcm_pin = 0.0;
  bit pins_set = 1'b0;
  real plate = 0.0;
  real half_plate = 0.0;
  realtime updated = 0;
  realtime phase1_start = 0;

  initial begin
    string path;
    string name;
    int file;
    real value;
    real error;
    int index;
    bit [Parameters-1:0] given;

    cmp = 1'b0;
    given = '0;
    if ($value$plusargs("parameters=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "ft_model: cannot read %s", path);
      while ($fscanf(file, "%s %f", name, value) == 2) begin
        index = -1;
        for (int i = 0; i < Parameters; i++) if (name == parameter_name(i)) index = i;
        if (index >= 0 && given[index])
          $fatal(1, "ft_model: parameter %s given twice in %s", name, path);
        if (index >= 0) given[index] = 1'b1;
        case (name)
          "gain": gain = value;
          "half_gain": half_gain = value;
          "reset_level": reset_level = value;
          "injection0": injection0 = value;
          "injection1": injection1 = value;
          "injection2": injection2 = value;
          "comparator_offset": comparator_offset = value;
          "vref_resistance": vref_resistance = value;
          "vref_capacitance": vref_capacitance = value;
          "vcm_resistance": vcm_resistance = value;
          "vcm_capacitance": vcm_capacitance = value;
          "sampling_capacitance": sampling_capacitance = value;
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
      if (!$feof(file)) $fatal(1, "ft_model: unreadable line in %s", path);
      $fclose(file);
      for (int i = 0; i < Parameters; i++)
        if (!given[i]) $fatal(1, "ft_model: parameter %s missing in %s", parameter_name(i), path);
      if (curve_size != CurvePoints)
        $fatal(1, "ft_model: %0d curve points in %s, %0d expected", curve_size, path, CurvePoints);
      if ((vref_resistance > 0.0 && vref_capacitance <= 0.0)
          || (vcm_resistance > 0.0 && vcm_capacitance <= 0.0) || sampling_capacitance <= 0.0)
        $fatal(1, "ft_model: a source resistance needs its decoupling, and Cs must be positive");
    end
  end

  // Relax a pin towards its source over the time since the last update. A zero resistance
  // is an ideal source.
  function automatic real relax(real pin, real source, real resistance, real capacitance,
                                realtime elapsed);
    if (resistance <= 0.0) return source;
    return source + (pin - source) * $exp(-elapsed * 1e-9 / (resistance * capacitance));
  endfunction

  // Share a plate's charge with a decoupled pin; an ideal source keeps its voltage.
  function automatic real share(real pin, real plate_before, real capacitance, real resistance,
                                real decoupling);
    if (resistance <= 0.0) return pin;
    return pin - capacitance * (pin - plate_before) / (decoupling + capacitance);
  endfunction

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

  // Decide at the end of phase 2. Phase 1 then starts: the input plates of Cs and Ch leave
  // their phase-2 voltages for vin and avss with their output plates on vcm, and vcm takes
  // that charge.
  always @(posedge clk_core or negedge pd_n) begin
    if (!pd_n) begin
      cmp <= 1'b0;
      vref_pin = vref;
      vcm_pin = vcm;
      pins_set = 1'b1;
      plate = 0.0;
      half_plate = 0.0;
    end else begin
      if (!pins_set) begin
        vref_pin = vref;
        vcm_pin = vcm;
        pins_set = 1'b1;
      end
      cmp <= out > comparator_offset;
      vref_pin = relax(vref_pin, vref, vref_resistance, vref_capacitance, $realtime - updated);
      vcm_pin = relax(vcm_pin, vcm, vcm_resistance, vcm_capacitance, $realtime - updated);
      if (vcm_resistance > 0.0)
        vcm_pin += (sampling_capacitance * (vin - plate)
                    - sampling_capacitance * half_gain / gain * half_plate) / vcm_capacitance;
      half_plate = 0.0;
      updated = $realtime;
      phase1_start = $realtime;
    end
  end

  // Move the charge of Cs (and of Ch in cycle 0, after the Ci reset) at the start of phase 2.
  // Charge balance on the summing node, against vcm:
  //   x - (1 + k) e(x) = x0 - e(x0) + k (vin - plate) - k (vcm1 - vcm2) + q(vin)
  // where plate is the Cs input plate at the end of phase 2 (vref's pin or avss) and vcm1 and
  // vcm2 are the vcm pin at the ends of phase 1 and phase 2. Phase 2 is taken as long as
  // phase 1 for the pins' recovery.
  always @(negedge clk_core or negedge pd_n) begin
    real x0;
    real vcm1;
    real vcm2;
    real half_cap;
    realtime half_period;
    if (!pd_n) begin
      out <= -vcm;
    end else begin
      half_period = $realtime - phase1_start;
      half_cap = sampling_capacitance * half_gain / gain;
      vref_pin = relax(vref_pin, vref, vref_resistance, vref_capacitance, $realtime - updated);
      vcm_pin = relax(vcm_pin, vcm, vcm_resistance, vcm_capacitance, $realtime - updated);
      updated = $realtime;
      vcm1 = vcm_pin;
      if (!first && cmp)
        vref_pin = share(vref_pin, vin, sampling_capacitance, vref_resistance, vref_capacitance);
      if (first)
        vref_pin = share(vref_pin, 0.0, half_cap, vref_resistance, vref_capacitance);
      vcm2 = relax(vcm_pin, vcm, vcm_resistance, vcm_capacitance, half_period);
      plate = !first && cmp ? relax(vref_pin, vref, vref_resistance, vref_capacitance, half_period)
                            : 0.0;
      if (first) begin
        x0 = reset_level;
        half_plate = relax(vref_pin, vref, vref_resistance, vref_capacitance, half_period);
        out <= settle(x0 - ota_error(x0) + gain * vin - half_gain * half_plate
                      - gain * (vcm1 - vcm2) + injection(vin), 1.0 + gain + half_gain);
      end else begin
        x0 = out;
        out <= settle(x0 - ota_error(x0) + gain * (vin - plate) - gain * (vcm1 - vcm2)
                      + injection(vin), 1.0 + gain);
      end
    end
  end

endmodule
