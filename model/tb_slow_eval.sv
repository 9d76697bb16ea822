// Gates the bank under the logic with a slow eval_clk and prints VGND at each decision until valid falls.
`timescale 1ns/1ps

module tb_slow_eval;

  // SETTINGS
  real period_ns;                          // eval_clk
  real stop_ns;                            // after the sleep-sampling edge
  int  code;                               // held on trim
  localparam real SAMPLE_AFTER = 1.0;      // sleep-sampling clk edge after a rising edge of eval_clk, ns

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "tb_slow_eval: no +period_ns=NS");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "tb_slow_eval: no +stop_ns=NS");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "tb_slow_eval: no +code=CODE");
  end

  // LOGIC AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sleep = 1'b0;
  logic       validate = 1'b0;
  logic       eval_clk = 1'b0;
  logic [4:0] trim;
  logic       above;
  real        vgnd;

  logic [3:0] row, col, din, sa_done;
  logic       pre_n, wl_en, we_en, sa_en, footer_on, power, fire, arm, shift, valid, done;
  logic [4:0] select, code_out;

  assign trim = code[4:0];
  assign sa_done = 4'b0;

  bomret_logic dut (
    .clk, .rst_n, .en(1'b0), .we(1'b0), .addr(6'b0), .wdata(4'b0), .sleep, .validate, .eval_clk,
    .test(1'b0), .trim, .above, .sa_done,
    .row, .col, .din, .pre_n, .wl_en, .we_en, .sa_en, .footer_on, .power, .fire,
    .arm, .shift, .select, .valid, .code(code_out), .done
  );

  // Reads model.par from the folder it runs in.
  bomret_model model (.footer_on, .power, .fire, .arm, .shift, .select, .force_en(1'b0),
                      .force_level(0.0), .above, .vgnd);

  task automatic clk_edge();
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // SEQUENCE
  // Reset and validate, then sleep sampled SAMPLE_AFTER after a rising edge of eval_clk.
  real sampled;
  int  decisions = 0;

  initial begin
    #20 rst_n = 1'b1;
    validate = 1'b1;
    clk_edge();
    validate = 1'b0;
    clk_edge();
    sleep = 1'b1;
    #(100.0 - SAMPLE_AFTER - 5.0 - $realtime);
    eval_clk = 1'b1;
    fork
      forever #(period_ns / 2) eval_clk = ~eval_clk;
    join_none
    #(SAMPLE_AFTER) clk = 1'b1;
    sampled = $realtime;
    #5 clk = 1'b0;
    if (!valid) $fatal(1, "tb_slow_eval: valid is not set at sleep");
  end

  // DECISIONS
  always @(posedge fire) begin
    decisions++;
    $display("decision %0d at %.3f ns, vgnd %.6f", decisions, $realtime - sampled, vgnd);
  end

  always @(negedge valid) if (rst_n) begin
    $display("valid_fell_ns = %.3f", $realtime - sampled);
    $display("vgnd_at_valid_fell = %.6f", vgnd);
    $finish;
  end

  initial begin
    wait (rst_n);
    #(100.0 + stop_ns);
    $display("stopped_ns = %.3f, vgnd %.6f", $realtime - sampled, vgnd);
    $finish;
  end

endmodule
