// Model inputs held as for a bank gated at time zero, and its outputs.
// footer_on starts high and falls at time zero, so that the model takes its turn-off step.
  logic       footer_on = 1'b1;
  initial footer_on <= 1'b0;
  logic       power = 1'b0;
  logic       fire = 1'b0;
  logic       arm = 1'b0;
  logic       shift = 1'b0;
  logic [4:0] select = '0;
  logic       force_en = 1'b0;
  real        force_level = 0.0;
  logic       above;
  real        vgnd;
