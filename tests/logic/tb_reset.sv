// Reset test of the mapped bomret_logic netlist: every output bit must be known.
`timescale 1ns/1ps

module tb_reset;

  // INPUTS AND OUTPUTS
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  bomret_logic dut (
    .clk, .rst_n, .en, .we, .addr, .wdata, .sleep, .validate, .eval_clk, .test,
    .trim, .above, .sa_done,
    .row, .col, .din, .pre_n, .wl_en, .we_en, .sa_en, .footer_on, .power, .fire,
    .arm, .shift, .select, .valid, .code, .done
  );

  // CLOCKS
  logic clk_run = 1'b0;
  logic eval_run = 1'b0;

  always begin
    #10;
    if (clk_run) clk = ~clk;
  end

  always begin
    #503;
    if (eval_run) eval_clk = ~eval_clk;
  end

  // COUNTS
  int checks = 0;
  int output_bits = 0;
  int unknown_outputs = 0;

  task automatic watch(input logic [7:0] value, input int width, input string name, input string when);
    output_bits += width;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %s: %s[%0d] = %b", when, name, i, value[i]);
      end
  endtask

  // Every output port, bit by bit.
  task automatic sweep(input string when);
    checks++;
    output_bits = 0;
    watch(row, 4, "row", when);
    watch(col, 4, "col", when);
    watch(din, 4, "din", when);
    watch(pre_n, 1, "pre_n", when);
    watch(wl_en, 1, "wl_en", when);
    watch(we_en, 1, "we_en", when);
    watch(sa_en, 1, "sa_en", when);
    watch(footer_on, 1, "footer_on", when);
    watch(power, 1, "power", when);
    watch(fire, 1, "fire", when);
    watch(arm, 1, "arm", when);
    watch(shift, 1, "shift", when);
    watch(select, 5, "select", when);
    watch(valid, 1, "valid", when);
    watch(code, 5, "code", when);
    watch(done, 1, "done", when);
  endtask

  // SEQUENCE
  initial begin
    // In reset with every input low
    #5;
    sweep("reset, inputs low");

    // In reset with the other inputs high or mixed and both clocks high
    clk = 1'b1;
    eval_clk = 1'b1;
    en = 1'b1;
    we = 1'b1;
    addr = 6'b101101;
    wdata = 4'b0110;
    sleep = 1'b1;
    validate = 1'b1;
    test = 1'b1;
    trim = 5'b10101;
    above = 1'b1;
    sa_done = 4'b1010;
    #5;
    sweep("reset, inputs mixed");

    // Released, awake, with both clocks running
    clk = 1'b0;
    eval_clk = 1'b0;
    sleep = 1'b0;
    test = 1'b0;
    validate = 1'b0;
    above = 1'b0;
    #5;
    rst_n = 1'b1;
    clk_run = 1'b1;
    eval_run = 1'b1;
    #3000;
    sweep("after release, awake");

    // Asleep and then in test, a few eval_clk cycles each
    en = 1'b0;
    sleep = 1'b1;
    #3000;
    sweep("after release, asleep");
    test = 1'b1;
    #8000;
    sweep("after release, test");

    $display("summary checks=%0d output_bits=%0d unknown_outputs=%0d", checks, output_bits, unknown_outputs);
    $finish;
  end

endmodule
