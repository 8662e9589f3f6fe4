// -----------------------------------------------------------------------------
// kfc_duty_cosim.sv   duty trim wrapper for the ngspice d_cosim model
// -----------------------------------------------------------------------------

// vlnggen reorders the ports of a module, so every input arrives on din and
// every output leaves on dout.
module kfc_duty_cosim (
  input  logic [4:0]  din,
  output logic [14:0] dout
);

  logic       ref_clk;
  logic       rst_n;
  logic       start;
  logic       cmp_i;
  logic       cmp_q;
  logic       busy;
  logic       finished;
  logic       failed;
  logic       began;
  logic       cmp_clk;
  logic       chop;
  logic [5:0] trial_i;
  logic [5:0] trial_q;
  logic [5:0] result_i;
  logic [5:0] result_q;
  logic [5:0] trim_i;
  logic [5:0] trim_q;
  int         decisions;

  assign ref_clk = din[0];
  assign rst_n   = din[1];
  assign start   = din[2];
  assign cmp_i   = din[3];
  assign cmp_q   = din[4];

  // ---------------------------------------------------------------------------
  // Trim
  // ---------------------------------------------------------------------------

  kfc_duty_trim trim (
    .clk      (ref_clk),
    .rst_n    (rst_n),
    .start    (start),
    .cmp_i    (cmp_i),
    .cmp_q    (cmp_q),
    .busy     (busy),
    .finished (finished),
    .failed   (failed),
    .trial_i  (trial_i),
    .trial_q  (trial_q),
    .result_i (result_i),
    .result_q (result_q),
    .cmp_clk  (cmp_clk),
    .chop     (chop)
  );

  // codes applied as kfc_top applies them
  assign trim_i = busy ? trial_i : result_i;
  assign trim_q = busy ? trial_q : result_q;

  // trimmed rises with the edge that applies the result codes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      began <= 1'b0;
    else if (start)
      began <= 1'b1;

  assign dout = {began && !busy, chop, cmp_clk, trim_q, trim_i};

  // ---------------------------------------------------------------------------
  // Log lines
  // ---------------------------------------------------------------------------

  // A decision line is printed before the edge updates the trim, so it shows
  // the comparator outputs that this edge takes and the codes that they
  // judged. The result line follows half a cycle after the last decision, so
  // that a run can stop a few clock cycles after the result is applied.
  initial decisions = 0;

  always @(posedge ref_clk)
    if (rst_n && busy && cmp_clk && trim.timer == 2'd0) begin
      decisions <= decisions + 1;
      $display("DUTY decision=%0d chop=%0d cmp_i=%0d cmp_q=%0d trial_i=%0d trial_q=%0d",
               decisions + 1, chop, cmp_i, cmp_q, trial_i, trial_q);
      $fflush;
    end

  always @(negedge ref_clk)
    if (rst_n && finished) begin
      $display("DUTY result straight_i=%0d swapped_i=%0d straight_q=%0d swapped_q=%0d result_i=%0d result_q=%0d failed=%0d",
               trim.straight_i, trim.swapped_i, trim.straight_q, trim.swapped_q,
               result_i, result_q, failed);
      $fflush;
    end

endmodule
