// -----------------------------------------------------------------------------
// kfc_tdc_model.sv   fitted sampling TDC with thresholds and aperture
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_tdc_model (
  input  logic        ref_clk,
  input  logic [7:0]  ph,
  input  logic [2:0]  st,
  input  logic [2:0]  sr,
  output logic [13:0] q
);

  // ---------------------------------------------------------------------------
  // Fit file
  // ---------------------------------------------------------------------------

  kfc_fit_pkg::fit_file fit;

  function automatic real key(input string name);
    return fit.key(name);
  endfunction

  // ---------------------------------------------------------------------------
  // Thresholds
  // ---------------------------------------------------------------------------

  // Each sampler decides on its input as it stood offset_ps after the
  // reference edge. Samplers 0 to 7 read ph[k] against ph[k+4], 8 to 13 the
  // divider state, which all share one offset.
  real offset_ps [14];
  real aperture_ps;
  real clk_q_ps;
  real precharge_ps;
  bit  latched;

  initial begin
    real latest;

    fit = new("kfc_tdc_model");
    fit.read();
    for (int k = 0; k < 8; k++)
      offset_ps[k] = key($sformatf("tdc_offset_ps_%0d", k));
    for (int k = 8; k < 14; k++)
      offset_ps[k] = key("tdc_state_offset_ps");
    aperture_ps  = key("tdc_aperture_ps");
    clk_q_ps     = key("tdc_clk_q_ps");
    precharge_ps = key("tdc_precharge_ps");
    latched      = key("tdc_latched") != 0.0;

    // A decision is taken clk_q_ps after the edge, so no sampler may look
    // later than that, and an input can change at most once in between.
    latest = 0.0;
    for (int k = 0; k < 14; k++)
      latest = offset_ps[k] + 0.5 * aperture_ps > latest ? offset_ps[k] + 0.5 * aperture_ps : latest;
    if (aperture_ps < 0.0 || precharge_ps < 0.0 || clk_q_ps <= latest || clk_q_ps > 100.0)
      $fatal(1, "kfc_tdc_model: clock to q %g ps must lie between the latest sampling instant %g ps and 100 ps",
             clk_q_ps, latest);
  end

  // ---------------------------------------------------------------------------
  // Input history
  // ---------------------------------------------------------------------------

  logic [13:0] inputs;
  logic [13:0] current;
  logic [13:0] previous;
  real         changed [14];

  assign inputs = {sr, st, ph};

  initial begin
    current  = inputs;
    previous = inputs;
    for (int k = 0; k < 14; k++)
      changed[k] = -1.0e9;
  end

  always @(inputs)
    for (int k = 0; k < 14; k++)
      if (inputs[k] != current[k]) begin
        previous[k] = current[k];
        current[k]  = inputs[k];
        changed[k]  = $realtime;
      end

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------

  // A reference edge within half the aperture of an input edge is counted
  // here. The model still decides by which side the edge fell on.
  int aperture_hits;
  int samples;

  initial begin
    q             = '1;
    aperture_hits = 0;
    samples       = 0;
  end

  always @(posedge ref_clk) begin
    real         edge_ps;
    real         instant;
    logic [13:0] decision;
    bit          hit;

    edge_ps = $realtime;
    #(clk_q_ps);
    hit = 1'b0;
    for (int k = 0; k < 14; k++) begin
      instant     = edge_ps + offset_ps[k];
      decision[k] = instant >= changed[k] ? current[k] : previous[k];
      if (instant - changed[k] < 0.5 * aperture_ps && changed[k] - instant < 0.5 * aperture_ps)
        hit = 1'b1;
    end
    samples++;
    if (hit)
      aperture_hits++;
    q[7:0]   = decision[7:0];
    q[10:8]  = decision[10:8];
    q[13:11] = decision[13:11];
  end

  // Samplers without an output latch return to ones a little after REF
  // falls, so the logic must capture the word on that edge.
  always @(negedge ref_clk)
    if (!latched) begin
      #(precharge_ps);
      q = '1;
    end

endmodule
