// -----------------------------------------------------------------------------
// kfc_loop_filter.sv   proportional and integral path to the tuning word
// -----------------------------------------------------------------------------

module kfc_loop_filter (
  input  logic              ref_clk,
  input  logic              update,
  input  logic signed [7:0] error,
  input  logic [17:0]       preset_tune,
  input  logic [2:0]        alpha_mant,
  input  logic [3:0]        alpha_shift,
  input  logic [2:0]        rho_mant,
  input  logic [3:0]        rho_shift,
  input  logic signed [18:0] preload = '0,
  output logic [17:0]       tune_next,
  output logic [17:0]       tune
);

  // The MASH adds -3 to +4 codes, so a word inside 3 to 28 never reaches the
  // encoder's clamp at either end of the 32-cell bank, where its mean would
  // be biased.
  localparam int                 FRACTION = 12;
  localparam logic signed [24:0] TUNE_MIN = 25'sd3  <<< FRACTION;
  localparam logic signed [24:0] TUNE_MAX = 25'sd28 <<< FRACTION;

  logic [17:0]       integral;
  logic [17:0]       integral_next;
  logic signed [24:0] alpha_term;
  logic signed [24:0] rho_term;

  // ---------------------------------------------------------------------------
  // Gain products
  // ---------------------------------------------------------------------------

  // Exact down to 2^-12. Shifts of 13 to 15 round half away from zero, so a
  // +1/-1 dither stays balanced, and a non-zero product that would round to
  // zero is kept at one LSB so that a small gain never switches its path off.
  function automatic logic signed [24:0] scale(input logic [2:0] mant,
                                               input logic [3:0] shift,
                                               input logic signed [7:0] err);
    logic signed [11:0] product;
    logic        [10:0] magnitude;
    logic        [10:0] rounded;
    int                 drop;

    product = $signed({1'b0, mant}) * err;
    if (shift <= 4'(FRACTION))
      return 25'(product) <<< (FRACTION - int'(shift));

    drop      = int'(shift) - FRACTION;
    magnitude = product[11] ? 11'(-product) : product[10:0];
    rounded   = 11'((12'(magnitude) + (12'd1 << (drop - 1))) >> drop);
    if (rounded == 11'd0 && magnitude != 11'd0)
      rounded = 11'd1;
    return product[11] ? -25'(rounded) : 25'(rounded);
  endfunction

  function automatic logic [17:0] limit(input logic signed [24:0] value);
    if (value < TUNE_MIN) return 18'(TUNE_MIN);
    if (value > TUNE_MAX) return 18'(TUNE_MAX);
    return value[17:0];
  endfunction

  assign alpha_term = scale(alpha_mant, alpha_shift, error);
  assign rho_term   = scale(rho_mant,   rho_shift,   error);

  // ---------------------------------------------------------------------------
  // Integrator and tuning word
  // ---------------------------------------------------------------------------

  // A positive error means the DCO is late, and more fine cells slow it, so
  // both paths subtract.
  assign integral_next = limit($signed({7'd0, integral}) - rho_term + 25'(preload));
  assign tune_next     = limit($signed({7'd0, integral_next}) - alpha_term);

  // The preset is loaded until the first update, without using the reset
  // net as a synchronous input. A preset outside 3 to 28 is loaded as it is,
  // so the bank starts on the code that the rest of the core presets, and the
  // first update brings both registers inside the range.
  always_ff @(posedge ref_clk)
    if (!update) begin
      integral <= preset_tune;
      tune     <= preset_tune;
    end else begin
      integral <= integral_next;
      tune     <= tune_next;
    end

endmodule
