// -----------------------------------------------------------------------------
// kfc_divider.sv   sequential divider for the calibration words
// -----------------------------------------------------------------------------

module kfc_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [27:0] numerator,
  input  logic [9:0]  denominator,
  output logic        busy,
  output logic [18:0] quotient
);

  localparam int BITS = 19;

  logic [27:0] remainder;
  logic [28:0] divisor;
  logic [4:0]  step;

  // Restoring division, one quotient bit a cycle. A quotient of 2^19 or more,
  // which includes a zero denominator, saturates.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      remainder <= '0;
      divisor   <= '0;
      step      <= '0;
      quotient  <= '0;
    end else if (start) begin
      if (29'(numerator) >= 29'(denominator) << BITS) begin
        busy     <= 1'b0;
        quotient <= '1;
      end else begin
        busy      <= 1'b1;
        remainder <= numerator;
        divisor   <= 29'(denominator) << (BITS - 1);
        step      <= 5'(BITS - 1);
        quotient  <= '0;
      end
    end else if (busy) begin
      if (29'(remainder) >= divisor) begin
        remainder <= remainder - 28'(divisor);
        quotient  <= quotient | (19'd1 << step);
      end
      divisor <= divisor >> 1;
      step    <= step - 5'd1;
      if (step == 5'd0)
        busy <= 1'b0;
    end

endmodule
