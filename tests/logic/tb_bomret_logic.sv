// Self-checking testbench of bomret_logic.
`timescale 1ns/1ps

module tb_bomret_logic;

  // STIMULUS AND OUTPUTS
  logic       clk = 1'b0;
  logic       clk_run = 1'b0;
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
  logic       above = 1'b0;
  logic [3:0] sa_done = '0;

  `include "logic_outputs.svh"

  int passed = 0;
  int failed = 0;

  bomret_logic dut (
    .clk, .rst_n, .en, .we, .addr, .wdata, .sleep, .validate, .eval_clk, .test,
    .trim, .above, .sa_done,
    .row, .col, .din, .pre_n, .wl_en, .we_en, .sa_en, .footer_on, .power, .fire,
    .arm, .shift, .select, .valid, .code, .done
  );

  // CLOCK
  // clk is 50 MHz and parks low when clk_run is cleared.
  always begin
    #10;
    clk = clk_run ? ~clk : 1'b0;
  end

  // HELPERS
  task automatic check(input logic condition, input string what);
    if (condition === 1'b1) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  `include "clk_phases.svh"

  task automatic validate_bank;
    validate = 1'b1;
    low_phase();
    validate = 1'b0;
    idle(2);
  endtask

  task automatic eval_edge(input logic level);
    eval_clk = level;
    #2;
  endtask

  task automatic check_quiet(input string what);
    check(!wl_en && !we_en && !sa_en, {what, ": no wordline, write or sense"});
    check(pre_n === 1'b0, {what, ": precharge on"});
  endtask

  // Drives one access in the low phase, then checks both phases of the access cycle.
  task automatic access(input logic write, input logic [5:0] address, input logic [3:0] data,
                        input logic sensed);
    en = 1'b1;
    we = write;
    addr = address;
    wdata = data;
    sa_done = 4'b0000;
    high_phase();
    en = 1'b0;
    we = 1'b0;
    check(row == address[5:2], "row follows addr_q[5:2]");
    check(col == 4'b0001 << address[1:0], "col is one-hot of addr_q[1:0]");
    check(din == data, "din follows wdata_q");
    check(wl_en, "wordline on in the high phase");
    check(we_en == write, "write enable only for a write");
    check(!sa_en, "sense amps off in the high phase");
    check(pre_n, "precharge off in the high phase");

    low_phase();
    check(!wl_en && !we_en, "wordline and write enable off in the low phase");
    check(sa_en == !write, "sense amps on in the low phase of a read");
    check(pre_n == !write, "precharge returns in the low phase of a write only");
    if (!write) begin
      sa_done = 4'b0111;
      #1;
      check(pre_n, "precharge waits for every sa_done");
      if (sensed) begin
        sa_done = 4'b1111;
        #1;
        check(!pre_n, "precharge on once every sa_done is high");
        check(sa_en, "sense amps held until the next rising edge");
      end
    end

    high_phase();
    sa_done = 4'b0000;
    check(!wl_en && !sa_en && !we_en, "access lasts exactly one clock period");
    check(!pre_n, "precharge on with no access");
    low_phase();
  endtask

  // SEQUENCE
  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_bomret_logic.vcd");
      $dumpvars(0, tb_bomret_logic);
    end

    $timeformat(-9, 1, " ns", 0);

    // Reset
    #1;
    rst_n = 1'b0;
    #4;
    check(valid === 1'b0 && arm === 1'b0, "reset clears valid and arm");
    check(row === 4'd0 && col === 4'b0001 && din === 4'd0, "reset clears the address and data");
    check(select === 5'd0, "select follows trim in reset");
    check(footer_on === 1'b1, "footer on after reset");
    check_quiet("reset");
    clk_run = 1'b1;
    idle(2);
    rst_n = 1'b1;
    idle(2);
    check_quiet("idle");

    // Write and read
    access(1'b1, 6'b101110, 4'b1010, 1'b1);
    check(!valid, "a write does not set valid");
    access(1'b0, 6'b101110, 4'b0000, 1'b1);
    access(1'b0, 6'b010001, 4'b0000, 1'b0);
    access(1'b1, 6'b000011, 4'b0101, 1'b1);

    // Back-to-back reads and writes
    en = 1'b1;
    we = 1'b0;
    addr = 6'd5;
    high_phase();
    we = 1'b1;
    addr = 6'd9;
    check(wl_en && !we_en && row == 4'd1, "first of two accesses is a read");
    high_phase();
    en = 1'b0;
    we = 1'b0;
    check(wl_en && we_en && row == 4'd2 && col == 4'b0010, "second access is a write");
    high_phase();
    check(!wl_en && !we_en, "back-to-back accesses end");

    // Address decode
    for (int a = 0; a < 64; a++) begin
      addr = a[5:0];
      high_phase();
      check(row == a[5:2] && col == 4'b0001 << a[1:0], $sformatf("decode of address %0d", a));
    end
    addr = '0;
    low_phase();

    // Trim
    for (int t = 0; t < 32; t += 7) begin
      trim = t[4:0];
      #1;
      check(select == t[4:0], "select follows trim");
    end
    trim = 5'd0;

    // Validate
    validate = 1'b1;
    high_phase();
    validate = 1'b0;
    check(!valid, "valid waits for validate_q");
    high_phase();
    check(valid, "valid set one edge after validate_q");
    idle(3);
    check(valid, "valid holds");

    // Trip while awake
    #3;
    above = 1'b1;
    #1;
    check(!valid, "above clears valid without a clock edge");
    validate = 1'b1;
    idle(2);
    check(!valid, "validate cannot set valid while above is high");
    validate = 1'b0;
    idle(2);
    above = 1'b0;
    idle(2);
    check(!valid, "valid stays clear after above falls");

    validate_bank();
    check(valid, "validate sets valid again");

    // Sleep with eval_clk parked low
    // eval_clk has been low since the start, so arm must wait for its next rising edge.
    sleep = 1'b1;
    en = 1'b1;
    we = 1'b1;
    high_phase();
    check(!footer_on, "footer off asleep");
    check_quiet("asleep");
    check(!arm && !power && !fire, "arm waits for a rising edge of eval_clk");
    low_phase();
    check_quiet("asleep, low phase");
    we = 1'b0;
    high_phase();
    check_quiet("asleep, read");
    low_phase();
    check_quiet("asleep, read, low phase");
    en = 1'b0;
    we = 1'b0;
    clk_run = 1'b0;
    for (int step = 0; step < 20; step++) begin
      #100;
      check(!arm && !power && !fire, "arm, power and fire stay low before eval_clk rises");
    end
    check(clk === 1'b0, "clk parked low");

    // Evaluation cycles
    // The first rising edge of eval_clk only carries sleep through the synchroniser.
    eval_edge(1'b1);
    check(!arm && !power && !fire, "no evaluation at the first rising edge of eval_clk");
    #496;
    eval_edge(1'b0);
    check(!arm && !power && !fire, "no fire before arm");
    #496;
    for (int cycle = 0; cycle < 3; cycle++) begin
      eval_edge(1'b1);
      check(arm && power && !fire, "power in the high phase of eval_clk");
      #496;
      eval_edge(1'b0);
      check(arm && !power && fire, "fire in the low phase of eval_clk");
      #496;
    end
    check(valid, "valid survives evaluation without a trip");

    // Trip while asleep
    // above stays set until the latch is disarmed at wake.
    eval_edge(1'b1);
    #100;
    above = 1'b1;
    #1;
    check(!valid, "a trip clears valid while asleep");
    check(!power && arm, "a trip stops power and keeps the latch armed");
    #395;
    eval_edge(1'b0);
    check(!fire && arm, "no fire after a trip");
    #496;
    eval_edge(1'b1);
    check(!power && !fire, "no evaluation after a trip");
    #496;
    eval_edge(1'b0);
    check(!power && !fire && !shift, "evaluations stay stopped until wake");
    #200;

    // Wake
    // A read presented at the edge that samples sleep low must be dropped.
    sleep = 1'b0;
    en = 1'b1;
    addr = 6'd5;
    clk_run = 1'b1;
    high_phase();
    en = 1'b0;
    check(!arm && !power && !fire, "arm clears at once on wake");
    above = 1'b0;
    check(footer_on, "footer on after wake");
    check_quiet("access at the edge that samples sleep low");
    low_phase();
    check_quiet("access at the edge that samples sleep low, low phase");
    eval_edge(1'b1);
    check(!arm && !power, "arm stays low awake");
    eval_edge(1'b0);
    access(1'b0, 6'd5, 4'h0, 1'b1);

    // Partial refill
    access(1'b1, 6'd0, 4'hf, 1'b1);
    access(1'b1, 6'd1, 4'h3, 1'b1);
    access(1'b1, 6'd17, 4'h9, 1'b1);
    check(!valid, "a partial refill does not set valid");
    validate_bank();
    check(valid, "validate sets valid after the refill");

    // Test mode while awake
    // Trials that set above in the order 1, 0, 1, 1, 0 must leave code 10110.
    check(code === 5'd0 && done === 1'b0, "search clear while test is low");
    trim = 5'b01001;
    test = 1'b1;
    #1;
    check(!footer_on, "footer off in test");
    check(!arm && !shift, "arm and shift wait for eval_clk in test");
    check(select == 5'b10000 && code == 5'd0 && !done, "the first trial is on select at once, not trim");
    eval_edge(1'b1);
    check(!power && !shift, "no evaluation at the first rising edge in test");
    eval_edge(1'b0);
    check(!fire, "no fire at the first falling edge in test");
    begin
      logic [4:0] decisions;
      logic [4:0] kept;
      decisions = 5'b10110;
      kept = 5'd0;
      for (int trial = 0; trial < 5; trial++) begin
        eval_edge(1'b1);
        above = 1'b0;
        check(power && !arm && shift, "power with the latch held clear in the high phase of a trial");
        check(select == (kept | 5'b10000 >> trial) && !done,
              $sformatf("trial %0d puts code | bit on select", trial));
        eval_edge(1'b0);
        check(fire && arm, "fire with the latch armed in the low phase of a trial");
        above = decisions[4 - trial];
        #1;
        check(fire && shift, "above does not stop a test trial");
        if (decisions[4 - trial]) kept = kept | 5'b10000 >> trial;
      end
    end
    eval_edge(1'b1);
    above = 1'b0;
    check(done && code == 5'b10110 && select == 5'b10110, "done after five trials with the code on select");
    eval_edge(1'b0);
    above = 1'b1;
    #1;
    eval_edge(1'b1);
    above = 1'b0;
    check(done && code == 5'b10110 && select == 5'b10110, "a decision after done leaves the code");
    eval_edge(1'b0);
    access(1'b0, 6'd3, 4'h0, 1'b1);
    test = 1'b0;
    #1;
    check(!arm && !fire && !shift && footer_on, "arm and shift clear and footer returns when test falls");
    check(!done && code == 5'd0 && select == 5'b01001, "test low clears the search and hands select back to trim");
    trim = 5'd0;

    // Asynchronous reset
    sleep = 1'b1;
    high_phase();
    low_phase();
    clk_run = 1'b0;
    #50;
    eval_edge(1'b1);
    eval_edge(1'b0);
    eval_edge(1'b1);
    check(arm, "arm set before reset");
    #20;
    rst_n = 1'b0;
    #1;
    check(!arm && !valid && footer_on, "rst_n clears every register");
    eval_edge(1'b0);
    eval_edge(1'b1);
    check(!arm, "arm held in reset");
    eval_edge(1'b0);
    sleep = 1'b0;
    rst_n = 1'b1;
    clk_run = 1'b1;
    idle(2);
    check_quiet("after reset");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

  // Bound the run in case a wait never returns.
  initial begin
    #200000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule
