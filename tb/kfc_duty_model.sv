// -----------------------------------------------------------------------------
// kfc_duty_model.sv   trimmed duty cycle and chopped comparator
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_duty_model #(
  parameter real NATIVE    = 0.0,
  parameter real OFFSET_MV = 0.0
) (
  input  logic       cmp_clk,
  input  logic       chop,
  input  logic [5:0] trim,
  output logic       cmp
);

  // The detector's RC average sits (duty - 0.5) * VDD from mid-rail, so 1%
  // of duty error is 7 mV and a 30 mV offset is worth 4.3%. A higher trim
  // code raises the duty by 0.375%.
  localparam real VDD_V     = 0.7;
  localparam real TRIM_STEP = 0.24 / 64.0;

  function automatic real duty_of(input logic [5:0] code);
    return 0.5 + NATIVE + TRIM_STEP * (real'(code) - 32.0);
  endfunction

  function automatic real duty();
    return duty_of(trim);
  endfunction

  // Chopping swaps the comparator's inputs but not its offset.
  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    real detector;

    detector = (duty_of(trim) - 0.5) * VDD_V;
    cmp = (chop ? -detector : detector) + OFFSET_MV * 1.0e-3 > 0.0;
  end

endmodule
