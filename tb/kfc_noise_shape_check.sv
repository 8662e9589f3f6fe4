// -----------------------------------------------------------------------------
// kfc_noise_shape_check.sv   third-order noise shape of the MASH offset
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_noise_shape_check (
  output logic done,
  output logic pass
);

  localparam int     LENGTH = 16384;
  localparam longint SPAN   = 4096;

  logic              clk;
  logic              rst_n;
  logic [11:0]       fraction;
  logic signed [3:0] mash_offset;
  logic signed [3:0] first_offset;

  // ---------------------------------------------------------------------------
  // Product MASH and first-order reference
  // ---------------------------------------------------------------------------

  kfc_mash mash (
    .clk      (clk),
    .rst_n    (rst_n),
    .fraction (fraction),
    .offset   (mash_offset)
  );

  kfc_first_order_modulator first_order (
    .clk      (clk),
    .rst_n    (rst_n),
    .fraction (fraction),
    .offset   (first_offset)
  );

  // ---------------------------------------------------------------------------
  // Running sums of y - x
  // ---------------------------------------------------------------------------

  // The MASH error is -(1 - z^-1)^3 applied to the last stage's sum, so from
  // reset its triple running sum is minus that register and stays inside one
  // span. A first-order error is only one difference of its accumulator, so
  // the double sum already drifts by the accumulator's mean every cycle.
  function automatic void accumulate(ref longint sums [3], input int offset, input int x);
    sums[0] += longint'(offset) * SPAN - longint'(x);
    sums[1] += sums[0];
    sums[2] += sums[1];
  endfunction

  function automatic longint magnitude(input longint value);
    return value < 0 ? -value : value;
  endfunction

  function automatic bit bounded(input longint excursion);
    return excursion < SPAN;
  endfunction

  initial begin
    int     fractions [6];
    longint mash_sums [3];
    longint first_sums [3];
    longint mash_excursion;
    longint first_excursion;
    longint first_double;
    longint mash_worst;
    longint double_half;
    longint double_end;
    int     mash_out;
    int     first_kept;
    string  reason;

    fractions   = '{1, 'h123, 'h555, 'h800, 'h9e3, 'hfff};
    done        = 1'b0;
    pass        = 1'b0;
    clk         = 1'b0;
    mash_worst  = 0;
    double_half = -1;
    double_end  = -1;
    mash_out    = 0;
    first_kept  = 0;

    foreach (fractions[i]) begin
      rst_n    = 1'b0;
      fraction = 12'(fractions[i]);
      #1;
      rst_n = 1'b1;

      mash_sums       = '{0, 0, 0};
      first_sums      = '{0, 0, 0};
      mash_excursion  = 0;
      first_excursion = 0;
      first_double    = 0;

      for (int n = 0; n < LENGTH; n++) begin
        accumulate(mash_sums,  int'(mash_offset),  fractions[i]);
        accumulate(first_sums, int'(first_offset), fractions[i]);
        mash_excursion  = magnitude(mash_sums[2])  > mash_excursion  ? magnitude(mash_sums[2])  : mash_excursion;
        first_excursion = magnitude(first_sums[2]) > first_excursion ? magnitude(first_sums[2]) : first_excursion;
        first_double    = magnitude(first_sums[1]) > first_double    ? magnitude(first_sums[1]) : first_double;
        if (n == LENGTH / 2 - 1)
          double_half = double_half < 0 || first_double < double_half ? first_double : double_half;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
      end

      double_end = double_end < 0 || first_double < double_end ? first_double : double_end;
      mash_worst = mash_excursion > mash_worst ? mash_excursion : mash_worst;
      if (!bounded(mash_excursion))
        mash_out++;
      if (bounded(first_excursion))
        first_kept++;
    end

    // The reference must fail at every fraction, and its double sum must
    // still be growing over the second half of the run.
    pass   = mash_out == 0 && first_kept == 0 && 2 * double_end > 3 * double_half;
    reason = {$sformatf("MASH triple sum of y - x within %0d LSB (span %0d) at %0d of %0d fractions over %0d cycles each, ",
                        mash_worst, SPAN, $size(fractions) - mash_out, $size(fractions), LENGTH),
              $sformatf("first-order reference rejected at %0d of %0d, its double sum at least %0d LSB by cycle %0d and %0d by cycle %0d",
                        $size(fractions) - first_kept, $size(fractions), double_half, LENGTH / 2,
                        double_end, LENGTH)};
    $display("%s case 8 MASH noise shape: %s", pass ? "PASS" : "FAIL", reason);
    done = 1'b1;
  end

endmodule
