module bomret_logic (
  input wire clk,
  input wire [5:0] addr,
  output wire [3:0] row,
  output wire pre_n,
  output wire [4:0] select,
  output wire done
);

  wire n63;
  sky130_fd_sc_hd__buf_1 u1 (.A(clk), .X(pre_n));
endmodule
