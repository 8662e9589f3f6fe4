// -----------------------------------------------------------------------------
// kfc_core.sv   ADPLL loop logic, reference and divided domains
// -----------------------------------------------------------------------------

module kfc_core #(
  parameter bit OWN_RESETS = 1'b1
) (
  input  logic               ref_clk,
  input  logic               div_clk,
  input  logic               rst_n,
  input  logic [13:0]        tdc_q,
  input  logic [5:0]         fcw,
  input  logic [6:0]         preset_coarse,
  input  logic [17:0]        preset_tune,
  input  logic [2:0]         alpha_mant,
  input  logic [3:0]         alpha_shift,
  input  logic [2:0]         rho_mant,
  input  logic [3:0]         rho_shift,
  input  logic [3:0]         phase_offset,
  input  logic               close       = 1'b1,
  input  logic [3:0]         sign_shift  = 4'd0,
  input  logic signed [18:0] preload     = '0,
  input  logic signed [7:0]  phase_step  = '0,
  input  logic               hold        = 1'b0,
  input  logic               ref_rst_n   = 1'b1,
  input  logic               div_rst_n   = 1'b1,
  output logic [6:0]         coarse,
  output logic [31:0]        fine,
  output logic signed [7:0]  phase_error,
  output logic [17:0]        tune_word,
  output logic [15:0]        phv,
  output logic [15:0]        phr,
  output logic [15:0]        cycle,
  output logic [15:0]        bubbles,
  output logic [5:0]         fine_code
);

  // The inputs from close to hold default to a closed loop on the preset
  // codes, which is how the co-simulation wrapper and the core testbench
  // instantiate the core. With OWN_RESETS cleared, kfc_top passes in the
  // released resets of its own synchronisers, so each domain has one.

  // rst_div_n is also the data input of the reference reset synchroniser,
  // which orders the two releases.
  /* verilator lint_off SYNCASYNCNET */
  logic        rst_div_n;
  /* verilator lint_on SYNCASYNCNET */
  logic        rst_ref_n;
  logic        div_running;

  logic [9:0]  count_rise;
  logic [9:0]  count_fall;
  logic [9:0]  count_rise_sample;
  logic [9:0]  count_fall_sample;
  logic [13:0] tdc_sample;
  logic        sampled;
  logic        decoded;
  logic        aligned;

  logic [15:0] phase;
  logic        bubble;
  logic [15:0] target;
  logic [15:0] difference;
  logic signed [17:0] error_wide;
  logic signed [7:0]  error_next;

  logic [17:0] tune_next;
  logic [17:0] tune;
  logic        update;
  logic        small_error;
  logic [4:0]  alpha_shift_sum;
  logic [4:0]  rho_shift_sum;
  logic [3:0]  alpha_shift_used;
  logic [3:0]  rho_shift_used;
  logic [17:0] write_data;
  logic        write;
  logic        write_full;
  logic [24:0] open_word;
  logic [1:0]  refresh;
  logic        word_ready;
  logic [17:0] word_data;
  logic [6:0]  word_coarse_data;
  logic [17:0] word;
  logic [6:0]  word_coarse;
  logic [6:0]  coarse_reg;
  logic signed [3:0] offset;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  // The reference domain leaves reset after the divided domain, so the cycle
  // counts are consistent by the first reference edge that is decoded.
  if (OWN_RESETS) begin : resets

    kfc_reset_sync div_reset (
      .clk        (div_clk),
      .rst_n      (rst_n),
      .release_n  (1'b1),
      .sync_rst_n (rst_div_n)
    );

    kfc_reset_sync ref_reset (
      .clk        (ref_clk),
      .rst_n      (rst_n),
      .release_n  (rst_div_n),
      .sync_rst_n (rst_ref_n)
    );

  end else begin : resets

    assign rst_div_n = div_rst_n;
    assign rst_ref_n = ref_rst_n;

  end

  // ---------------------------------------------------------------------------
  // Phase sampling
  // ---------------------------------------------------------------------------

  kfc_cycle_counter cycle_counter (
    .div_clk    (div_clk),
    .rst_n      (rst_div_n),
    .count_rise (count_rise),
    .count_fall (count_fall)
  );

  // The TDC word is only valid while ref_clk is high.
  always_ff @(negedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) tdc_sample <= '1;
    else            tdc_sample <= tdc_q;

  // Both counts cross without synchronisers. The decoder only uses the one
  // that is at least 13 TDC steps from its update at this instant.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      count_rise_sample <= '0;
      count_fall_sample <= '0;
    end else begin
      count_rise_sample <= count_rise;
      count_fall_sample <= count_fall;
    end

  kfc_phase_decoder phase_decoder (
    .tdc        (tdc_sample),
    .count_rise (count_rise_sample),
    .count_fall (count_fall_sample),
    .phase      (phase),
    .bubble     (bubble)
  );

  // ---------------------------------------------------------------------------
  // Reference phase
  // ---------------------------------------------------------------------------

  // While the loop is open the reference follows the DCO, so the error is
  // small again on the first closed cycle.
  assign target = aligned ? phr + {7'd0, fcw, 3'd0} + 16'(phase_step)
                          : phase + {12'd0, phase_offset};

  // Timing: only the decoder and the target lie in the half period after the
  // falling edge. PHV and PHR of the sample taken at edge k are registered
  // at edge k+1.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      sampled <= 1'b0;
      decoded <= 1'b0;
      aligned <= 1'b0;
      phv     <= '0;
      phr     <= '0;
      cycle   <= '0;
      bubbles <= '0;
    end else begin
      sampled <= 1'b1;
      decoded <= sampled;
      cycle   <= cycle + 16'd1;
      if (sampled) begin
        aligned <= close;
        phv     <= phase;
        phr     <= target;
        if (bubble && bubbles != '1)
          bubbles <= bubbles + 16'd1;
      end
    end

  // ---------------------------------------------------------------------------
  // Phase error
  // ---------------------------------------------------------------------------

  // The error, the filter and the FIFO write start from PHV and PHR and have
  // a whole period, so e and the tuning word of the sample taken at edge k
  // are registered at edge k+2. aligned still holds the close that this
  // sample's target saw, and it closes the filter for exactly that sample.
  assign difference = phr - phv;
  assign error_wide = {difference[15], difference, 1'b1} - 18'sd2;
  assign error_next = error_wide > 127  ? 8'sd127  :
                      error_wide < -128 ? -8'sd128 : error_wide[7:0];

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)   phase_error <= '0;
    else if (decoded) phase_error <= error_next;

  // ---------------------------------------------------------------------------
  // Loop filter
  // ---------------------------------------------------------------------------

  // An error of one half step is weighted down by sign_shift on both paths,
  // which saturates at the filter's smallest gain.
  assign update           = decoded && aligned;
  assign small_error      = error_next == 8'sd1 || error_next == -8'sd1;
  assign alpha_shift_sum  = {1'b0, alpha_shift} + (small_error ? {1'b0, sign_shift} : 5'd0);
  assign rho_shift_sum    = {1'b0, rho_shift}   + (small_error ? {1'b0, sign_shift} : 5'd0);
  assign alpha_shift_used = alpha_shift_sum[4] ? 4'd15 : alpha_shift_sum[3:0];
  assign rho_shift_used   = rho_shift_sum[4]   ? 4'd15 : rho_shift_sum[3:0];

  kfc_loop_filter loop_filter (
    .ref_clk     (ref_clk),
    .update      (update),
    .error       (error_next),
    .preset_tune (preset_tune),
    .alpha_mant  (alpha_mant),
    .alpha_shift (alpha_shift_used),
    .rho_mant    (rho_mant),
    .rho_shift   (rho_shift_used),
    .preload     (update ? preload : 19'sd0),
    .tune_next   (tune_next),
    .tune        (tune)
  );

  assign tune_word = rst_ref_n ? tune : preset_tune;

  // ---------------------------------------------------------------------------
  // Crossing to the divided domain
  // ---------------------------------------------------------------------------

  // With the loop open the FIFO is written when the preset changes and on
  // every fourth cycle. A write every cycle fills it while the search visits
  // slow bands, and a dropped write would delay a code change past the
  // count's settling time. The refresh replaces a word that the divided
  // domain ignored while hold was asserted.
  assign write_data = update ? tune_next : preset_tune;
  assign write      = sampled && (update || refresh == 2'd0 || {preset_coarse, preset_tune} != open_word);

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      open_word <= '1;
      refresh   <= '0;
    end else begin
      refresh <= refresh + 2'd1;
      if (write && !write_full)
        open_word <= {preset_coarse, write_data};
    end

  kfc_tune_fifo tune_fifo (
    .write_clk    (ref_clk),
    .write_rst_n  (rst_ref_n),
    .write        (write),
    .write_data   (write_data),
    .write_coarse (preset_coarse),
    .write_full   (write_full),
    .read_clk     (div_clk),
    .read_rst_n   (rst_div_n),
    .read         (word_ready),
    .read_data    (word_data),
    .read_coarse  (word_coarse_data)
  );

  always_ff @(posedge div_clk or negedge rst_div_n)
    if (!rst_div_n) div_running <= 1'b0;
    else            div_running <= 1'b1;

  // The last word is kept while the FIFO is empty, and also while hold is
  // asserted, because a stopped reference leaves nothing valid to read.
  always_ff @(posedge div_clk)
    if (!div_running) begin
      word        <= preset_tune;
      word_coarse <= preset_coarse;
    end else if (word_ready && !hold) begin
      word        <= word_data;
      word_coarse <= word_coarse_data;
    end

  // The coarse code takes one more register so that it reaches the bank on
  // the same div_clk edge as the fine word it was written with, which the
  // fine encoder registers once more after the word.
  always_ff @(posedge div_clk)
    if (!div_running) coarse_reg <= preset_coarse;
    else              coarse_reg <= word_coarse;

  assign coarse = rst_div_n ? coarse_reg : preset_coarse;

  // ---------------------------------------------------------------------------
  // Fine bank
  // ---------------------------------------------------------------------------

  kfc_mash mash (
    .clk      (div_clk),
    .rst_n    (rst_div_n),
    .fraction (word[11:0]),
    .offset   (offset)
  );

  kfc_fine_encoder fine_encoder (
    .clk          (div_clk),
    .rst_n        (rst_div_n),
    .hold         (!div_running),
    .integer_code (word[17:12]),
    .offset       (offset),
    .preset_code  (preset_tune[17:12]),
    .code         (fine_code),
    .fine         (fine)
  );

endmodule
