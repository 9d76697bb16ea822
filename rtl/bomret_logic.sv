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
  output logic       shift,
  output logic [4:0] select,
  output logic       valid,
  output logic [4:0] code,
  output logic       done
);

  // INPUT REGISTERS
  logic       en_q;
  logic       we_q;
  logic [5:0] addr_q;
  logic [3:0] wdata_q;
  logic       sleep_q;
  logic       validate_q;

  // en is dropped at the edge that samples sleep low, since the footer only
  // starts to turn on after that edge. The first access comes one edge later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_q       <= 1'b0;
      we_q       <= 1'b0;
      addr_q     <= '0;
      wdata_q    <= '0;
      sleep_q    <= 1'b0;
      validate_q <= 1'b0;
    end else begin
      en_q       <= en & ~sleep_q;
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
  // sleep_q and test reach the eval_clk domain through two flops that clear at
  // once and release on eval_clk, so armed rises at the second rising edge of
  // eval_clk after the bank sleeps (within 2 us) and the first decision follows
  // half a period later.
  logic asleep_or_test;
  logic arm_clear_n;
  logic arm_sync;
  logic armed;
  assign asleep_or_test = sleep_q | test;
  assign arm_clear_n    = rst_n & asleep_or_test;

  always_ff @(posedge eval_clk or negedge arm_clear_n) begin
    if (!arm_clear_n) begin
      arm_sync <= 1'b0;
      armed    <= 1'b0;
    end else begin
      arm_sync <= asleep_or_test;
      armed    <= arm_sync;
    end
  end

  logic test_clear_n;
  logic test_sync;
  logic test_q;
  assign test_clear_n = rst_n & test;

  always_ff @(posedge eval_clk or negedge test_clear_n) begin
    if (!test_clear_n) begin
      test_sync <= 1'b0;
      test_q    <= 1'b0;
    end else begin
      test_sync <= test;
      test_q    <= test_sync;
    end
  end

  // A trip while asleep stops the evaluations until wake, since valid is
  // already clear. In test mode the latch is cleared in every high phase of
  // eval_clk instead, so each trial starts from a clear above.
  logic stop;
  assign stop  = above & ~test_q;
  assign power = armed & eval_clk & ~stop;
  assign fire  = armed & ~eval_clk & ~stop;
  assign arm   = armed & ~(test_q & eval_clk);
  assign shift = test_q;

  // TRIM SEARCH
  // One trial per eval_clk period from the edge that raises test_q, most
  // significant bit first. The bit is kept when above is set at the next rising
  // edge. arm falls at that same edge and clears above, but only through the arm
  // gate and the detector's latch reset, several gate delays after the edge, so
  // the flops capture the decision of the trial that just ended.
  logic [4:0] trial;                       // one-hot bit under test

  always_ff @(posedge eval_clk or negedge test_clear_n) begin
    if (!test_clear_n) begin
      code  <= '0;
      trial <= 5'b10000;
      done  <= 1'b0;
    end else if (test_q && !done) begin
      if (above) code <= code | trial;
      trial <= trial >> 1;
      done  <= trial[0];
    end
  end

  assign select = test ? code | trial : trim;

endmodule
