// -----------------------------------------------------------------------------
// kfc_cosim.sv   kfc_core wrapper for the ngspice d_cosim model
// -----------------------------------------------------------------------------

// The vlnggen shim handles ports of at most 32 bits, so coarse and fine leave
// on separate vectors. Verilator lists the 7-bit one first.
module kfc_cosim (
  input  logic [16:0] din,
  output logic [6:0]  coarse,
  output logic [31:0] fine
);

  localparam logic [31:0] CHECK_WORD = 32'h4b464331;

  logic [31:0] preset [16];

  logic               ref_clk;
  logic               div_clk;
  logic               rst_n;
  logic [13:0]        tdc_q;
  logic signed [7:0]  phase_error;
  logic [17:0]        tune_word;
  logic [15:0]        phv;
  logic [15:0]        phr;
  logic [15:0]        cycle;
  logic [5:0]         fine_code;
  int                 edges;

  assign ref_clk = din[0];
  assign div_clk = din[1];
  assign rst_n   = din[2];
  assign tdc_q   = din[16:3];

  // ---------------------------------------------------------------------------
  // Presets
  // ---------------------------------------------------------------------------

  initial begin
    int file;

    for (int i = 0; i < 16; i++)
      preset[i] = '0;
    file = $fopen("kfc_preset.hex", "r");
    if (file == 0)
      $fatal(1, "kfc_cosim: kfc_preset.hex not found in the working folder");
    $fclose(file);
    $readmemh("kfc_preset.hex", preset);
    if (preset[8] != CHECK_WORD)
      $fatal(1, "kfc_cosim: kfc_preset.hex check word is %h, not %h", preset[8], CHECK_WORD);
    edges = 0;
  end

  // ---------------------------------------------------------------------------
  // Core
  // ---------------------------------------------------------------------------

  kfc_core core (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .tdc_q         (tdc_q),
    .fcw           (preset[0][5:0]),
    .preset_coarse (preset[1][6:0]),
    .preset_tune   (preset[2][17:0]),
    .alpha_mant    (preset[3][2:0]),
    .alpha_shift   (preset[4][3:0]),
    .rho_mant      (preset[5][2:0]),
    .rho_shift     (preset[6][3:0]),
    .phase_offset  (preset[7][3:0]),
    .coarse        (coarse),
    .fine          (fine),
    .phase_error   (phase_error),
    .tune_word     (tune_word),
    .phv           (phv),
    .phr           (phr),
    .cycle         (cycle),
    .bubbles       (),
    .fine_code     (fine_code)
  );

  // ---------------------------------------------------------------------------
  // Log line
  // ---------------------------------------------------------------------------

  // Printed before this edge updates the registers. On the line of edge k,
  // every value was registered at edge k-1. phv and phr come from the TDC
  // sample of edge k-2, and e and tw, which take a cycle more, from that of
  // edge k-3. k counts edges after the reference domain leaves reset, from 0.
  always @(posedge ref_clk) begin
    edges <= edges + 1;
    $display("KFC n=%0d k=%0d phv=%0d phr=%0d e=%0d tw=%0d code=%0d",
             edges + 1, core.rst_ref_n ? int'(cycle) : -1, phv, phr,
             phase_error, tune_word, fine_code);
    $fflush;
  end

endmodule
