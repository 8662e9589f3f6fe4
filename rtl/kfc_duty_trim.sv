// -----------------------------------------------------------------------------
// kfc_duty_trim.sv   chopped successive-approximation duty trim
// -----------------------------------------------------------------------------

module kfc_duty_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_i,
  input  logic       cmp_q,
  output logic       busy,
  output logic       finished,
  output logic       failed,
  output logic [5:0] trial_i,
  output logic [5:0] trial_q,
  output logic [5:0] result_i,
  output logic [5:0] result_q,
  output logic       cmp_clk,
  output logic       chop
);

  // The detector's RC settles within 10 ns of a code or chop change, so the
  // comparator is held in precharge for three reference cycles before each
  // decision.
  localparam int SETTLE_CYCLES = 3;
  localparam int DECISIONS     = 12;

  logic [1:0] timer;
  logic [3:0] decision;
  logic [2:0] position;
  logic [5:0] mask;
  logic [5:0] straight_i;
  logic [5:0] straight_q;
  logic [5:0] swapped_i;
  logic [5:0] swapped_q;
  logic       keep_i;
  logic       keep_q;

  // Two searches per output run on alternate decisions. With chop low the
  // comparator output is high for a duty above 50%, and a higher code raises
  // the duty, so a high decision drops the bit. The swapped search reads the
  // decision inverted, and its offset error is the mirror of the straight one.
  assign position = 3'd5 - 3'(decision >> 1);
  assign mask     = 6'd1 << position;
  assign keep_i   = chop ? cmp_i : !cmp_i;
  assign keep_q   = chop ? cmp_q : !cmp_q;
  assign trial_i  = (chop ? swapped_i : straight_i) | mask;
  assign trial_q  = (chop ? swapped_q : straight_q) | mask;

  function automatic logic [5:0] mean(input logic [5:0] first, input logic [5:0] second);
    logic [6:0] sum;
    sum = 7'(first) + 7'(second) + 7'd1;
    return sum[6:1];
  endfunction

  function automatic logic at_end(input logic [5:0] code);
    return code == 6'd0 || code == 6'd63;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy       <= 1'b0;
      finished   <= 1'b0;
      failed     <= 1'b0;
      timer      <= '0;
      decision   <= '0;
      straight_i <= '0;
      straight_q <= '0;
      swapped_i  <= '0;
      swapped_q  <= '0;
      result_i   <= 6'd32;
      result_q   <= 6'd32;
      cmp_clk    <= 1'b0;
      chop       <= 1'b0;
    end else begin
      finished <= 1'b0;
      failed   <= 1'b0;

      if (start) begin
        busy       <= 1'b1;
        timer      <= 2'(SETTLE_CYCLES - 1);
        decision   <= '0;
        straight_i <= '0;
        straight_q <= '0;
        swapped_i  <= '0;
        swapped_q  <= '0;
        cmp_clk    <= 1'b0;
        chop       <= 1'b0;
      end else if (busy) begin
        if (timer != 2'd0)
          timer <= timer - 2'd1;
        else if (!cmp_clk)
          cmp_clk <= 1'b1;
        else begin

          // decision taken as the evaluation phase ends
          cmp_clk <= 1'b0;
          if (chop) begin
            swapped_i[position] <= keep_i;
            swapped_q[position] <= keep_q;
          end else begin
            straight_i[position] <= keep_i;
            straight_q[position] <= keep_q;
          end

          if (decision == 4'(DECISIONS - 1)) begin
            busy     <= 1'b0;
            chop     <= 1'b0;
            finished <= 1'b1;
            result_i <= mean(straight_i, {swapped_i[5:1], keep_i});
            result_q <= mean(straight_q, {swapped_q[5:1], keep_q});
            failed   <= at_end(straight_i) || at_end({swapped_i[5:1], keep_i})
                     || at_end(straight_q) || at_end({swapped_q[5:1], keep_q});
          end else begin
            decision <= decision + 4'd1;
            chop     <= !chop;
            timer    <= 2'(SETTLE_CYCLES - 1);
          end
        end
      end
    end

endmodule
