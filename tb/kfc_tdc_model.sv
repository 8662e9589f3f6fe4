// -----------------------------------------------------------------------------
// kfc_tdc_model.sv   ideal TDC sampling at the reference edge
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_tdc_model #(
  parameter real PRECHARGE_PS = 20.0
) (
  input  logic        ref_clk,
  input  logic [7:0]  ph,
  input  logic [2:0]  st,
  input  logic [2:0]  sr,
  output logic [13:0] q
);

  initial q = '1;

  // Sample at the rising edge
  always @(posedge ref_clk) begin
    for (int k = 0; k < 8; k++)
      q[k] = ph[k] && !ph[(k + 4) % 8];
    q[10:8]  = st;
    q[13:11] = sr;
  end

  // Precharge a little after the falling edge, as the sense amplifiers do,
  // so that kfc_core still captures the sample on that edge.
  always @(negedge ref_clk) begin
    #(PRECHARGE_PS);
    q = '1;
  end

endmodule
