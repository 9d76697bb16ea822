// Gates the bank at time zero and prints VGND at every step until it reaches +stop.
`timescale 1ns/1ps

module tb_record;

  `include "gated_signals.svh"

  // Reads model.par from the folder it runs in. Steps lengthen up to 10 ms
  // while VGND moves less than 1 mV in one.
  bomret_model #(.MAX_STEP_NS(1.0e7)) model (.footer_on, .power, .fire, .arm, .shift, .select,
                                               .force_en, .force_level, .above, .vgnd);

  // LIMITS
  real stop;                               // volts
  int  limit;                              // printed steps
  int  steps = 0;

  initial begin
    if (!$value$plusargs("stop=%f", stop)) $fatal(1, "tb_record: no +stop=VOLTS");
    if (!$value$plusargs("steps=%d", limit)) $fatal(1, "tb_record: no +steps=COUNT");
  end

  // RECORD
  // Time in ns and VGND in volts, one line a step.
  always @(vgnd) begin
    $display("%.3f %.9f", $realtime, vgnd);
    steps++;
    if (vgnd >= stop) begin
      $display("reached %.9f", stop);
      $finish;
    end
    if (steps >= limit) begin
      $display("limit %0d", limit);
      $finish;
    end
  end

endmodule
