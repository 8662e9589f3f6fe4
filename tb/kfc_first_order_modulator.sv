// -----------------------------------------------------------------------------
// kfc_first_order_modulator.sv   first-order reference for the noise check
// -----------------------------------------------------------------------------

module kfc_first_order_modulator (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [11:0]       fraction,
  output logic signed [3:0] offset
);

  logic [11:0] sum;
  logic [11:0] next;
  logic        carry;

  assign {carry, next} = {1'b0, sum} + {1'b0, fraction};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sum <= '0;
    else        sum <= next;

  assign offset = $signed({3'b0, carry});

endmodule
