// fluxtally controller logic testbench
`timescale 1ns / 1ps

module ft_logic_tb;

  localparam realtime Period = 250.0;
  localparam int WakeEdges = 22;
  localparam int ConversionCycles = 256;
  localparam int MaxPeriods = 40000;
  localparam int NumInputs = 17;

  real vin = 0.5;
  real vref = 1.0;
  real vcm = 0.9;
  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic en;
  logic model_cmp;
  logic cmp;
  logic pd_n;
  logic first;
  logic clk_core;
  logic [7:0] code;
  logic drdy;

  real inputs[NumInputs] = '{0.0, 0.0, 0.002, 0.005, 0.1, 0.25, 0.3, 0.5, 0.5, 0.7, 0.75, 0.9,
                             0.99, 0.994, 0.996, 1.0, 1.0};
  int sweep_codes[2][NumInputs];

  realtime cmp_delay = 1.0;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime drdy_rise = 0.0;
  realtime core_rise = 0.0;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;
  int drdy_pulses = 0;

  ft_controller controller (
      .clk, .rst_n, .en, .cmp, .pd_n, .first, .clk_core, .code, .drdy
  );

  ft_model core (
      .vin, .vref, .vcm, .pd_n, .first, .clk_core, .cmp(model_cmp)
  );

  // Stamp each clock edge before it happens, so that every process woken by the edge sees
  // its time. The clock can be stopped low and keeps its phase when it restarts.
  always #(Period / 2) begin
    if (clk_run) begin
      if (clk) last_fall = $realtime;
      else last_rise = $realtime;
      clk = ~clk;
    end
  end

  // Move the decision within its sampling window, from just after the rising edge to just
  // before the falling edge where the controller samples it (design review O3).
  always @(model_cmp) cmp <= #(cmp_delay) model_cmp;

  // check helpers
  function automatic void tally(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL: %s (at %0.1f ns)", what, $realtime);
    end
  endfunction

  function automatic void expect_that(input bit ok, input string what);
    tally(ok, what);
    if (ok) $display("  ok: %s", what);
  endfunction

  function automatic void unknown(input string value, input string where);
    unknown_outputs++;
    $display("UNKNOWN: %s %s (at %0.1f ns)", value, where, $realtime);
  endfunction

  function automatic void count_unknown(input string where);
    checks++;
    if ($isunknown(pd_n)) unknown($sformatf("pd_n is %b", pd_n), where);
    if ($isunknown(first)) unknown($sformatf("first is %b", first), where);
    if ($isunknown(clk_core)) unknown($sformatf("clk_core is %b", clk_core), where);
    if ($isunknown(code)) unknown($sformatf("code is %b", code), where);
    if ($isunknown(drdy)) unknown($sformatf("drdy is %b", drdy), where);
  endfunction

  // Code of the ideal core for the sum of its 256 samples in units of vref. For a steady
  // input this is ceil(256 vin/vref - 0.5), clipped to 0..255.
  function automatic int ideal_code(input real samples);
    real level = $ceil(samples - 0.5);
    if (level < 0.0) return 0;
    if (level > 255.0) return 255;
    return $rtoi(level);
  endfunction

  function automatic int steady_code(input real level);
    return ideal_code(ConversionCycles * level / vref);
  endfunction

  // reference timeline
  // edges counts the rising clk edges since en and rst_n were both high. The core is awake
  // from edge 2, the first conversion starts at edge 22, and the model takes the input at
  // each falling edge.
  int edges = 0;
  real conversion_sum = 0.0;
  int expected_code = 0;

  function automatic int cycle_at(input int count);
    return count < WakeEdges ? -1 : (count - WakeEdges) % ConversionCycles;
  endfunction

  function automatic int conversion_at(input int count);
    return count < WakeEdges ? -1 : (count - WakeEdges) / ConversionCycles;
  endfunction

  function automatic bit running();
    return en === 1'b1 && rst_n === 1'b1;
  endfunction

  always @(negedge en or negedge rst_n) edges = 0;

  always @(negedge rst_n) expected_code = 0;

  // compare every output with the timeline 10 ns after each clock edge, and count unknowns
  task automatic check_state(input bit after_rise);
    int count;
    int cycle;
    int conversion;
    bit want_first;
    bit want_core;
    bit want_drdy;
    string edge_name;
    count = running() ? edges : 0;
    cycle = cycle_at(count);
    conversion = conversion_at(count);
    want_first = count >= 2 && (count < WakeEdges || cycle == 0);
    want_core = after_rise && count >= 3;
    want_drdy = conversion >= 1 && cycle == (after_rise ? 1 : 0);
    edge_name = after_rise ? "rising" : "falling";
    count_unknown($sformatf("after the %s edge, rising edge %0d after en", edge_name, count));
    tally(pd_n === (count >= 2), $sformatf("pd_n is %b at rising edge %0d after en", pd_n, count));
    tally(first === want_first, $sformatf("first is %b at rising edge %0d after en", first, count));
    tally(clk_core === want_core,
          $sformatf("clk_core is %b after the %s edge, rising edge %0d after en", clk_core,
                    edge_name, count));
    tally(drdy === want_drdy,
          $sformatf("drdy is %b after the %s edge in cycle %0d", drdy, edge_name, cycle));
    tally(code === 8'(expected_code), $sformatf("code is %0d, expected %0d", code, expected_code));
  endtask

  always @(posedge clk) begin
    if (running()) edges++;
    #10;
    if (watching) check_state(1'b1);
  end

  always @(negedge clk) begin
    if (running() && edges >= WakeEdges) begin
      if (cycle_at(edges) == 0) begin
        if (conversion_at(edges) >= 1) expected_code = ideal_code(conversion_sum / vref);
        conversion_sum = 0.0;
      end
      conversion_sum += vin;
    end
    #10;
    if (watching) check_state(1'b0);
  end

  // output edges against the clock
  always @(pd_n)
    if (watching)
      tally(pd_n ? $realtime == last_rise : !running(), "pd_n changes only at a rising clk edge or with en low");

  always @(first)
    if (watching)
      tally($realtime == last_rise || (!running() && first === 1'b0),
            "first changes only just after a rising clk edge");

  always @(posedge clk_core) begin
    if (watching) tally($realtime == last_rise && pd_n === 1'b1, "clk_core rises with clk while awake");
    core_rise = $realtime;
  end

  always @(negedge clk_core)
    if (watching)
      tally(!running() || ($realtime == last_fall && $realtime - core_rise == Period / 2),
            "clk_core falls with clk after a whole high phase");

  always @(posedge drdy) begin
    if (watching) begin
      tally($realtime == last_fall, "drdy rises at a falling clk edge");
      drdy_pulses++;
    end
    drdy_rise = $realtime;
  end

  always @(negedge drdy)
    if (watching)
      tally(!running() || ($realtime == last_fall && $realtime - drdy_rise == Period),
            "drdy is high for exactly one clk period");

  always @(code)
    if (watching)
      tally($realtime == last_fall || rst_n !== 1'b1, "code changes only at a falling clk edge");

  // sequence helpers
  // Return 1 ns after the rising edge that starts the next conversion cycle of that number.
  task automatic wait_cycle(input int cycle);
    repeat (ConversionCycles + WakeEdges + 2) begin
      @(posedge clk);
      #1;
      if (running() && cycle_at(edges) == cycle) return;
    end
    tally(1'b0, $sformatf("conversion cycle %0d never came", cycle));
  endtask

  task automatic wait_drdy(input int max_cycles, output bit seen);
    seen = 1'b0;
    repeat (max_cycles) begin
      @(negedge clk);
      #1;
      if (drdy === 1'b1) begin
        seen = 1'b1;
        return;
      end
    end
  endtask

  // Raise en, or release rst_n with en high, 20 ns after a falling edge, and return 1 ns into
  // the first cycle 0.
  task automatic wake_up(input bit by_reset);
    int rises = 0;
    int first_cycles = 0;
    string cause;
    cause = by_reset ? "reset release" : "en";
    @(negedge clk);
    #20;
    if (by_reset) rst_n = 1'b1;
    else en = 1'b1;
    #1;
    count_unknown(by_reset ? "just after reset release with en high" : "just after en rises");
    while (pd_n !== 1'b1 && rises < 4) begin
      @(posedge clk);
      #1;
      rises++;
      if (rises == 1) count_unknown("one rising edge into the wake-up");
    end
    expect_that(rises == 2, $sformatf("pd_n rises at rising clk edge %0d after %s (2)", rises, cause));
    count_unknown("as pd_n rises");
    while (first === 1'b1 && first_cycles < 30) begin
      first_cycles++;
      if (first_cycles == 21) break;
      @(posedge clk);
      #1;
      if (first_cycles == 10) count_unknown("in the wake-up");
    end
    expect_that(first_cycles == 21 && cycle_at(edges) == 0,
                $sformatf("first high through the 20 wake-up cycles and cycle 0 (%0d cycles)",
                          first_cycles));
    count_unknown("in the first cycle 0");
  endtask

  // check the code at the drdy in the cycle 0 just started
  task automatic expect_code(input int expected, input string what);
    bit seen;
    wait_drdy(1, seen);
    expect_that(seen && code === 8'(expected), $sformatf("%s: drdy %0d, code %0d, expected %0d",
                                                         what, seen, code, expected));
  endtask

  task automatic power_down(input string when);
    int pulses;
    int kept;
    kept = code;
    en = 1'b0;
    #1;
    expect_that(pd_n === 1'b0 && first === 1'b0 && clk_core === 1'b0 && drdy === 1'b0,
                $sformatf("pd_n, first, clk_core and drdy fall at once when en falls %s", when));
    pulses = drdy_pulses;
    repeat (10) @(posedge clk);
    #1;
    expect_that(drdy_pulses == pulses && code === 8'(kept),
                $sformatf("no drdy and code %0d kept through power-down (%0d)", kept, code));
  endtask

  // The first drdy after a wake-up must come at the end of the first whole conversion.
  task automatic expect_first_code(input int expected, input string what);
    bit seen;
    int pulses;
    pulses = drdy_pulses;
    wait_drdy(ConversionCycles + 2, seen);
    expect_that(seen && drdy_pulses == pulses + 1 && edges == WakeEdges + ConversionCycles
                && code === 8'(expected),
                $sformatf("%s: first drdy at rising edge %0d after release (%0d), code %0d, expected %0d",
                          what, edges, WakeEdges + ConversionCycles, code, expected));
  endtask

  // scenarios
  task automatic sweep(input int pass);
    $display("ft_logic_tb: codes across the range, input changed at the start of cycle 0");
    vin = inputs[0];
    for (int i = 1; i <= NumInputs; i++) begin
      wait_cycle(0);
      if (i < NumInputs) vin = inputs[i];
      expect_code(steady_code(inputs[i-1]), $sformatf("%0.3f V", inputs[i-1]));
      sweep_codes[pass][i-1] = code;
      if (i == 1) count_unknown("after the first drdy");
    end
  endtask

  task automatic channel_change(input real old_level, input real new_level);
    $display("ft_logic_tb: channel change 1.1 us after drdy, %0.1f V to %0.1f V", old_level, new_level);
    wait_cycle(0);
    vin = old_level;
    wait_cycle(0);
    expect_code(steady_code(old_level), "old channel");

    // The change falls after the falling edges of cycles 0 to 4, so five samples are old.
    #1099;
    vin = new_level;
    wait_cycle(0);
    expect_code(ideal_code((5.0 * old_level + 251.0 * new_level) / vref),
                "next code holds five samples of the old channel");
    expect_that(code !== 8'(steady_code(new_level)) && code !== 8'(steady_code(old_level)),
                "next code lies between the two channels' codes");
    wait_cycle(0);
    expect_code(steady_code(new_level), "code after it is the new channel's");
  endtask

  task automatic cut_in_cycle_255(input real held, input real cut);
    $display("ft_logic_tb: en falls in cycle 255 after its falling edge");
    wait_cycle(0);
    vin = held;
    wait_cycle(0);
    vin = cut;
    expect_code(steady_code(held), "code before the cut conversion");

    // drop en 150 ns into cycle 255, after its falling edge
    wait_cycle(255);
    #149;
    power_down("in cycle 255");
    wake_up(1'b0);
    expect_first_code(steady_code(cut), "after a new wake-up");
  endtask

  task automatic cut_in_cycle_0(input real cut, input real next);
    $display("ft_logic_tb: en falls in cycle 0 before the 256th decision is sampled");
    wait_cycle(0);
    vin = cut;

    // drop en 20 ns into cycle 0, before its falling edge
    wait_cycle(0);
    #19;
    power_down("in cycle 0");
    vin = next;
    wake_up(1'b0);
    expect_first_code(steady_code(next), "after a new wake-up");
  endtask

  // Start 1 ns after drdy rose, where expect_first_code returns.
  task automatic stop_clock_with_drdy(input int held, input real next);
    $display("ft_logic_tb: en falls with the clock stopped while drdy is high");

    // stop the clock low, then drop en
    #19;
    clk_run = 1'b0;
    #20;
    en = 1'b0;
    #1;
    expect_that(drdy === 1'b0 && pd_n === 1'b0 && first === 1'b0 && clk_core === 1'b0
                && last_fall == drdy_rise && last_rise < drdy_rise,
                "drdy, pd_n, first and clk_core clear without a clock edge");

    // sleep 5 us, then restart the clock and wake up
    #5000;
    expect_that(drdy === 1'b0 && code === 8'(held), $sformatf("code %0d kept asleep (%0d)", held, code));
    vin = next;
    clk_run = 1'b1;
    wake_up(1'b0);
    expect_first_code(steady_code(next), "after wake-up from a stopped clock");
  endtask

  task automatic reset_while_converting();
    $display("ft_logic_tb: reset during a conversion with en high");

    // assert reset 30 ns into cycle 100
    wait_cycle(100);
    #29;
    rst_n = 1'b0;
    #1;
    count_unknown("in reset during a conversion");
    expect_that(pd_n === 1'b0 && first === 1'b0 && clk_core === 1'b0 && drdy === 1'b0 && code === 8'd0,
                "reset powers down and clears the code at once");
    repeat (3) @(posedge clk);
    #1;
    count_unknown("three clocks into the reset");

    // release reset with en high
    vin = 0.25;
    wake_up(1'b1);
    expect_first_code(steady_code(0.25), "after reset release with en high");
    count_unknown("after the first drdy following reset release");
  endtask

  task automatic run_pass(input int pass, input realtime delay);
    $display("ft_logic_tb: pass with cmp moving %0.0f ns after the rising clk edge", delay);
    cmp_delay = delay;
    vin = inputs[0];

    // wake up and run every scenario
    $display("ft_logic_tb: wake-up");
    wake_up(1'b0);
    sweep(pass);
    if (pass == 0) channel_change(1.0, 0.0);
    else channel_change(0.2, 0.8);
    cut_in_cycle_255(0.3, 0.7);
    cut_in_cycle_0(0.3, 0.5);
    stop_clock_with_drdy(steady_code(0.5), 0.7);
  endtask

  initial begin
    // hold reset with en low and the clock running
    $display("ft_logic_tb: reset with en low");
    rst_n = 1'b0;
    en = 1'b0;
    #400;
    count_unknown("in reset");
    expect_that(pd_n === 1'b0 && first === 1'b0 && clk_core === 1'b0 && drdy === 1'b0 && code === 8'd0,
                "reset state is power-down with code 0");

    // release reset and stay asleep
    @(negedge clk);
    #30;
    rst_n = 1'b1;
    watching = 1'b1;
    #1;
    count_unknown("just after reset release, en low");
    @(posedge clk);
    #1;
    count_unknown("one clock after reset release, en low");
    repeat (5) @(posedge clk);
    #1;
    count_unknown("six clocks after reset release, en low");
    expect_that(pd_n === 1'b0 && first === 1'b0 && clk_core === 1'b0 && drdy === 1'b0,
                "pd_n, first, clk_core and drdy stay low while en is low");

    // Park the core between passes, because a delay change must not reorder pending events.
    run_pass(0, 1.0);
    power_down("between passes");
    run_pass(1, 120.0);


    // compare the two passes
    $display("ft_logic_tb: same codes at both ends of the cmp window");
    for (int i = 0; i < NumInputs; i++)
      expect_that(sweep_codes[0][i] == sweep_codes[1][i],
                  $sformatf("%0.3f V gives code %0d and %0d", inputs[i], sweep_codes[0][i],
                            sweep_codes[1][i]));

    reset_while_converting();

    // report
    $display("ft_logic_tb summary: checks %0d failures %0d unknown_outputs %0d", checks, failures,
             unknown_outputs);
    $finish;
  end

  // Stop a run that hangs, counted in clock periods
  initial begin
    repeat (MaxPeriods) #(Period);
    $fatal(1, "ft_logic_tb: no summary within %0d clock periods", MaxPeriods);
  end

endmodule
