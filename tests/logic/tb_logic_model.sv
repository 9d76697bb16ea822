// Self-checking testbench of bomret_logic around the real-number model of VGND and the detector.
`timescale 1ns/1ps

module tb_logic_model;

  // TIMING
  localparam real PERIOD     = 1000.0;     // eval_clk, ns
  localparam real EVAL_PHASE = 3.0;        // eval_clk edges sit off the 10 ns grid of clk
  localparam real TESTER_PERIODS = 7.0;    // test rising to done, at most

  // The detector sees arm 0.5 ns and fire 1 ns after the logic drives them,
  // standing for its drivers. Without these delays a zero-delay run would order
  // the clear of above against the search's sampling edge, and the rise of arm
  // against fire in test mode, by event order alone.
  localparam real ARM_DELAY  = 0.5;
  localparam real FIRE_DELAY = 1.0;

  // STIMULUS AND OUTPUTS
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic       we = 1'b0;
  logic [5:0] addr = '0;
  logic [3:0] wdata = '0;
  logic       sleep = 1'b0;
  logic       validate = 1'b0;
  logic       eval_clk = 1'b0;
  logic       test = 1'b0;
  logic [4:0] trim = '0;
  logic [3:0] sa_done;

  `include "logic_outputs.svh"

  logic       above;
  real        vgnd;
  logic       force_en = 1'b0;
  real        force_level = 0.0;
  logic       arm_detector;
  logic       fire_detector;

  bomret_logic dut (
    .clk, .rst_n, .en, .we, .addr, .wdata, .sleep, .validate, .eval_clk, .test,
    .trim, .above, .sa_done,
    .row, .col, .din, .pre_n, .wl_en, .we_en, .sa_en, .footer_on, .power, .fire,
    .arm, .shift, .select, .valid, .code, .done
  );

  assign #(ARM_DELAY) arm_detector = arm;
  assign #(FIRE_DELAY) fire_detector = fire;

  bomret_model #(.PARAMS("logic_model.par")) model (
    .footer_on, .power, .fire(fire_detector), .arm(arm_detector), .shift, .select,
    .force_en, .force_level, .above, .vgnd
  );

  // The sense amplifiers finish 2 ns into the low phase of a read.
  assign #2 sa_done = {4{sa_en}};

  // CLOCKS
  logic clk_run = 1'b0;
  logic eval_run = 1'b0;

  always begin
    #10;
    if (clk_run) clk = ~clk;
  end

  initial begin
    #(EVAL_PHASE);
    forever begin
      #(PERIOD / 2);
      if (eval_run) eval_clk = ~eval_clk;
    end
  end

  // COUNTS
  int checks = 0;
  int failures = 0;
  int trim_checks = 0;
  int trim_failures = 0;
  real trim_periods = 0.0;
  int expected_search = -1;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  task automatic trim_check(input logic condition, input string what);
    trim_checks++;
    if (condition !== 1'b1) begin
      trim_failures++;
      $display("FAIL trim %t: %s", $realtime, what);
    end
  endtask

  // SEQUENCING MONITORS
  int fires = 0;
  int powers = 0;
  realtime arm_rose_at = -1.0;
  realtime power_rose_at = -1.0;
  realtime fire_rose_at = -1.0;
  realtime valid_fell_at = -1.0;
  realtime done_rose_at = -1.0;

  always @(posedge power) begin
    powers++;
    if (power_rose_at < 0) power_rose_at = $realtime;
    #0.2;
    check(eval_clk && !fire && !footer_on, "power only in the high phase of eval_clk, footer off");
    check(shift ? !arm : arm, "arm held in the high phase in test, set otherwise");
  end

  always @(posedge fire) begin
    fires++;
    if (fire_rose_at < 0) fire_rose_at = $realtime;
    #0.2;
    check(!eval_clk && arm && !power && !footer_on, "fire only in the low phase of eval_clk, armed");
  end

  always @(negedge eval_clk) begin
    #0.2;
    check(!power, "power ends with the high phase");
  end

  always @(posedge eval_clk) begin
    #0.2;
    check(!fire, "fire ends with the low phase");
  end

  always @(posedge arm) if (arm_rose_at < 0) arm_rose_at = $realtime;
  always @(negedge valid) valid_fell_at = $realtime;
  always @(posedge done) done_rose_at = $realtime;

  // ACCESS HELPERS
  `include "clk_phases.svh"

  task automatic park_clk;
    if (clk_run) begin
      @(negedge clk);
      clk_run = 1'b0;
    end
  endtask

  function automatic logic [3:0] pattern(input int address);
    return address[3:0] ^ {address[5:4], address[5:4]};
  endfunction

  task automatic write_word(input logic [5:0] address, input logic [3:0] data);
    en = 1'b1;
    we = 1'b1;
    addr = address;
    wdata = data;
    high_phase();
    en = 1'b0;
    we = 1'b0;
    check(wl_en && we_en && !sa_en && pre_n, "write: wordline and write drivers in the high phase");
    check(row == address[5:2] && col == 4'b0001 << address[1:0] && din == data, "write: row, column and data");
    low_phase();
    check(!wl_en && !we_en && !sa_en, "write ends with the high phase");
  endtask

  task automatic fill_bank;
    for (int address = 0; address < 64; address++) write_word(address[5:0], pattern(address));
    idle(1);
  endtask

  task automatic validate_bank;
    validate = 1'b1;
    high_phase();
    validate = 1'b0;
    check(!valid, "valid waits one edge after validate is sampled");
    high_phase();
    check(valid, "validate sets valid");
  endtask

  // SLEEP ENTRY
  // The clk edge that samples sleep comes offset ns after a rising edge of
  // eval_clk (before it where negative), with clk parked on either side. arm
  // must rise at the second rising edge of eval_clk after that clk edge, and the
  // first decision must come within 2.5 periods of it.
  task automatic enter_sleep(input real offset);
    realtime sampled_at;
    realtime reference;
    realtime expected_arm;

    park_clk();
    @(posedge eval_clk);
    reference = $realtime + PERIOD;
    #(PERIOD + offset - 5.0);
    sleep = 1'b1;
    arm_rose_at = -1.0;
    power_rose_at = -1.0;
    fire_rose_at = -1.0;
    #5;
    clk = 1'b1;
    sampled_at = $realtime;
    #10;
    clk = 1'b0;
    check(!footer_on, $sformatf("sleep at %0.0f ns from eval_clk: footer off", offset));

    expected_arm = offset >= 0.0 ? reference + 2.0 * PERIOD : reference + PERIOD;
    #(expected_arm + PERIOD - $realtime);
    check(arm_rose_at == expected_arm && power_rose_at == expected_arm,
          $sformatf("sleep at %0.0f ns from eval_clk: arm and power at the second eval_clk edge", offset));
    check(fire_rose_at == expected_arm + PERIOD / 2.0 && fire_rose_at - sampled_at <= 2.5 * PERIOD,
          $sformatf("sleep at %0.0f ns from eval_clk: first decision within 2.5 periods", offset));
    check(valid && !above, "no trip shortly after sleep");

    sleep = 1'b0;
    #5;
    clk = 1'b1;
    #1;
    check(footer_on && !arm && !power && !fire, "wake: footer on and evaluations stop at the sampling edge");
    #9;
    clk = 1'b0;
    #50;
    check(vgnd < 0.01 && !above && valid, "wake: VGND discharged, valid held");
  endtask

  // TRIM SEARCH
  // The highest code whose tap with the test unit, plus the model's offset,
  // lies below the tester's level.
  function automatic logic [4:0] expected_code(input real level);
    expected_code = 5'd0;
    for (int c = 0; c < 32; c++)
      if (model.tap(c[4:0], 1'b1) + model.offset < level) expected_code = c[4:0];
  endfunction

  // test rises phase ns after a rising edge of eval_clk.
  task automatic search(input real phase, input logic [4:0] trim_value);
    real level;
    realtime test_at;
    realtime last_trial_at;
    logic [4:0] kept;
    logic [4:0] trial;
    logic [4:0] expected;
    logic keep;
    real periods;

    level = 0.5 * model.vdd;
    expected = expected_code(level);
    expected_search = expected;
    trim = trim_value;
    force_level = level;
    force_en = 1'b1;

    @(posedge eval_clk);
    #(phase);
    test = 1'b1;
    test_at = $realtime;
    done_rose_at = -1.0;
    #0.1;
    trim_check(!footer_on && select == 5'b10000 && code == 5'd0 && !done, "test: first trial on select, search clear");

    @(posedge eval_clk);
    @(posedge eval_clk);
    kept = 5'd0;
    for (int k = 0; k < 5; k++) begin
      trial = kept | 5'b10000 >> k;
      #(ARM_DELAY + 0.5);
      trim_check(select == trial && shift && power && !above && !done,
                 $sformatf("trial %0d: code | bit on select, powered, above clear", k));
      @(negedge eval_clk);
      #(FIRE_DELAY + model.decide_ns + 1.0);
      keep = level > model.tap(trial, 1'b1) + model.offset;
      trim_check(above === keep && select == trial, $sformatf("trial %0d: decision latched", k));
      if (keep) kept = trial;
      @(posedge eval_clk);
      last_trial_at = $realtime;
    end

    #1;
    trim_check(done && code == kept && select == code, "done after five trials, code on select");
    trim_check(code == expected, $sformatf("code %0d, expected %0d", code, expected));
    trim_check(done_rose_at == last_trial_at, "done rises at the edge that takes the last decision");
    periods = (done_rose_at - test_at) / PERIOD;
    trim_check(done_rose_at > test_at && periods <= TESTER_PERIODS,
               $sformatf("tester time %0.3f periods", periods));
    if (periods > trim_periods) trim_periods = periods;

    repeat (2) @(posedge eval_clk);
    #1;
    trim_check(done && code == kept && select == kept, "code and done hold after the search");

    @(negedge eval_clk);
    #100;
    test = 1'b0;
    force_en = 1'b0;
    #1;
    trim_check(!done && code == 5'd0 && select == trim_value && footer_on && !shift,
               "test low clears the search and hands select back to trim");
  endtask

  // SEQUENCE
  real entry_offsets [8] = '{8.0, 2.0, 0.0, -2.0, -8.0, 498.0, 500.0, 502.0};
  realtime crossed_at;
  real trip_level;
  int fires_at_trip;
  int powers_at_trip;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset
    #1;
    rst_n = 1'b0;
    eval_run = 1'b1;
    clk_run = 1'b1;
    #4;
    check(!valid && footer_on && !arm && !power && !fire && select == trim, "reset");
    idle(2);
    rst_n = 1'b1;
    idle(2);

    if ($test$plusargs("trim")) begin
      search(1.0, 5'd0);
      search(500.0, 5'd31);
      search(PERIOD - 1.0, 5'd21);
    end else begin
      // Write
      fill_bank();
      check(!valid, "writes do not set valid");
      check(vgnd < 0.001, "VGND held by the footer while awake");

      // Validate
      validate_bank();

      // Trip while asleep
      // VGND climbs from the sleep edge until it crosses the trip level of code 12.
      trim = 5'd12;
      trip_level = model.tap(trim, 1'b0) + model.offset;
      sleep = 1'b1;
      high_phase();
      check(!footer_on && select == trim, "sleep: footer off, select follows trim");
      park_clk();
      wait (vgnd > trip_level);
      crossed_at = $realtime;
      check(valid && !above, "valid held until VGND crosses the trip level");
      #(PERIOD + model.decide_ns + FIRE_DELAY + 0.1);
      check(!valid && above, "a trip clears valid");
      check(valid_fell_at >= crossed_at && valid_fell_at <= crossed_at + PERIOD + model.decide_ns + FIRE_DELAY,
            $sformatf("valid cleared %0.1f ns after the crossing", valid_fell_at - crossed_at));

      // Evaluations stop after the trip
      fires_at_trip = fires;
      powers_at_trip = powers;
      #(5.0 * PERIOD);
      check(fires == fires_at_trip && powers == powers_at_trip && !power && !fire,
            "no evaluation after the trip");
      check(!valid && above && arm, "trip held with the latch armed until wake");

      // Wake
      // A read presented at the edge that samples sleep low is dropped.
      sleep = 1'b0;
      en = 1'b1;
      addr = 6'd5;
      clk_run = 1'b1;
      high_phase();
      en = 1'b0;
      check(footer_on && !arm && !wl_en && !sa_en, "wake: footer on, arm clear, early access dropped");
      check(!above && !valid, "wake: above cleared through arm, valid stays clear");
      #50;
      check(vgnd < 0.01, "wake: VGND discharged");
      low_phase();

      // Refill
      fill_bank();
      check(!valid, "a refill does not set valid");
      validate_bank();

      // Sleep entry at each order of the sleep, clk and eval_clk edges
      foreach (entry_offsets[i]) enter_sleep(entry_offsets[i]);

      // Search at the model's own offset
      search(250.0, 5'd9);
    end

    finish();
  end

  task automatic finish;
    $display("summary checks=%0d failures=%0d trim_checks=%0d trim_failures=%0d trim_periods=%0.4f expected_code=%0d",
             checks, failures, trim_checks, trim_failures, trim_periods, expected_search);
    $finish;
  endtask

  // Bound the run in case a wait never returns.
  initial begin
    #400000;
    failures++;
    $display("FAIL timeout");
    finish();
  end

endmodule
