// Real-number model of the bank's virtual ground and the retention detector.
`timescale 1ns/1ps

module bomret_model #(
  parameter string PARAMS      = "model.par",
  parameter real   STEP_NS     = 10.0,     // integration step while gated
  parameter real   MAX_STEP_NS = STEP_NS   // longest step while gated, for long record runs
) (
  input  logic       footer_on,
  input  logic       power,
  input  logic       fire,
  input  logic       arm,
  input  logic       shift,
  input  logic [4:0] select,
  input  logic       force_en,             // tester drives the sense pin
  input  real        force_level,          // volts
  output logic       above,
  output real        vgnd
);

  // PARAMETERS
  localparam int  MAX_LEVELS = 16;
  localparam real STEP_DV    = 1e-3;      // volts, largest VGND move of a lengthened step

  real vdd;
  real vsat;                               // VGND where the gated bank settles
  real r_footer;                           // footer on resistance, ohms
  real c_vgnd;                             // VGND capacitance, farads
  real v_turnoff;                          // VGND step as the footer turns off, volts
  real offset;                             // trip minus tap, volts
  real decide_ns;                          // fire to above
  real level [MAX_LEVELS];                 // volts, rising
  real rate [MAX_LEVELS];                  // dV/dt at each level, V/s
  int  levels = 0;
  bit  footer_was;                         // footer_on was 1, for the turn-off step

  initial begin : load
    int    file;
    int    found;
    logic [8*16-1:0] name;               // $fscanf fills a packed vector, not a string
    real   first;
    real   second;
    logic [6:0] seen;                    // v_turnoff decide_ns offset c_vgnd r_footer vsat vdd

    seen = '0;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", PARAMS);
    while (!$feof(file)) begin
      found = $fscanf(file, "%s %f %f\n", name, first, second);
      if (found < 0) break;
      if (found < 2 || (found == 3 && name != "level")) $fatal(1, "model: unreadable line in %s", PARAMS);
      case (name)
        "vdd":       begin vdd       = first; seen[0] = 1'b1; end
        "vsat":      begin vsat      = first; seen[1] = 1'b1; end
        "r_footer":  begin r_footer  = first; seen[2] = 1'b1; end
        "c_vgnd":    begin c_vgnd    = first; seen[3] = 1'b1; end
        "offset":    begin offset    = first; seen[4] = 1'b1; end
        "decide_ns": begin decide_ns = first; seen[5] = 1'b1; end
        "v_turnoff": begin v_turnoff = first; seen[6] = 1'b1; end
        "level": begin
          if (found != 3 || levels == MAX_LEVELS) $fatal(1, "model: bad level line in %s", PARAMS);
          if (levels > 0 && first <= level[levels - 1]) $fatal(1, "model: levels out of order in %s", PARAMS);
          level[levels] = first;
          rate[levels]  = second;
          levels++;
        end
        default: $fatal(1, "model: unknown parameter %0s in %s", name, PARAMS);
      endcase
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "model: %s lacks one of vdd, vsat, r_footer, c_vgnd, offset, decide_ns, v_turnoff", PARAMS);
    if (levels < 3) $fatal(1, "model: %0d rate levels in %s, three or more needed", levels, PARAMS);
    if (vsat <= level[levels - 1]) $fatal(1, "model: vsat below the highest rate level in %s", PARAMS);
    footer_was = footer_on === 1'b1;
  end

  // RISE RATE
  // Log-linear between measured levels, since off pull-downs lose leakage
  // roughly exponentially as VGND lifts their sources. From the highest level
  // the rate falls linearly to zero at vsat.
  function automatic real rise(input real v);
    if (v <= level[0]) return rate[0];
    if (v >= vsat) return 0.0;
    for (int k = 1; k < levels; k++)
      if (v <= level[k])
        return rate[k - 1] * $pow(rate[k] / rate[k - 1], (v - level[k - 1]) / (level[k] - level[k - 1]));
    return rate[levels - 1] * (vsat - v) / (vsat - level[levels - 1]);
  endfunction

  // VIRTUAL GROUND
  // Midpoint steps while gated, and exact exponentials above the highest level
  // and through the footer's RC, whose time constant is far below the step.
  // With MAX_STEP_NS above STEP_NS a gated step lengthens while VGND moves less
  // than STEP_DV in it, so that a record can run for seconds; footer_on and
  // force_en are then seen up to one such step late.
  real v = 0.0;
  real step_ns = STEP_NS;

  function automatic real next_step(input real level);
    real rate;
    if (force_en || footer_on || MAX_STEP_NS <= STEP_NS) return STEP_NS;
    rate = rise(level);
    if (rate <= 0.0 || STEP_DV / rate * 1e9 >= MAX_STEP_NS) return MAX_STEP_NS;
    return STEP_DV / rate * 1e9 > STEP_NS ? STEP_DV / rate * 1e9 : STEP_NS;
  endfunction

  always begin
    #(step_ns);
    if (force_en) begin
      v = force_level;
    end else if (footer_on) begin
      v = v * $exp(-step_ns * 1e-9 / (r_footer * c_vgnd));
    end else if (v >= level[levels - 1]) begin
      v = vsat - (vsat - v) * $exp(-step_ns * 1e-9 * rate[levels - 1] / (vsat - level[levels - 1]));
    end else begin
      v = v + step_ns * 1e-9 * rise(v + 0.5 * step_ns * 1e-9 * rise(v));
      if (v > vsat) v = vsat;
    end
    step_ns = next_step(v);
  end

  // FOOTER TURN-OFF
  // The footer switches' channel and overlap charge lands on VGND as they
  // turn off, while the reservoir is still below threshold, so VGND steps by
  // v_turnoff (negative) each time footer_on leaves 1. footer_was is set from
  // footer_on as the parameters load, at time zero.
  always @(footer_on) begin
    if (footer_was && footer_on !== 1'b1 && !force_en) v = v + v_turnoff;
    footer_was = footer_on === 1'b1;
  end

  always @* vgnd = force_en ? force_level : v;

  // DETECTOR
  // The powered window is 155 units, or 156 with the test unit switched in,
  // and the output node sits 62 + select units above its bottom.
  function automatic real tap(input logic [4:0] code, input logic test_unit);
    return vdd * (62.0 + code) / (test_unit ? 156.0 : 155.0);
  endfunction

  initial above = 1'b0;

  always @(negedge arm) above = 1'b0;

  // The comparator decides whatever arm is; only the latch needs arm, once
  // the decision arrives, so arm and fire may rise at the same edge.
  always @(posedge fire) begin
    if (vgnd > tap(select, shift) + offset) begin
      #(decide_ns);
      if (arm) above = 1'b1;
    end
  end

endmodule
