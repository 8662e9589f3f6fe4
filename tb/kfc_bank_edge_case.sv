// -----------------------------------------------------------------------------
// kfc_bank_edge_case.sv   coarse and fine codes on one div_clk edge
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_bank_edge_case #(
  parameter string NAME        = "bank codes",
  parameter int    COARSE_FROM = 40,
  parameter int    COARSE_TO   = 41,
  parameter int    FINE_FROM   = 16,
  parameter int    FINE_TO     = 10,
  parameter real   DIV_PS      = 2000.0,
  parameter real   DIV_DELAY   = 730.0
) (
  output logic done,
  output int   cases,
  output int   failures,
  output real  excursion
);

  localparam real REF_PERIOD_PS = 4000.0;
  localparam int  EDGES         = 64;

  logic        ref_clk;
  logic        div_clk;
  logic        rst_n;
  logic        running;
  logic [6:0]  preset_coarse;
  logic [17:0] preset_tune;
  logic [6:0]  coarse;
  logic [31:0] fine;

  // ---------------------------------------------------------------------------
  // Core with the loop open
  // ---------------------------------------------------------------------------

  // With the loop open the FIFO carries the preset codes, which is the path
  // that a hop's coarse step and preload take.
  kfc_core core (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .tdc_q         ('1),
    .fcw           (6'd16),
    .preset_coarse (preset_coarse),
    .preset_tune   (preset_tune),
    .alpha_mant    (3'd1),
    .alpha_shift   (4'd3),
    .rho_mant      (3'd7),
    .rho_shift     (4'd12),
    .phase_offset  (4'd0),
    .close         (1'b0),
    .coarse        (coarse),
    .fine          (fine),
    .phase_error   (),
    .tune_word     (),
    .phv           (),
    .phr           (),
    .cycle         (),
    .bubbles       (),
    .fine_code     ()
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  initial begin
    ref_clk = 1'b0;
    #(1000.0);
    while (running) begin
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_PS / 2.0);
    end
  end

  initial begin
    div_clk = 1'b0;
    #(DIV_DELAY);
    while (running) begin
      div_clk = 1'b1;
      #(DIV_PS / 2.0);
      div_clk = 1'b0;
      #(DIV_PS / 2.0);
    end
  end

  // ---------------------------------------------------------------------------
  // Codes after every divided edge
  // ---------------------------------------------------------------------------

  int coarse_edge;
  int fine_edge;
  int edges;
  int written_edge;

  // Sampled 10 ps after the edge, past the registers and before the next one
  always @(posedge div_clk) begin
    #10;
    edges++;
    if (written_edge >= 0) begin
      if (coarse_edge < 0 && coarse == 7'(COARSE_TO))
        coarse_edge = edges;
      if (fine_edge < 0 && $countones(fine) == FINE_TO)
        fine_edge = edges;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    bit    settled;
    bit    pass;
    string prior;
    string reason;

    done         = 1'b0;
    cases        = 0;
    failures     = 0;
    excursion    = -1.0;
    running      = 1'b1;
    coarse_edge  = -1;
    fine_edge    = -1;
    edges        = 0;
    written_edge = -1;

    rst_n         = 1'b0;
    preset_coarse = 7'(COARSE_FROM);
    preset_tune   = 18'(FINE_FROM) << 12;
    #(20000.0);
    rst_n = 1'b1;
    repeat (40) @(posedge ref_clk);
    settled = coarse == 7'(COARSE_FROM) && $countones(fine) == FINE_FROM;

    // both codes written together, as one word
    @(negedge ref_clk);
    preset_coarse = 7'(COARSE_TO);
    preset_tune   = 18'(FINE_TO) << 12;
    written_edge  = edges;
    repeat (EDGES) @(posedge div_clk);
    #20;

    pass   = settled && coarse_edge > 0 && coarse_edge == fine_edge;
    prior  = settled ? "settled" : "not settled";
    reason = $sformatf("coarse %0d to %0d on divided edge %0d, fine %0d to %0d on edge %0d after the write (%s before it)",
                       COARSE_FROM, COARSE_TO, coarse_edge - written_edge, FINE_FROM, FINE_TO,
                       fine_edge - written_edge, prior);
    $display("%s %s: %s", pass ? "PASS" : "FAIL", NAME, reason);
    cases    = 1;
    failures = pass ? 0 : 1;
    running  = 1'b0;
    done     = 1'b1;
  end

endmodule
