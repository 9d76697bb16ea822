// Gates the bank at time zero and prints VGND at 2, 5 and 20 us.
`timescale 1ns/1ps

module tb_gated;

  `include "gated_signals.svh"

  // Reads model.par from the folder it runs in.
  bomret_model model (.footer_on, .power, .fire, .arm, .shift, .select, .force_en, .force_level,
                      .above, .vgnd);

  // SAMPLES
  // One picosecond after each instant, so that the model's step there has landed.
  int samples_us [3] = '{2, 5, 20};

  // TRACE
  // VGND every 100 ns into model_vgnd.txt, for the datasheet's plot.
  initial begin : trace
    int file;
    file = $fopen("model_vgnd.txt", "w");
    if (file == 0) $fatal(1, "tb_gated: cannot write model_vgnd.txt");
    repeat (201) begin
      #(0.001);
      $fdisplay(file, "%.4e %.6e", ($realtime - 0.001) * 1e-9, vgnd);
      #(99.999);
    end
    $fclose(file);
  end

  initial begin
    foreach (samples_us[k]) begin
      #(samples_us[k] * 1000.0 + 0.001 - $realtime);
      $display("vgnd_%0dus = %.9f", samples_us[k], vgnd);
    end
    $finish;
  end

endmodule
