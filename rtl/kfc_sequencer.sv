// -----------------------------------------------------------------------------
// kfc_sequencer.sv   start-up, calibration, lock and band hopping
// -----------------------------------------------------------------------------

module kfc_sequencer (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               start,
  input  logic               manual,
  input  logic               hold_gains,
  input  logic               hop_enable,
  input  logic               ref_missing,
  input  logic [5:0]         fcw,
  input  logic [6:0]         manual_coarse,
  input  logic [17:0]        manual_tune,
  input  logic [13:0]        gain,
  input  logic [3:0]         lock_window,
  input  logic [5:0]         lock_count,
  input  logic [3:0]         lock_shift,
  input  logic [15:0]        phv,
  input  logic signed [7:0]  phase_error,
  input  logic [17:0]        tune_word,
  output logic [3:0]         state,
  output logic [6:0]         coarse_code,
  output logic [17:0]        preset_tune,
  output logic               close,
  output logic [3:0]         sign_shift,
  output logic signed [18:0] preload,
  output logic               lock,
  output logic               loss_of_lock,
  output logic               band_above,
  output logic               band_below,
  output logic               calibration_failed,
  output logic               closing,
  output logic [9:0]         kfine,
  output logic               gain_load,
  output logic [13:0]        gain_value
);

  // ---------------------------------------------------------------------------
  // States, as read in STATUS
  // ---------------------------------------------------------------------------

  localparam logic [3:0] OFF      = 4'd0;
  localparam logic [3:0] START    = 4'd1;
  localparam logic [3:0] SEARCH   = 4'd2;
  localparam logic [3:0] NEAREST  = 4'd3;
  localparam logic [3:0] REACH    = 4'd4;
  localparam logic [3:0] KFINE    = 4'd5;
  localparam logic [3:0] CALC     = 4'd6;
  localparam logic [3:0] ACQUIRE  = 4'd7;
  localparam logic [3:0] LOCKED   = 4'd8;
  localparam logic [3:0] HOP      = 4'd9;
  localparam logic [3:0] MANUAL   = 4'd10;
  localparam logic [3:0] FAILED   = 4'd11;
  localparam logic [3:0] REF_LOST = 4'd12;

  // ---------------------------------------------------------------------------
  // Timing and limits
  // ---------------------------------------------------------------------------

  // A code written at edge n reaches the banks within 16 ns through the
  // tuning-word FIFO, and the DCO is within 20 ppm 20 ns later. PHV reaches
  // this block two edges after its TDC sample, so a wait of 10 puts the first
  // counted sample at n+9, 36 ns after the change.
  localparam int          SETTLE_CYCLES  = 10;
  // The open loop holds the preset for 6 cycles before it closes, so the
  // bank runs at the preset (16 ns) and the DCO has settled for 1.5 time
  // constants (8 ns) when the error starts to count.
  localparam int          CLOSE_WAIT     = 6;
  localparam int          START_CYCLES   = 16;
  localparam int          SHORT_COUNT    = 8;
  localparam int          LONG_COUNT     = 32;
  localparam logic [6:0]  MID_CODE       = 7'd64;
  localparam logic [5:0]  SEARCH_FINE    = 6'd16;
  localparam logic [5:0]  FAST_FINE      = 6'd4;
  localparam logic [5:0]  SLOW_FINE      = 6'd28;
  localparam logic [5:0]  FCW_MIN        = 6'd14;
  localparam logic [5:0]  FCW_MAX        = 6'd18;
  localparam int          LOSS_ERROR     = 9;
  localparam int          ACQUIRE_LIMIT  = 255;
  localparam logic [1:0]  ACQUIRE_TRIES  = 2'd3;
  localparam logic [5:0]  HOP_HIGH       = 6'd26;
  localparam logic [5:0]  HOP_LOW        = 6'd6;
  localparam int          HOP_RUN        = 16;
  localparam int          HOP_SETTLE     = 8;
  localparam int          HOP_LIMIT      = 512;

  // Steps are kept for the 24 transitions on either side of the calibrated
  // band. A ramp from -40 to 110 degC crosses at most 21 transitions (fast
  // corner) and may start at either end, so 3 are left for margin.
  localparam int          HOP_REACH      = 24;
  localparam int          HOP_SLOTS      = 2 * HOP_REACH;
  localparam logic [5:0]  END_HIGH       = 6'd28;
  localparam logic [5:0]  END_LOW        = 6'd3;
  localparam int          END_RUN        = 64;
  localparam logic [17:0] TUNE_MIN       = 18'd3  << 12;
  localparam logic [17:0] TUNE_MAX       = 18'd28 << 12;

  // KFINE is counted across 24 fine codes and the tuning word has 12
  // fraction bits, so a count difference times 24 * 4096 / KFINE is a word.
  // Over the 32-cycle target of 256 * FCW, 24 * 4096 / target is 384 / FCW.
  localparam logic [17:0] WORD_PER_SPAN  = 18'd98304;
  localparam logic [9:0]  SPAN_PER_FCW   = 10'd384;

  // The smallest fitted count is 39.6 (fast corner, FCW 14, 1.61 MHz a
  // code), and the gain table starts at 32. A dead bank counts 0 to 2. The
  // minimum of 16 leaves 2.5 times margin under the fast corner's fit and
  // sits 8 times above a dead bank's count.
  localparam logic [9:0]  KFINE_MIN      = 10'd16;

  // ---------------------------------------------------------------------------
  // Declarations
  // ---------------------------------------------------------------------------

  logic        enable_seen;
  logic        warm;

  logic        measuring;
  logic        long_count;
  logic [5:0]  timer;
  logic [15:0] phv_start;
  logic        count_done;
  logic [15:0] count;
  logic [15:0] target;

  logic [2:0]  bit_index;
  logic [6:0]  code;
  logic [6:0]  last_trial;
  logic [15:0] last_count;
  logic        have_code;
  logic [15:0] code_count;
  logic [6:0]  other;
  logic [15:0] other_count;
  logic        pair_done;
  logic [6:0]  pair;
  logic [6:0]  far;
  logic        far_exists;
  logic        far_valid;
  logic [15:0] far_difference;
  logic [6:0]  chosen;
  logic        pick_other;
  logic [6:0]  best;
  logic [15:0] best_count;
  logic [15:0] slow_count;
  logic [15:0] fast_count;
  logic [9:0]  kfine_count;

  logic        divide_start;
  logic        span_start;
  logic        span_busy;
  logic [27:0] span_numerator;
  logic [18:0] span_quotient;
  logic [17:0] span_word;
  logic [27:0] preset_numerator;
  logic [27:0] step_numerator;
  logic [27:0] far_numerator;
  logic [18:0] preset_quotient;
  logic [18:0] step_quotient;
  logic [18:0] far_quotient;
  logic        preset_below;
  logic        preset_busy;
  logic [2:0]  preset_rounds;
  logic [27:0] preset_rest;
  logic [28:0] preset_divisor;
  logic [19:0] preset_bits;
  logic [27:0] rest_next;
  logic [28:0] divisor_next;
  logic [19:0] bits_next;
  logic        step_busy;
  logic        far_busy;
  logic        step_pending;
  logic [17:0] band_step;
  logic [17:0] far_step;

  logic [10:0] run;
  logic [1:0]  timeouts;
  logic [5:0]  lock_run;
  logic [1:0]  closed_cycles;
  logic [9:0]  hop_timer;
  logic [4:0]  high_run;
  logic [4:0]  low_run;
  logic [6:0]  end_run;
  logic [5:0]  hop_slot;
  logic        hop_learn;
  logic [17:0] hop_before;
  logic [11:0] hop_steps [HOP_SLOTS];
  logic [HOP_SLOTS-1:0] hop_known;

  logic [7:0]  error_size;
  logic        small_error;
  logic [5:0]  fine_integer;
  logic [17:0] alpha_unit;
  logic [3:0]  alpha_shift_used;
  logic [17:0] integral_estimate;
  logic [17:0] learned;
  logic [6:0]  up_index;
  logic [6:0]  down_index;
  logic [7:0]  up_slot;
  logic [7:0]  down_slot;
  logic        up_known;
  logic        down_known;
  logic [17:0] up_step;
  logic [17:0] down_step;

  // ---------------------------------------------------------------------------
  // Frequency count
  // ---------------------------------------------------------------------------

  // Counts are PHV differences over 8 or 32 cycles, compared with the
  // reference's 8 * FCW steps a cycle.
  assign count_done = measuring && timer == 6'd0;
  assign count      = phv - phv_start;
  assign target     = long_count ? {5'd0, fcw, 5'd0} << 3 : {7'd0, fcw, 3'd0} << 3;

  function automatic logic [15:0] distance(input logic [15:0] value, input logic [15:0] goal);
    return value > goal ? value - goal : goal - value;
  endfunction

  // ---------------------------------------------------------------------------
  // Preset and band step
  // ---------------------------------------------------------------------------

  // The period, not the frequency, is linear in the fine code, so the preset
  // is interpolated in 1 / count: preset = 4 + (count at fine 4 - target) *
  // 24 / KFINE * (count at fine 28 / target) codes. A straight line through
  // the two counts put the preset 0.2 to 0.4 codes high. The band step scales
  // the 8-cycle difference of the two bands to 32 cycles.
  function automatic logic [15:0] limit(input logic [15:0] value, input logic [15:0] most);
    return value > most ? most : value;
  endfunction

  assign span_numerator   = 28'(slow_count) * 28'(SPAN_PER_FCW);
  assign span_word        = span_quotient[18] ? '1 : span_quotient[17:0];
  assign preset_below     = fast_count < target;
  assign preset_numerator = 28'(limit(distance(fast_count, target), 16'd1023)) * 28'(span_word);
  assign step_numerator   = 28'(limit(distance(code_count, other_count), 16'd511)) * 28'(WORD_PER_SPAN) << 2;
  assign far_numerator    = 28'(limit(far_difference, 16'd511)) * 28'(WORD_PER_SPAN) << 2;

  // The span's word is divided out while the count at fine code 4 runs
  kfc_divider span_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (span_start),
    .numerator   (span_numerator),
    .denominator ({4'd0, fcw}),
    .busy        (span_busy),
    .quotient    (span_quotient)
  );

  kfc_divider step_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (step_numerator),
    .denominator (kfine),
    .busy        (step_busy),
    .quotient    (step_quotient)
  );

  kfc_divider far_divider (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (far_numerator),
    .denominator (kfine),
    .busy        (far_busy),
    .quotient    (far_quotient)
  );

  // Preset division, four quotient bits a cycle over 20 bits. A quotient of
  // 2^19 or more saturates, as in kfc_divider.
  always_comb begin
    rest_next    = preset_rest;
    divisor_next = preset_divisor;
    bits_next    = preset_bits;
    for (int i = 0; i < 4; i++) begin
      bits_next = bits_next << 1;
      if (29'(rest_next) >= divisor_next) begin
        rest_next    = rest_next - 28'(divisor_next);
        bits_next[0] = 1'b1;
      end
      divisor_next = divisor_next >> 1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      preset_rounds  <= '0;
      preset_rest    <= '0;
      preset_divisor <= '0;
      preset_bits    <= '0;
    end else if (divide_start) begin
      preset_rest    <= preset_numerator;
      preset_divisor <= 29'(kfine) << 19;
      preset_bits    <= '0;
      preset_rounds  <= 3'd5;
    end else if (preset_rounds != 3'd0) begin
      preset_rest    <= rest_next;
      preset_divisor <= divisor_next;
      preset_bits    <= bits_next;
      preset_rounds  <= preset_rounds - 3'd1;
    end

  assign preset_busy     = divide_start || preset_rounds != 3'd0;
  assign preset_quotient = preset_bits[19] ? '1 : preset_bits[18:0];

  // The limits are compared signed, so a word under zero clamps low
  function automatic logic [17:0] preset_word(input logic below, input logic [18:0] quotient);
    logic signed [20:0] word;

    word = $signed(21'(FAST_FINE) << 12);
    word = below ? word - $signed(21'(quotient)) : word + $signed(21'(quotient));
    if (word < $signed(21'(TUNE_MIN))) return TUNE_MIN;
    if (word > $signed(21'(TUNE_MAX))) return TUNE_MAX;
    return word[17:0];
  endfunction

  assign kfine_count = count > slow_count ? 10'(limit(count - slow_count, 16'd1023)) : 10'd0;

  kfc_gain_table gain_table (
    .count (kfine),
    .gain  (gain_value)
  );

  // ---------------------------------------------------------------------------
  // Lock and hop terms
  // ---------------------------------------------------------------------------

  assign error_size   = phase_error < 0 ? 8'(-phase_error) : 8'(phase_error);
  assign small_error  = error_size <= 8'd1;
  assign fine_integer = tune_word[17:12];

  // The integrator is recovered from the tuning word as TW + alpha * e, with
  // the filter's rounding for shifts above 12. It is only read while |e| = 1.
  assign alpha_shift_used = 5'(gain[6:3]) + 5'(sign_shift) > 5'd15 ? 4'd15 : gain[6:3] + sign_shift;

  function automatic logic [17:0] unit_term(input logic [2:0] mant, input logic [3:0] shift);
    logic [17:0] rounded;
    int          drop;

    if (shift <= 4'd12)
      return 18'(mant) << (12 - int'(shift));
    drop    = int'(shift) - 12;
    rounded = (18'(mant) + (18'd1 << (drop - 1))) >> drop;
    return rounded == 18'd0 && mant != 3'd0 ? 18'd1 : rounded;
  endfunction

  assign alpha_unit = unit_term(gain[2:0], alpha_shift_used);

  assign integral_estimate = phase_error[7] ? tune_word - alpha_unit : tune_word + alpha_unit;
  assign learned           = integral_estimate > hop_before ? integral_estimate - hop_before
                                                            : hop_before - integral_estimate;

  // A hop up crosses transition n between codes n and n+1
  assign pick_other = distance(other_count, target) < distance(code_count, target);
  assign best       = pick_other ? other : code;
  assign best_count = pick_other ? other_count : code_count;

  // The calibration measures the transition of the counted pair and the
  // one on the other side of the chosen band. Alternate transitions differ
  // by the carries of the binary bank, so an unlearned transition takes the
  // calibrated step of the same parity.
  assign pair       = code == 7'd127 ? 7'd126 : code;
  assign far        = best == pair ? pair - 7'd1 : pair + 7'd2;
  assign far_exists = best == pair ? pair != 7'd0 : pair != 7'd126;

  function automatic logic [17:0] calibrated_step(input logic [6:0] transition);
    return transition[0] == pair[0] ? band_step : far_step;
  endfunction

  // Table slot of a transition, counted from HOP_REACH below the chosen band
  function automatic logic [7:0] slot(input logic [6:0] transition);
    return 8'(transition) - 8'(chosen) + 8'(HOP_REACH);
  endfunction

  function automatic logic in_window(input logic [7:0] index);
    return !index[7] && index < 8'(HOP_SLOTS);
  endfunction

  assign up_index   = coarse_code;
  assign down_index = coarse_code - 7'd1;
  assign up_slot    = slot(up_index);
  assign down_slot  = slot(down_index);
  assign up_known   = in_window(up_slot)   && hop_known[up_slot[5:0]];
  assign down_known = in_window(down_slot) && hop_known[down_slot[5:0]];
  assign up_step    = up_known   ? {hop_steps[up_slot[5:0]],   6'd0} : calibrated_step(up_index);
  assign down_step  = down_known ? {hop_steps[down_slot[5:0]], 6'd0} : calibrated_step(down_index);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  assign sign_shift = state == LOCKED && !hold_gains ? lock_shift :
                      state == MANUAL && lock && !hold_gains ? lock_shift : 4'd0;

  always_ff @(posedge clk)
    if (state == HOP && hop_timer >= 10'(HOP_SETTLE) && small_error && hop_learn)
      hop_steps[hop_slot] <= learned[17:6];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= OFF;
      enable_seen   <= 1'b0;
      coarse_code   <= MID_CODE;
      preset_tune   <= {SEARCH_FINE, 12'd0};
      close         <= 1'b0;
      preload       <= '0;
      lock          <= 1'b0;
      loss_of_lock  <= 1'b0;
      band_above    <= 1'b0;
      band_below    <= 1'b0;
      calibration_failed <= 1'b0;
      closing       <= 1'b0;
      kfine         <= '0;
      gain_load     <= 1'b0;
      measuring     <= 1'b0;
      long_count    <= 1'b0;
      timer         <= '0;
      phv_start     <= '0;
      bit_index     <= '0;
      code          <= '0;
      last_trial    <= '0;
      last_count    <= '0;
      have_code     <= 1'b0;
      code_count    <= '0;
      other         <= '0;
      other_count   <= '0;
      pair_done     <= 1'b0;
      far_valid     <= 1'b0;
      far_difference <= '0;
      chosen        <= '0;
      slow_count    <= '0;
      fast_count    <= '0;
      divide_start  <= 1'b0;
      span_start    <= 1'b0;
      warm          <= 1'b0;
      step_pending  <= 1'b0;
      band_step     <= '0;
      far_step      <= '0;
      run           <= '0;
      timeouts      <= '0;
      lock_run      <= '0;
      closed_cycles <= '0;
      hop_timer     <= '0;
      high_run      <= '0;
      low_run       <= '0;
      end_run       <= '0;
      hop_slot      <= '0;
      hop_learn     <= 1'b0;
      hop_before    <= '0;
      hop_known     <= '0;
    end else begin
      enable_seen  <= enable;
      band_above   <= 1'b0;
      band_below   <= 1'b0;
      calibration_failed <= 1'b0;
      closing      <= 1'b0;
      gain_load    <= 1'b0;
      divide_start <= 1'b0;
      span_start   <= 1'b0;
      warm         <= 1'b0;
      preload      <= '0;
      run          <= run + 11'd1;
      if (state != NEAREST)
        pair_done <= 1'b0;

      // band steps, first needed by a hop after lock
      if (step_pending && !divide_start && !step_busy && !far_busy) begin
        band_step    <= step_quotient[18] ? '1 : step_quotient[17:0];
        far_step     <= !far_valid ? (step_quotient[18] ? '1 : step_quotient[17:0])
                                   : far_quotient[18] ? '1 : far_quotient[17:0];
        step_pending <= 1'b0;
      end

      // count window
      if (measuring) begin
        if (timer == (long_count ? 6'(LONG_COUNT) : 6'(SHORT_COUNT)))
          phv_start <= phv;
        timer <= timer - 6'd1;
        if (timer == 6'd0)
          measuring <= 1'b0;
      end

      // lock counter
      closed_cycles <= close ? (closed_cycles == 2'd3 ? 2'd3 : closed_cycles + 2'd1) : 2'd0;
      if (closed_cycles != 2'd3 || error_size > 8'(lock_window))
        lock_run <= '0;
      else if (lock_run != lock_count)
        lock_run <= lock_run + 6'd1;

      // -----------------------------------------------------------------------
      // Restarts
      // -----------------------------------------------------------------------

      if (!enable) begin
        state        <= OFF;
        coarse_code  <= MID_CODE;
        preset_tune  <= {SEARCH_FINE, 12'd0};
        close        <= 1'b0;
        lock         <= 1'b0;
        loss_of_lock <= 1'b0;
        measuring    <= 1'b0;
        timeouts     <= '0;
      end else if (start || !enable_seen) begin
        state        <= manual ? MANUAL : START;
        coarse_code  <= manual ? manual_coarse : MID_CODE;
        preset_tune  <= manual ? manual_tune : {SEARCH_FINE, 12'd0};
        close        <= 1'b0;
        lock         <= 1'b0;
        loss_of_lock <= 1'b0;
        measuring    <= 1'b0;
        hop_known    <= '0;
        run          <= '0;
        timeouts     <= '0;
      end else if (ref_missing) begin
        state        <= REF_LOST;
        close        <= 1'b0;
        lock         <= 1'b0;
        loss_of_lock <= 1'b1;
        measuring    <= 1'b0;
      end else begin

        case (state)

          OFF: ;

          // -------------------------------------------------------------------
          // Step 1, mid-scale start
          // -------------------------------------------------------------------

          // The first trial is the start code, so its count needs no wait
          START:
            if (run == 11'(START_CYCLES - 1)) begin
              warm  <= 1'b1;
              state <= SEARCH;
            end

          // -------------------------------------------------------------------
          // Step 2, range check and binary search
          // -------------------------------------------------------------------

          SEARCH:
            if (!measuring) begin
              if (fcw > FCW_MAX) begin
                band_above <= 1'b1;
                state      <= FAILED;
              end else if (fcw < FCW_MIN) begin
                band_below <= 1'b1;
                state      <= FAILED;
              end else begin
                bit_index   <= 3'd6;
                code        <= '0;
                have_code   <= 1'b0;
                last_trial  <= MID_CODE;
                coarse_code <= MID_CODE;
                preset_tune <= {SEARCH_FINE, 12'd0};
                long_count  <= 1'b0;
                measuring   <= 1'b1;
                timer       <= warm ? 6'(SHORT_COUNT) : 6'(SETTLE_CYCLES + SHORT_COUNT);
              end
            end else if (count_done) begin
              // A DCO still faster than the target keeps the bit
              last_count <= count;
              if (count > target) begin
                code       <= last_trial;
                have_code  <= 1'b1;
                code_count <= count;
              end
              if (bit_index == 3'd0)
                state <= NEAREST;
              else begin
                bit_index   <= bit_index - 3'd1;
                last_trial  <= (count > target ? last_trial : code) | (7'd1 << (bit_index - 3'd1));
                coarse_code <= (count > target ? last_trial : code) | (7'd1 << (bit_index - 3'd1));
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
              end
            end

          // -------------------------------------------------------------------
          // Nearer of the found band and its neighbour
          // -------------------------------------------------------------------

          // The last trial was either the found code or the code above it, so
          // at most one of the pair still needs a count. Code 127 is paired
          // with 126.
          NEAREST:
            if (!measuring && !pair_done) begin
              other <= code == 7'd127 ? 7'd126 : code + 7'd1;
              if (code != 7'd127 && last_trial == code + 7'd1) begin
                other_count <= last_count;
                if (have_code) begin
                  pair_done <= 1'b1;
                end else begin
                  coarse_code <= code;
                  measuring   <= 1'b1;
                  timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
                end
              end else begin
                coarse_code <= code == 7'd127 ? 7'd126 : code + 7'd1;
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
              end
            end else if (!measuring) begin
              // band on the far side of the nearer one, for its step
              far_valid <= far_exists;
              if (far_exists) begin
                coarse_code <= far;
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
              end else
                state <= REACH;
            end else if (count_done) begin
              // The difference is taken now, because best follows the
              // target and changes once KFINE counts 32 cycles.
              if (pair_done) begin
                far_difference <= distance(count, best_count);
                state          <= REACH;
              end else begin
                if (coarse_code == code)
                  code_count <= count;
                else
                  other_count <= count;
                pair_done <= 1'b1;
              end
            end

          // -------------------------------------------------------------------
          // Reach at the ends of the coarse range
          // -------------------------------------------------------------------

          REACH:
            if (!measuring) begin
              chosen      <= best;
              coarse_code <= best;
              if (best == 7'd0 && best_count < target) begin
                preset_tune <= {FAST_FINE, 12'd0};
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
              end else if (best == 7'd127 && best_count > target) begin
                preset_tune <= {SLOW_FINE, 12'd0};
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + SHORT_COUNT);
              end else
                state <= KFINE;
            end else if (count_done) begin
              if (chosen == 7'd0 && count < target) begin
                band_above <= 1'b1;
                state      <= FAILED;
              end else if (chosen == 7'd127 && count > target) begin
                band_below <= 1'b1;
                state      <= FAILED;
              end else
                state <= KFINE;
            end

          // -------------------------------------------------------------------
          // Step 3, KFINE at fine codes 28 and 4
          // -------------------------------------------------------------------

          KFINE:
            if (!measuring) begin
              coarse_code <= chosen;
              preset_tune <= {SLOW_FINE, 12'd0};
              long_count  <= 1'b1;
              measuring   <= 1'b1;
              timer       <= 6'(SETTLE_CYCLES + LONG_COUNT);
            end else if (count_done) begin
              if (preset_tune[17:12] == SLOW_FINE) begin
                slow_count  <= count;
                span_start  <= 1'b1;
                preset_tune <= {FAST_FINE, 12'd0};
                measuring   <= 1'b1;
                timer       <= 6'(SETTLE_CYCLES + LONG_COUNT);
              end else begin
                fast_count <= count;
                kfine      <= kfine_count;
                if (kfine_count < KFINE_MIN) begin
                  calibration_failed <= 1'b1;
                  state              <= FAILED;
                end else begin
                  divide_start <= 1'b1;
                  step_pending <= 1'b1;
                  state        <= CALC;
                end
              end
            end

          // -------------------------------------------------------------------
          // Preset, band step and gains
          // -------------------------------------------------------------------

          // The dividers start on the edge that leaves KFINE
          CALC:
            if (!preset_busy && !span_busy) begin
              hop_known   <= '0;
              preset_tune <= preset_word(preset_below, preset_quotient);
              gain_load   <= 1'b1;
              run         <= '0;
              state       <= ACQUIRE;
            end

          // -------------------------------------------------------------------
          // Step 4 and 5, closed loop until lock
          // -------------------------------------------------------------------

          // The loop closes once the preset has reached the bank
          ACQUIRE: begin
            if (!close && run == 11'(CLOSE_WAIT - 1)) begin
              close   <= 1'b1;
              closing <= 1'b1;
              run     <= '0;
            end
            if (lock_run == lock_count && lock_count != 6'd0) begin
              lock         <= 1'b1;
              loss_of_lock <= 1'b0;
              high_run     <= '0;
              low_run      <= '0;
              end_run      <= '0;
              timeouts     <= '0;
              state        <= LOCKED;
            end else if (close && run == 11'(ACQUIRE_LIMIT)) begin
              loss_of_lock <= 1'b1;
              close        <= 1'b0;
              timeouts     <= timeouts + 2'd1;
              if (timeouts == ACQUIRE_TRIES - 2'd1) begin
                calibration_failed <= 1'b1;
                state              <= FAILED;
              end else
                state <= SEARCH;
            end
          end

          // -------------------------------------------------------------------
          // Step 6 and 7, tracking and band hopping
          // -------------------------------------------------------------------

          LOCKED: begin
            high_run <= fine_integer > HOP_HIGH ? (high_run == 5'(HOP_RUN) ? high_run : high_run + 5'd1) : '0;
            low_run  <= fine_integer < HOP_LOW  ? (low_run  == 5'(HOP_RUN) ? low_run  : low_run  + 5'd1) : '0;
            end_run  <= (coarse_code == 7'd127 && fine_integer >= END_HIGH)
                     || (coarse_code == 7'd0   && fine_integer <= END_LOW) ? end_run + 7'd1 : '0;

            if (error_size > 8'(LOSS_ERROR) || end_run == 7'(END_RUN - 1)) begin
              lock         <= 1'b0;
              loss_of_lock <= 1'b1;
              close        <= 1'b0;
              state        <= SEARCH;
            end else if (hop_enable && small_error && high_run == 5'(HOP_RUN) && coarse_code != 7'd127) begin
              coarse_code <= coarse_code + 7'd1;
              preload     <= -19'(up_step);
              hop_slot    <= up_slot[5:0];
              hop_learn   <= in_window(up_slot);
              hop_before  <= integral_estimate;
              hop_timer   <= '0;
              state       <= HOP;
            end else if (hop_enable && small_error && low_run == 5'(HOP_RUN) && coarse_code != 7'd0) begin
              coarse_code <= coarse_code - 7'd1;
              preload     <= 19'(down_step);
              hop_slot    <= down_slot[5:0];
              hop_learn   <= in_window(down_slot);
              hop_before  <= integral_estimate;
              hop_timer   <= '0;
              state       <= HOP;
            end
          end

          // The |e| > 9 rule waits until |e| <= 1 returns, for at most 512
          // cycles, and the step of this transition is learned at that point.
          HOP: begin
            hop_timer <= hop_timer + 10'd1;
            high_run  <= '0;
            low_run   <= '0;
            end_run   <= '0;
            if (hop_timer >= 10'(HOP_SETTLE) && small_error) begin
              if (hop_learn)
                hop_known[hop_slot] <= 1'b1;
              state <= LOCKED;
            end else if (hop_timer == 10'(HOP_LIMIT - 1))
              state <= LOCKED;
          end

          // -------------------------------------------------------------------
          // Manual codes
          // -------------------------------------------------------------------

          MANUAL: begin
            coarse_code <= manual_coarse;
            if (fcw > FCW_MAX || fcw < FCW_MIN) begin
              band_above <= fcw > FCW_MAX;
              band_below <= fcw < FCW_MIN;
              close      <= 1'b0;
              lock       <= 1'b0;
              state      <= FAILED;
            end else if (!close) begin
              // The loop closes after the same start-up wait as step 1, so
              // that the ring and div_clk run before the first word.
              if (run >= 11'(START_CYCLES - 1)) begin
                close   <= 1'b1;
                closing <= 1'b1;
              end
            end else if (lock && error_size > 8'(LOSS_ERROR)) begin
              lock         <= 1'b0;
              loss_of_lock <= 1'b1;
            end else if (!lock && lock_run == lock_count && lock_count != 6'd0) begin
              lock         <= 1'b1;
              loss_of_lock <= 1'b0;
            end
          end

          // -------------------------------------------------------------------
          // Errors and a returning reference
          // -------------------------------------------------------------------

          FAILED: begin
            coarse_code <= MID_CODE;
            preset_tune <= {SEARCH_FINE, 12'd0};
            close       <= 1'b0;
          end

          REF_LOST:
            if (manual) begin
              coarse_code <= manual_coarse;
              preset_tune <= manual_tune;
              state       <= MANUAL;
            end else
              state <= SEARCH;

          default: state <= OFF;

        endcase
      end
    end

endmodule
