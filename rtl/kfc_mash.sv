// -----------------------------------------------------------------------------
// kfc_mash.sv   MASH 1-1-1 modulator for the fine fraction
// -----------------------------------------------------------------------------

module kfc_mash (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [11:0]       fraction,
  output logic signed [3:0] offset
);

  logic [11:0] sum1, sum2, sum3;
  logic [11:0] next1, next2, next3;
  logic        carry1, carry2, carry3;
  logic        carry2_delayed;
  logic        carry3_delayed, carry3_delayed_twice;

  // Stages are chained without pipeline registers, so the fraction and the
  // integer part of the same word reach the fine bank in the same cycle.
  assign {carry1, next1} = {1'b0, sum1} + {1'b0, fraction};
  assign {carry2, next2} = {1'b0, sum2} + {1'b0, next1};
  assign {carry3, next3} = {1'b0, sum3} + {1'b0, next2};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum1                 <= '0;
      sum2                 <= '0;
      sum3                 <= '0;
      carry2_delayed       <= 1'b0;
      carry3_delayed       <= 1'b0;
      carry3_delayed_twice <= 1'b0;
    end else begin
      sum1                 <= next1;
      sum2                 <= next2;
      sum3                 <= next3;
      carry2_delayed       <= carry2;
      carry3_delayed       <= carry3;
      carry3_delayed_twice <= carry3_delayed;
    end

  // Noise cancellation, from -3 to +4
  assign offset = $signed({3'b0, carry1})
                + $signed({3'b0, carry2}) - $signed({3'b0, carry2_delayed})
                + $signed({3'b0, carry3}) - $signed({2'b0, carry3_delayed, 1'b0})
                + $signed({3'b0, carry3_delayed_twice});

endmodule
