// -----------------------------------------------------------------------------
// kfc_fine_encoder.sv   fine code clamp and thermometer register
// -----------------------------------------------------------------------------

module kfc_fine_encoder (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              hold,
  input  logic [5:0]        integer_code,
  input  logic signed [3:0] offset,
  input  logic [5:0]        preset_code,
  output logic [5:0]        code,
  output logic [31:0]       fine
);

  logic signed [7:0] sum;
  logic [5:0]        code_next;
  logic [5:0]        preset_clamped;
  logic [31:0]       fine_reg;

  function automatic logic [31:0] thermometer(input logic [5:0] count);
    for (int j = 0; j < 32; j++)
      thermometer[j] = 6'(j) < count;
  endfunction

  assign sum            = $signed({2'b0, integer_code}) + 8'(offset);
  assign code_next      = sum < 0 ? 6'd0 : sum > 32 ? 6'd32 : sum[5:0];
  assign preset_clamped = preset_code > 6'd32 ? 6'd32 : preset_code;

  // The registers load the preset until the domain runs, so the output
  // select below does not glitch at reset release.
  always_ff @(posedge clk)
    if (hold) begin
      code     <= preset_clamped;
      fine_reg <= thermometer(preset_clamped);
    end else begin
      code     <= code_next;
      fine_reg <= thermometer(code_next);
    end

  assign fine = rst_n ? fine_reg : thermometer(preset_clamped);

endmodule
