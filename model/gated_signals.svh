// Model inputs held as for a bank gated at time zero, and its outputs.
  logic       footer_on = 1'b0;
  logic       power = 1'b0;
  logic       fire = 1'b0;
  logic       arm = 1'b0;
  logic       shift = 1'b0;
  logic [4:0] select = '0;
  logic       force_en = 1'b0;
  real        force_level = 0.0;
  logic       above;
  real        vgnd;
