`timescale 1ns / 1ps

module cal_logic_tb;

  localparam real PERIOD = 25.0;
  localparam real VREF = 0.4;
  localparam int BASE = 22;
  localparam real COMPARATOR_DELAY = 2.0;
  localparam int CYCLES = 52;
  localparam int CYCLES_PER_BIT = 8;
  localparam int BITS = 6;
  localparam int CYCLE_LIMIT = 100;
  localparam int HOLD_CYCLES = 1000;
  localparam int RESET_POINTS = 60;
  localparam int OFFSET_SAMPLES = 200;
  localparam int WATCHDOG_CYCLES = 100000;
  localparam real TOLERANCE = 0.001;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp;
  logic       pre;
  logic       chop;
  logic       strobe;
  logic       sample;
  logic [6:0] therm;
  logic [2:0] bin;
  logic       done;
  logic       range_err;
  logic [5:0] code;

  cal_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // check bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s, at %0.3f ns", what, $realtime);
    end
  endtask

  // replica and comparator
  // The DAC current is BASE + code units and Gm follows its square root, scaled so that the
  // step equals VREF exactly at the target code. The ratio is formed before the square root,
  // so an integer target gives exactly 1.0 and a comparator without offset keeps that code.
  real target = 32.0;
  real offset = 0.0;
  logic decision = 1'b0;
  logic toggling = 1'b0;
  logic noise = 1'b0;

  assign cmp = toggling ? noise : decision;

  // a 7 ns half period never lands on a clock edge
  always #7 noise = ~noise;

  function automatic real step(input int value);
    return VREF * $sqrt((BASE + value) / (BASE + target));
  endfunction

  function automatic bit above(input int value);
    return step(value) > VREF + offset;
  endfunction

  // the highest code whose step the comparator does not call above, found by a plain scan
  function automatic int scanned_code();
    for (int value = 63; value >= 0; value--) if (!above(value)) return value;
    return 0;
  endfunction

  function automatic int dac_code();
    int count;
    count = 0;
    for (int i = 0; i < 7; i++) count += therm[i];
    return 8 * count + bin;
  endfunction

  function automatic bit thermometer();
    for (int i = 1; i < 7; i++) if (therm[i] && !therm[i-1]) return 1'b0;
    return !$isunknown(therm);
  endfunction

  // integration window and bit timing
  real sample_fell = 0.0;
  real pre_fell = 0.0;
  real chop_rose = 0.0;
  real strobe_rose = 0.0;
  int  window_code = 0;
  int  strobe_code = 0;
  int  strobes = 0;

  always @(negedge sample) sample_fell = $realtime;

  always @(negedge pre) begin
    pre_fell = $realtime;
    window_code = dac_code();
    check(pre_fell - sample_fell > 2 * PERIOD - TOLERANCE && pre_fell - sample_fell < 2 * PERIOD + TOLERANCE,
          $sformatf("sample fell %0.3f ns before pre, expected two cycles", pre_fell - sample_fell));
  end

  always @(posedge chop) begin
    chop_rose = $realtime;
    check(chop_rose - pre_fell > PERIOD - TOLERANCE && chop_rose - pre_fell < PERIOD + TOLERANCE,
          $sformatf("chop rose %0.3f ns after pre fell, expected one cycle", chop_rose - pre_fell));
  end

  always @(posedge strobe) begin
    if (strobes > 0) begin
      check($realtime - strobe_rose > CYCLES_PER_BIT * PERIOD - TOLERANCE
            && $realtime - strobe_rose < CYCLES_PER_BIT * PERIOD + TOLERANCE,
            $sformatf("strobes %0.3f ns apart, expected %0d cycles", $realtime - strobe_rose, CYCLES_PER_BIT));
    end
    strobes++;
    strobe_rose = $realtime;
    strobe_code = dac_code();
    check(strobe_rose - pre_fell > 2 * PERIOD - TOLERANCE && strobe_rose - pre_fell < 2 * PERIOD + TOLERANCE,
          $sformatf("integration window of %0.3f ns, expected two cycles", strobe_rose - pre_fell));
    check(strobe_code == window_code,
          $sformatf("dac code moved from %0d to %0d during the integration", window_code, strobe_code));
    check(thermometer(), $sformatf("therm %b is no thermometer code", therm));
    check(strobe_code == code, $sformatf("therm %b and bin %b give %0d, code is %0d", therm, bin, strobe_code, code));
    decision <= #(COMPARATOR_DELAY) above(strobe_code);
  end

  // the precharge returns half a cycle after the strobe, except under reset
  always @(posedge pre) begin
    if (rst_n) begin
      check($realtime - strobe_rose > PERIOD / 2 - TOLERANCE && $realtime - strobe_rose < PERIOD / 2 + TOLERANCE,
            $sformatf("pre rose %0.3f ns after the strobe, expected half a cycle", $realtime - strobe_rose));
    end
  end

  // reset
  task automatic check_reset_state(input string label);
    check(code == 6'd32, $sformatf("%s: code %0d under reset, expected 32", label, code));
    check(therm == 7'b0001111 && bin == 3'd0,
          $sformatf("%s: therm %b bin %b under reset, expected 0001111 000", label, therm, bin));
    check(done === 1'b0, $sformatf("%s: done %b under reset", label, done));
    check(range_err === 1'b0, $sformatf("%s: range_err %b under reset", label, range_err));
    check(pre === 1'b1 && sample === 1'b1, $sformatf("%s: pre %b sample %b under reset", label, pre, sample));
    check(strobe === 1'b0 && chop === 1'b0, $sformatf("%s: strobe %b chop %b under reset", label, strobe, chop));
  endtask

  // rst_n falls between edges, is held across one rising edge and rises mid-cycle
  task automatic apply_reset(input string label);
    @(negedge clk);
    #5 rst_n = 1'b0;
    #1 check_reset_state($sformatf("%s, asynchronous", label));
    @(posedge clk);
    #1 check_reset_state($sformatf("%s, after a clock edge", label));
    strobes = 0;
    @(negedge clk);
    #2 rst_n = 1'b1;
  endtask

  // search
  task automatic run_to_done(input int expected, input string label);
    int cycles;
    bit early_error;
    cycles = 0;
    early_error = 1'b0;
    while (done !== 1'b1 && cycles < CYCLE_LIMIT) begin
      @(posedge clk);
      #1 cycles++;
      if (done !== 1'b1 && range_err !== 1'b0) early_error = 1'b1;
    end
    check(cycles == CYCLES, $sformatf("%s: %0d cycles from reset release to done, expected %0d", label, cycles, CYCLES));
    check(strobes == BITS, $sformatf("%s: %0d strobes before done, expected %0d", label, strobes, BITS));
    check(code == expected, $sformatf("%s: code %0d, expected %0d", label, code, expected));
    check(range_err === (expected == 0 || expected == 63),
          $sformatf("%s: range_err %b at code %0d", label, range_err, code));
    check(!early_error, $sformatf("%s: range_err high before done", label));
  endtask

  task automatic search(input real target_code, input real offset_v, input int expected);
    string label;
    label = $sformatf("target %0.2f offset %0.3f mV", target_code, 1e3 * offset_v);
    target = target_code;
    offset = offset_v;
    apply_reset(label);
    run_to_done(expected, label);
  endtask

  // hold after done
  task automatic hold(input int expected);
    string label;
    label = $sformatf("hold at code %0d", expected);
    toggling = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1 check(code == expected && done === 1'b1 && range_err === (expected == 0 || expected == 63),
               $sformatf("%s: code %0d done %b range_err %b while cmp toggles", label, code, done, range_err));
      check(pre === 1'b1 && sample === 1'b1 && strobe === 1'b0 && chop === 1'b0,
            $sformatf("%s: pre %b sample %b strobe %b chop %b while cmp toggles", label, pre, sample, strobe, chop));
    end
    toggling = 1'b0;
  endtask

  function automatic real midpoint(input int low);
    return (step(low) + step(low + 1)) / 2;
  endfunction

  // a search that never ends stops here, without a summary
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    $display("watchdog: no summary after %0d cycles", WATCHDOG_CYCLES);
    $finish;
  end

  initial begin
    int seed;
    seed = 20261223;

    // every target code
    for (int t = 0; t < 64; t++) search(t, 0.0, t);

    // targets between codes
    for (int t = 0; t < 63; t++) search(t + 0.5, 0.0, t);

    // an offset of half a step either side gives the neighbour
    for (int t = 0; t < 64; t++) begin
      target = t;
      search(t, midpoint(t - 1) - VREF, t > 0 ? t - 1 : 0);
      target = t;
      search(t, midpoint(t + 1) - VREF, t < 63 ? t + 1 : 63);
    end

    // drawn targets and offsets against a plain scan
    for (int n = 0; n < OFFSET_SAMPLES; n++) begin
      target = ({$random(seed)} % 6400) / 100.0;
      offset = (({$random(seed)} % 4001) - 2000.0) * 1e-5;
      search(target, offset, scanned_code());
    end

    // both end stops
    search(-3.0, 0.0, 0);
    search(70.0, 0.0, 63);
    search(32.0, 0.2, 63);
    search(32.0, -0.2, 0);

    // reset at every cycle of a search and after done
    for (int k = 1; k <= RESET_POINTS; k++) begin
      target = 20.0;
      offset = 0.0;
      apply_reset($sformatf("first search, reset after %0d cycles", k));
      repeat (k) @(posedge clk);
      search(45.0, 0.0, 45);
    end

    // code held after done
    search(37.0, 0.0, 37);
    hold(37);
    search(0.0, 0.0, 0);
    hold(0);
    search(63.0, 0.0, 63);
    hold(63);

    $display("cal_logic_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
