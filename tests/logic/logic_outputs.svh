// Outputs of bomret_logic, as the testbenches connect them.
  logic [3:0] row;
  logic [3:0] col;
  logic [3:0] din;
  logic       pre_n;
  logic       wl_en;
  logic       we_en;
  logic       sa_en;
  logic       footer_on;
  logic       power;
  logic       fire;
  logic       arm;
  logic       shift;
  logic [4:0] select;
  logic       valid;
  logic [4:0] code;
  logic       done;
