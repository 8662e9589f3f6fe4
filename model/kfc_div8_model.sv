// -----------------------------------------------------------------------------
// kfc_div8_model.sv   fitted ripple divider by eight with retimed state
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_div8_model #(
  parameter int START_SLOT = 0
) (
  input  logic       ph0,
  input  logic       ph4,
  output logic [2:0] st,
  output logic [2:0] sr,
  output logic       div_clk
);

  // ---------------------------------------------------------------------------
  // Fit file
  // ---------------------------------------------------------------------------

  kfc_fit_pkg::fit_file fit;

  function automatic real key(input string name);
    return fit.key(name);
  endfunction

  // ---------------------------------------------------------------------------
  // Delays
  // ---------------------------------------------------------------------------

  // Bit delays count from the ph0 edge, each later than the one before, so
  // the ripple of the 7 to 0 carry ends at st2_ps.
  real st0_ps;
  real st1_ps;
  real st2_ps;
  real sr_ps;
  real clk_ps;

  initial begin
    fit = new("kfc_div8_model");
    fit.read();
    st0_ps = key("div_st0_ps");
    st1_ps = key("div_st1_ps");
    st2_ps = key("div_st2_ps");
    sr_ps  = key("div_sr_ps");
    clk_ps = key("div_clk_ps");
    if (!(st0_ps > 0.0 && st1_ps >= st0_ps && st2_ps >= st1_ps && sr_ps > 0.0 && clk_ps > 0.0))
      $fatal(1, "kfc_div8_model: delays %g, %g, %g, %g, %g ps are not in ripple order",
             st0_ps, st1_ps, st2_ps, sr_ps, clk_ps);
  end

  // ---------------------------------------------------------------------------
  // Ripple count
  // ---------------------------------------------------------------------------

  int   mixed_retimes;
  logic rippling;

  initial begin
    mixed_retimes = 0;
    rippling      = 1'b0;
    st = 3'((START_SLOT / 8) % 8);
    sr = (START_SLOT % 8) >= 4 ? st : st - 3'd1;
    div_clk = sr[2];
  end

  // Edges at time zero come from the initial phases.
  always @(posedge ph0) if ($realtime > 0.0) begin
    logic [2:0] next;

    next     = st + 3'd1;
    rippling = 1'b1;
    #(st0_ps) st[0] = next[0];
    if (next[1] != st[1]) begin
      #(st1_ps - st0_ps) st[1] = next[1];
      if (next[2] != st[2]) begin
        #(st2_ps - st1_ps) st[2] = next[2];
      end
    end
    rippling = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Retimed state
  // ---------------------------------------------------------------------------

  // A ripple still running at ph4 means the ring is faster than the divider.
  always @(posedge ph4) if ($realtime > 0.0) begin
    logic [2:0] captured;

    if (rippling) begin
      mixed_retimes++;
      $error("kfc_div8_model: ph4 retimed a state that was still rippling");
    end
    captured = st;
    if (clk_ps <= sr_ps) begin
      #(clk_ps) div_clk = captured[2];
      #(sr_ps - clk_ps) sr = captured;
    end else begin
      #(sr_ps) sr = captured;
      #(clk_ps - sr_ps) div_clk = captured[2];
    end
  end

endmodule
