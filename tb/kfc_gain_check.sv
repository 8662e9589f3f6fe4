// -----------------------------------------------------------------------------
// kfc_gain_check.sv   exhaustive check of the loop filter products
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_gain_check (
  output logic done,
  output logic pass
);

  localparam logic [17:0] PRESET = 18'h10000;

  logic              ref_clk;
  logic signed [7:0] error;
  logic [2:0]        mant;
  logic [3:0]        shift;
  logic [17:0]       tune_next;
  logic [17:0]       tune;

  kfc_loop_filter filter (
    .ref_clk     (ref_clk),
    .update      (1'b0),
    .error       (error),
    .preset_tune (PRESET),
    .alpha_mant  (mant),
    .alpha_shift (shift),
    .rho_mant    (3'd0),
    .rho_shift   (4'd0),
    .tune_next   (tune_next),
    .tune        (tune)
  );

  // Reference product in LSBs of 2^-12, rounded half away from zero with a
  // floor of one LSB
  function automatic int expected_term(input int m, input int s, input int e);
    real exact;
    int  rounded;

    exact   = real'(m * e) * (2.0 ** (12 - s));
    rounded = int'($floor((exact < 0.0 ? -exact : exact) + 0.5));
    if (rounded == 0 && m * e != 0)
      rounded = 1;
    return exact < 0.0 ? -rounded : rounded;
  endfunction

  initial begin
    int checked;
    int wrong;
    int expected;
    int first_m;
    int first_s;
    int first_e;

    done    = 1'b0;
    pass    = 1'b0;
    ref_clk = 1'b0;
    checked = 0;
    wrong   = 0;
    first_m = 0;
    first_s = 0;
    first_e = 0;

    // The preset integrator lets the result be read directly
    ref_clk = 1'b1;
    #1;
    for (int m = 0; m < 8; m++)
      for (int s = 0; s < 16; s++)
        for (int e = -128; e < 128; e++) begin
          mant  = 3'(m);
          shift = 4'(s);
          error = 8'(e);
          #1;
          expected = int'(PRESET) - expected_term(m, s, e);
          expected = expected < 3 * 4096 ? 3 * 4096 : expected > 28 * 4096 ? 28 * 4096 : expected;
          checked++;
          if (int'(tune_next) != expected) begin
            if (wrong == 0) begin
              first_m = m;
              first_s = s;
              first_e = e;
            end
            wrong++;
          end
        end

    pass = wrong == 0;
    $display("%s case 5 gain products: %0d of %0d off (first mant %0d shift %0d e %0d)",
             pass ? "PASS" : "FAIL", wrong, checked, first_m, first_s, first_e);
    done = 1'b1;
  end

endmodule
