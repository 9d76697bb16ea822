// Access control, sleep gating and retention detector sequencing for the bomret bank.
module bomret_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       we,
  input  logic [5:0] addr,
  input  logic [3:0] wdata,
  input  logic       sleep,
  input  logic       validate,
  input  logic       eval_clk,
  input  logic       test,
  input  logic [4:0] trim,
  input  logic       above,
  input  logic [3:0] sa_done,
  output logic [3:0] row,
  output logic [3:0] col,
  output logic [3:0] din,
  output logic       pre_n,
  output logic       wl_en,
  output logic       we_en,
  output logic       sa_en,
  output logic       footer_on,
  output logic       power,
  output logic       fire,
  output logic       arm,
  output logic [4:0] select,
  output logic       valid
);

  // INPUT REGISTERS
  logic       en_q;
  logic       we_q;
  logic [5:0] addr_q;
  logic [3:0] wdata_q;
  logic       sleep_q;
  logic       validate_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_q       <= 1'b0;
      we_q       <= 1'b0;
      addr_q     <= '0;
      wdata_q    <= '0;
      sleep_q    <= 1'b0;
      validate_q <= 1'b0;
    end else begin
      en_q       <= en;
      we_q       <= we;
      addr_q     <= addr;
      wdata_q    <= wdata;
      sleep_q    <= sleep;
      validate_q <= validate;
    end
  end

  // ADDRESS AND DATA
  assign row = addr_q[5:2];
  assign col = 4'b0001 << addr_q[1:0];
  assign din = wdata_q;

  // ACCESS TIMING
  // These gates see clk and the register outputs together, so at the rising
  // edge that ends an access, wl_en and we_en pulse high for about one
  // clock-to-Q delay on the old row. The bank gates each with a delayed copy
  // of itself, so the pulse reaches no wordline or write driver.
  logic access;
  assign access = en_q & ~sleep_q;

  assign wl_en = clk & access;
  assign we_en = clk & access & we_q;
  assign sa_en = ~clk & access & ~we_q;
  assign pre_n = ~(sleep_q | ~access | (~clk & (we_q | (&sa_done))));

  // SLEEP
  assign footer_on = ~(sleep_q | test);

  // VALID
  // The trip comparator clears valid asynchronously and holds it clear while above is high.
  logic valid_clear_n;
  assign valid_clear_n = rst_n & ~above;

  always_ff @(posedge clk or negedge valid_clear_n) begin
    if (!valid_clear_n) valid <= 1'b0;
    else if (validate_q) valid <= 1'b1;
  end

  // EVALUATION GATING
  // sleep_q crosses into the eval_clk domain without a synchroniser. It only
  // changes on clk, and clk is parked while the bank is asleep, so it is
  // stable whenever arm can rise.
  logic asleep_or_test;
  logic arm_clear_n;
  assign asleep_or_test = sleep_q | test;
  assign arm_clear_n    = rst_n & asleep_or_test;

  always_ff @(posedge eval_clk or negedge arm_clear_n) begin
    if (!arm_clear_n) arm <= 1'b0;
    else arm <= asleep_or_test;
  end

  assign power = arm & eval_clk;
  assign fire  = arm & ~eval_clk;

  // TRIM
  assign select = trim;

endmodule
