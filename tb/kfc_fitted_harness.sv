// -----------------------------------------------------------------------------
// kfc_fitted_harness.sv   kfc_top and kfc_core on the fitted block models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

// =============================================================================
// DCO, divider and TDC
// =============================================================================

module kfc_fitted_blocks #(
  parameter int  START_SLOT   = 20,
  parameter bit  BAND_DCO     = 1'b0,
  parameter real F_TOP        = 5.0e9,
  parameter real KFINE        = 6.98e6,
  parameter int  STEP_EVEN    = 10,
  parameter int  STEP_ODD     = 13,
  parameter real TEMP_START   = 25.0,
  parameter real TEMP_STOP    = 25.0,
  parameter real RAMP_FROM_PS = 0.0,
  parameter real RAMP_PS      = 1.0,
  parameter bit  RETURN       = 1'b0
) (
  input  logic        ref_clk,
  input  logic [6:0]  coarse,
  input  logic [31:0] fine,
  output logic [7:0]  ph,
  output logic [2:0]  st,
  output logic [2:0]  sr,
  output logic        div_clk,
  output logic [13:0] tdc_q
);

  // Ring controls, set by a testbench: parked stops the ring once its case
  // has ended, and fine_dead clears the fitted fine steps until it falls.
  bit parked;
  bit fine_dead;
  int untimed_changes;

  initial begin
    parked    = 1'b0;
    fine_dead = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Ring
  // ---------------------------------------------------------------------------

  // The band stand-in replaces the fitted ring where a case needs band steps
  // or a temperature ramp that no fit holds. Verilator resolves no path from
  // outside into a branch of this block, so a testbench reaches the ring
  // only through the controls above and the functions below.
  if (BAND_DCO) begin : oscillator
    kfc_band_dco_model #(
      .F_TOP        (F_TOP),
      .KFINE        (KFINE),
      .STEP_EVEN    (STEP_EVEN),
      .STEP_ODD     (STEP_ODD),
      .TEMP_START   (TEMP_START),
      .TEMP_STOP    (TEMP_STOP),
      .RAMP_FROM_PS (RAMP_FROM_PS),
      .RAMP_PS      (RAMP_PS),
      .RETURN       (RETURN),
      .START_SLOT   (START_SLOT)
    ) dco (.coarse (coarse), .fine (fine), .ph (ph));

    always @(posedge parked)
      dco.parked = 1'b1;

    assign untimed_changes = 0;
  end else begin : oscillator
    kfc_dco_model #(.START_SLOT (START_SLOT)) dco (.coarse (coarse), .fine (fine), .ph (ph));

    // The fitted model has no stop, so its period is scaled by 1e9 and its
    // next edge lies beyond the end of the run.
    always @(posedge parked)
      dco.scale = 1.0e9;

    real fine_ps_kept;
    real band_fine_ps_kept [int];
    bit  kept;

    initial kept = 1'b0;

    always @(fine_dead)
      if (fine_dead && !kept) begin
        fine_ps_kept      = dco.fine_ps;
        band_fine_ps_kept = dco.band_fine_ps;
        dco.fine_ps       = 0.0;
        foreach (dco.band_fine_ps[code])
          dco.band_fine_ps[code] = 0.0;
        kept = 1'b1;
      end else if (!fine_dead && kept) begin
        dco.fine_ps      = fine_ps_kept;
        dco.band_fine_ps = band_fine_ps_kept;
        kept             = 1'b0;
      end

    assign untimed_changes = dco.untimed_changes;
  end

  // Phase in TDC steps, time of the last ring edge and the present slot
  function automatic real phase_at(input real time_ps);
    return oscillator.dco.phase_at(time_ps);
  endfunction

  function automatic real edge_time();
    return oscillator.dco.edge_time;
  endfunction

  function automatic real slot_time();
    return oscillator.dco.slot_time;
  endfunction

  // ---------------------------------------------------------------------------
  // Divider and TDC
  // ---------------------------------------------------------------------------

  kfc_div8_model #(.START_SLOT (START_SLOT)) divider (
    .ph0     (ph[0]),
    .ph4     (ph[4]),
    .st      (st),
    .sr      (sr),
    .div_clk (div_clk)
  );

  kfc_tdc_model tdc (
    .ref_clk (ref_clk),
    .ph      (ph),
    .st      (st),
    .sr      (sr),
    .q       (tdc_q)
  );

  // Sampling instant of the phase samplers after a reference edge
  function automatic real sampler_offset();
    real sum;
    sum = 0.0;
    for (int k = 0; k < 8; k++)
      sum = sum + tdc.offset_ps[k];
    return sum / 8.0;
  endfunction

endmodule

// =============================================================================
// kfc_top on the blocks and the duty comparators
// =============================================================================

module kfc_fitted_harness #(
  parameter int  START_SLOT   = 20,
  parameter bit  BAND_DCO     = 1'b0,
  parameter real F_TOP        = 5.0e9,
  parameter real KFINE        = 6.98e6,
  parameter int  STEP_EVEN    = 10,
  parameter int  STEP_ODD     = 13,
  parameter real TEMP_START   = 25.0,
  parameter real TEMP_STOP    = 25.0,
  parameter real RAMP_FROM_PS = 0.0,
  parameter real RAMP_PS      = 1.0,
  parameter bit  RETURN       = 1'b0,
  parameter bit  COMPARATORS  = 1'b1,
  parameter real DUTY_I       = 0.0,
  parameter real DUTY_Q       = 0.0,
  parameter real OFFSET_I_MV  = 0.0,
  parameter real OFFSET_Q_MV  = 0.0,
  parameter real SKEW_PS      = 0.0
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        bus_write,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        ref_lost
);

  logic [7:0]  ph;
  logic [2:0]  st;
  logic [2:0]  sr;
  logic        div_clk;
  logic [13:0] tdc_q;
  logic        cmp_i;
  logic        cmp_q;
  logic [6:0]  coarse;
  logic [31:0] fine;
  logic [5:0]  trim_i;
  logic [5:0]  trim_q;
  logic        cmp_clk;
  logic        chop;

  // Clocks and TDC word as the logic receives them
  logic        ref_logic;
  logic        div_logic;
  logic [13:0] tdc_logic;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  kfc_fitted_blocks #(
    .START_SLOT   (START_SLOT),
    .BAND_DCO     (BAND_DCO),
    .F_TOP        (F_TOP),
    .KFINE        (KFINE),
    .STEP_EVEN    (STEP_EVEN),
    .STEP_ODD     (STEP_ODD),
    .TEMP_START   (TEMP_START),
    .TEMP_STOP    (TEMP_STOP),
    .RAMP_FROM_PS (RAMP_FROM_PS),
    .RAMP_PS      (RAMP_PS),
    .RETURN       (RETURN)
  ) blocks (.*);

  // The models always run. With COMPARATORS clear kfc_top's decisions follow
  // chop instead, so the trim settles at mid-range and takes no part.
  kfc_duty_model #(.NATIVE (DUTY_I), .OFFSET_MV (OFFSET_I_MV)) duty_i (
    .cmp_clk (cmp_clk),
    .chop    (chop),
    .trim    (trim_i),
    .cmp     (cmp_i)
  );

  kfc_duty_model #(.NATIVE (DUTY_Q), .OFFSET_MV (OFFSET_Q_MV)) duty_q (
    .cmp_clk (cmp_clk),
    .chop    (chop),
    .trim    (trim_q),
    .cmp     (cmp_q)
  );

  // ---------------------------------------------------------------------------
  // Clock skew
  // ---------------------------------------------------------------------------

  // SKEW_PS is the lead of REF over div_clk at the logic. A positive skew
  // delays div_clk. A negative one delays REF together with the TDC word, so
  // the word stays valid for the logic's falling REF edge and only the
  // divided counts see the shift.
  if (SKEW_PS > 0.0) begin : skew
    initial div_logic = 1'b0;

    always @(posedge div_clk) div_logic <= #(SKEW_PS) 1'b1;
    always @(negedge div_clk) div_logic <= #(SKEW_PS) 1'b0;

    assign ref_logic = ref_clk;
    assign tdc_logic = tdc_q;
  end else if (SKEW_PS < 0.0) begin : skew
    initial ref_logic = 1'b0;

    always @(posedge ref_clk) ref_logic <= #(-SKEW_PS) 1'b1;
    always @(negedge ref_clk) ref_logic <= #(-SKEW_PS) 1'b0;
    always @(tdc_q)           tdc_logic <= #(-SKEW_PS) tdc_q;

    assign div_logic = div_clk;
  end else begin : skew
    assign ref_logic = ref_clk;
    assign div_logic = div_clk;
    assign tdc_logic = tdc_q;
  end

  // ---------------------------------------------------------------------------
  // Logic
  // ---------------------------------------------------------------------------

  kfc_top dut (
    .ref_clk (ref_logic),
    .div_clk (div_logic),
    .tdc_q   (tdc_logic),
    .cmp_i   (COMPARATORS ? cmp_i : chop),
    .cmp_q   (COMPARATORS ? cmp_q : chop),
    .*
  );

endmodule
