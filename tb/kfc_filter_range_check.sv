// -----------------------------------------------------------------------------
// kfc_filter_range_check.sv   loop filter clamp and preset load
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_filter_range_check (
  output logic done,
  output logic pass
);

  localparam int          LENGTH      = 4096;
  localparam int          BLOCK       = 256;
  localparam int          LOWER       = 3 * 4096;
  localparam int          UPPER       = 28 * 4096;
  localparam logic [17:0] PRESET      = 18'h00800;
  localparam int          ALPHA_MANT  = 3;
  localparam int          ALPHA_SHIFT = 6;
  localparam int          RHO_MANT    = 1;
  localparam int          RHO_SHIFT   = 8;

  logic              ref_clk;
  logic              update;
  logic signed [7:0] error;
  logic [17:0]       tune_next;
  logic [17:0]       tune;

  kfc_loop_filter filter (
    .ref_clk     (ref_clk),
    .update      (update),
    .error       (error),
    .preset_tune (PRESET),
    .alpha_mant  (3'(ALPHA_MANT)),
    .alpha_shift (4'(ALPHA_SHIFT)),
    .rho_mant    (3'(RHO_MANT)),
    .rho_shift   (4'(RHO_SHIFT)),
    .tune_next   (tune_next),
    .tune        (tune)
  );

  function automatic int clamp(input int value);
    return value < LOWER ? LOWER : value > UPPER ? UPPER : value;
  endfunction

  // Both shifts are below 12, so the products are exact and the model needs
  // no rounding.
  initial begin
    logic [31:0] state;
    int          held;
    int          expected;
    int          e;
    int          loaded;
    int          wrong;
    int          first_bad;
    int          lowest;
    int          highest;
    int          lower_rail;
    int          upper_rail;
    int          word_only;

    done       = 1'b0;
    pass       = 1'b0;
    ref_clk    = 1'b0;
    update     = 1'b0;
    error      = '0;
    wrong      = 0;
    first_bad  = -1;
    lowest     = UPPER;
    highest    = LOWER;
    lower_rail = 0;
    upper_rail = 0;
    word_only  = 0;

    // Preset load
    #1 ref_clk = 1'b1;
    #1 ref_clk = 1'b0;
    loaded = int'(tune);
    held   = int'(PRESET);
    update = 1'b1;

    // Blocks of errors of one sign drive both registers onto each rail in turn
    state = 32'h2545f491;
    for (int k = 0; k < LENGTH; k++) begin
      state = state ^ (state << 13);
      state = state ^ (state >> 17);
      state = state ^ (state << 5);
      e     = int'(state % 32'd144) - 16;
      e     = (k / BLOCK) % 2 == 0 ? -e - 1 : e;
      error = 8'(e);

      held     = clamp(held - RHO_MANT * e * (1 << (12 - RHO_SHIFT)));
      expected = clamp(held - ALPHA_MANT * e * (1 << (12 - ALPHA_SHIFT)));

      #1 ref_clk = 1'b1;
      #1 ref_clk = 1'b0;

      if (int'(tune) != expected || int'(filter.integral) != held) begin
        wrong++;
        if (first_bad < 0) first_bad = k;
      end
      lowest  = int'(tune) < lowest  ? int'(tune) : lowest;
      highest = int'(tune) > highest ? int'(tune) : highest;
      if (held == LOWER) lower_rail++;
      if (held == UPPER) upper_rail++;
      if ((expected == LOWER || expected == UPPER) && held != LOWER && held != UPPER)
        word_only++;
    end

    pass = loaded == int'(PRESET) && wrong == 0 && lowest == LOWER && highest == UPPER
           && lower_rail > 0 && upper_rail > 0 && word_only > 0;
    $display("%s case 9 filter range: %s", pass ? "PASS" : "FAIL",
             {$sformatf("preset %.4f loaded as given, %0d of %0d updates off the model (first %0d), ",
                        real'(loaded) / 4096.0, wrong, LENGTH, first_bad),
              $sformatf("TW %.4f to %.4f, integrator on the lower rail %0d and the upper rail %0d cycles, ",
                        real'(lowest) / 4096.0, real'(highest) / 4096.0, lower_rail, upper_rail),
              $sformatf("TW alone on a rail %0d cycles", word_only)});
    done = 1'b1;
  end

endmodule
