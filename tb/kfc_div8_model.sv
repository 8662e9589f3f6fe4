// -----------------------------------------------------------------------------
// kfc_div8_model.sv   ripple divider by eight with retimed state
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_div8_model #(
  parameter int  START_SLOT = 0,
  parameter real SLOT_PS    = 31.25
) (
  input  logic       ph0,
  input  logic       ph4,
  output logic [2:0] st,
  output logic [2:0] sr,
  output logic       div_clk
);

  // The last stage settles two slots after ph0, the retimed copy half a
  // slot after ph4.
  localparam real STAGE_PS  = 2.0 * SLOT_PS / 3.0;
  localparam real RETIME_PS = 0.5 * SLOT_PS;

  initial begin
    st = 3'((START_SLOT / 8) % 8);
    sr = (START_SLOT % 8) >= 4 ? st : st - 3'd1;
    div_clk = sr[2];
  end

  // Ripple count. Edges at time zero come from the initial phases.
  always @(posedge ph0) if ($realtime > 0.0) begin
    #(STAGE_PS) st[0] = !st[0];
    if (!st[0]) begin
      #(STAGE_PS) st[1] = !st[1];
      if (!st[1]) begin
        #(STAGE_PS) st[2] = !st[2];
      end
    end
  end

  // Retimed state
  always @(posedge ph4) if ($realtime > 0.0) begin
    #(RETIME_PS);
    sr      = st;
    div_clk = st[2];
  end

endmodule
