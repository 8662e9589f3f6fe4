// -----------------------------------------------------------------------------
// kfc_loop_harness.sv   kfc_core around the DCO, divider and TDC models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_loop_harness #(
  parameter string       NAME         = "loop",
  parameter int          CHECK        = 2,
  parameter int          FCW          = 16,
  parameter real         F0           = 4.064e9,
  parameter real         KFINE        = 4.0e6,
  parameter int          START_SLOT   = 20,
  parameter real         REF_STEPS    = 40.75,
  parameter real         RELEASE_PS   = 30300.0,
  parameter int          SEED         = 0,
  parameter int          OPEN_CODE    = -1,
  parameter logic [17:0] PRESET_TUNE  = 18'h10000,
  parameter int          ALPHA_MANT   = 1,
  parameter int          ALPHA_SHIFT  = 2,
  parameter int          RHO_MANT     = 1,
  parameter int          RHO_SHIFT    = 8,
  parameter int          PHASE_OFFSET = 2,
  parameter int          CYCLES       = 150
) (
  output logic done,
  output logic pass
);

  // Checks
  localparam int DECODE  = 1;
  localparam int SETTLE  = 2;
  localparam int FIFO    = 3;
  localparam int NO_LOCK = 4;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real FIFO_LIMIT_PS = 16000.0;
  localparam int  SETTLE_LIMIT  = 40;
  localparam int  START_CODE    = OPEN_CODE >= 0 ? OPEN_CODE : int'(PRESET_TUNE[17:12]);
  localparam real SLOT_PS       = 1.0e12 / (8.0 * (F0 - KFINE * real'(START_CODE)));

  logic        ref_clk;
  logic        rst_n;
  logic [7:0]  ph;
  logic [2:0]  st;
  logic [2:0]  sr;
  logic        div_clk;
  logic [13:0] tdc_q;
  logic [6:0]  coarse;
  logic [31:0] fine;
  logic [31:0] dco_fine;
  logic signed [7:0] phase_error;
  logic [17:0] tune_word;
  logic [15:0] phv;
  logic [15:0] phr;
  logic [15:0] cycle;
  logic [15:0] bubbles;
  logic [5:0]  fine_code;

  real         true_phase [CYCLES + 4];
  logic [15:0] phv_log    [CYCLES + 4];
  int          error_log  [CYCLES + 4];
  int          tune_log   [CYCLES + 4];
  int          samples;

  real         write_time [4];
  logic [17:0] write_word [4];
  real         last_div_rise;
  real         div_period;
  real         age_min;
  real         age_max;
  int          reads;
  int          drops;
  int          late_reads;
  int          early_reads;
  int          torn_reads;
  real         first_edge_time;
  real         first_change_time;

  // ---------------------------------------------------------------------------
  // Models and core
  // ---------------------------------------------------------------------------

  function automatic logic [31:0] thermometer(input int count);
    for (int j = 0; j < 32; j++)
      thermometer[j] = j < count;
  endfunction

  assign dco_fine = OPEN_CODE >= 0 ? thermometer(OPEN_CODE) : fine;

  kfc_dco_model #(.F0(F0), .KFINE(KFINE), .START_SLOT(START_SLOT)) dco (
    .fine (dco_fine),
    .ph   (ph)
  );

  kfc_div8_model #(.START_SLOT(START_SLOT), .SLOT_PS(SLOT_PS)) divider (
    .ph0     (ph[0]),
    .ph4     (ph[4]),
    .st      (st),
    .sr      (sr),
    .div_clk (div_clk)
  );

  kfc_tdc_model tdc (
    .ref_clk (ref_clk),
    .ph      (ph),
    .st      (st),
    .sr      (sr),
    .q       (tdc_q)
  );

  kfc_core dut (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .tdc_q         (tdc_q),
    .fcw           (6'(FCW)),
    .preset_coarse (7'd64),
    .preset_tune   (PRESET_TUNE),
    .alpha_mant    (3'(ALPHA_MANT)),
    .alpha_shift   (4'(ALPHA_SHIFT)),
    .rho_mant      (3'(RHO_MANT)),
    .rho_shift     (4'(RHO_SHIFT)),
    .phase_offset  (4'(PHASE_OFFSET)),
    .coarse        (coarse),
    .fine          (fine),
    .phase_error   (phase_error),
    .tune_word     (tune_word),
    .phv           (phv),
    .phr           (phr),
    .cycle         (cycle),
    .bubbles       (bubbles),
    .fine_code     (fine_code)
  );

  // ---------------------------------------------------------------------------
  // Reference and reset
  // ---------------------------------------------------------------------------

  // xorshift32, so a seed gives the same phase on every simulator
  function automatic real uniform(input int seed);
    logic [31:0] state;
    state = 32'(seed) ^ 32'h9e3779b9;
    for (int i = 0; i < 4; i++) begin
      state = state ^ (state << 13);
      state = state ^ (state >> 17);
      state = state ^ (state << 5);
    end
    return real'(state) / 4294967296.0;
  endfunction

  initial begin
    real first_edge;

    ref_clk    = 1'b0;
    first_edge = REF_STEPS * SLOT_PS;
    if (SEED != 0)
      first_edge = first_edge + 64.0 * SLOT_PS * uniform(SEED);
    #(first_edge);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_PS / 2.0);
    end
  end

  initial begin
    rst_n = 1'b0;
    #(RELEASE_PS);
    rst_n = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Logging
  // ---------------------------------------------------------------------------

  // Edge k after the reference domain leaves reset is logged here. Its
  // decoded values are registered at edge k+1 and read at the next fall.
  always @(posedge ref_clk)
    if (dut.rst_ref_n && int'(cycle) < CYCLES + 4)
      true_phase[int'(cycle)] = dco.phase_at($realtime);

  always @(negedge ref_clk)
    if (cycle >= 16'd2 && samples < CYCLES) begin
      phv_log[int'(cycle) - 2]   = phv;
      error_log[int'(cycle) - 2] = int'(phase_error);
      tune_log[int'(cycle) - 2]  = int'(tune_word);
      samples = int'(cycle) - 1;
    end

  // ---------------------------------------------------------------------------
  // Latency to the fine bank
  // ---------------------------------------------------------------------------

  // Edge 0 is the first one decoded. With an integer preset the fine bank
  // stays still until the tuning word from that edge arrives.
  always @(posedge ref_clk)
    if (dut.rst_ref_n && cycle == 16'd0)
      first_edge_time = $realtime;

  always @(fine)
    if (first_edge_time > 0.0 && first_change_time == 0.0)
      first_change_time = $realtime;

  // ---------------------------------------------------------------------------
  // FIFO read age
  // ---------------------------------------------------------------------------

  always @(posedge ref_clk)
    if (dut.tune_fifo.write) begin
      if (dut.tune_fifo.full)
        drops++;
      else begin
        write_time[dut.tune_fifo.write_binary[1:0]] = $realtime;
        write_word[dut.tune_fifo.write_binary[1:0]] = dut.tune_fifo.write_data;
      end
    end

  always @(posedge div_clk) begin
    real age;

    if (last_div_rise > 0.0)
      div_period = $realtime - last_div_rise;
    last_div_rise = $realtime;
    if (dut.tune_fifo.read) begin
      age = $realtime - write_time[dut.tune_fifo.read_binary[1:0]];
      reads++;
      if (age < div_period - 0.001)
        early_reads++;
      if (age > FIFO_LIMIT_PS)
        late_reads++;
      if (dut.tune_fifo.read_data != write_word[dut.tune_fifo.read_binary[1:0]])
        torn_reads++;
      age_min = age < age_min ? age : age_min;
      age_max = age > age_max ? age : age_max;
    end
  end

  // ---------------------------------------------------------------------------
  // Verdict
  // ---------------------------------------------------------------------------

  // First cycle from which e stays at +1 or -1 and has changed sign, so the
  // phase has crossed the lock point rather than only come within a step.
  function automatic int settle_cycle();
    int held;
    int crossed;

    held    = 0;
    crossed = CYCLES;
    for (int k = CYCLES - 1; k >= 0; k--)
      if (error_log[k] != 1 && error_log[k] != -1) begin
        held = k + 1;
        break;
      end
    for (int k = 1; k < CYCLES; k++)
      if (error_log[k] * error_log[k - 1] < 0) begin
        crossed = k;
        break;
      end
    return held > crossed ? held : crossed;
  endfunction

  function automatic int longest_run(input int from);
    int run;
    int longest;

    run     = 1;
    longest = 1;
    for (int k = from + 1; k < CYCLES; k++) begin
      run     = error_log[k] == error_log[k - 1] ? run + 1 : 1;
      longest = run > longest ? run : longest;
    end
    return longest;
  endfunction

  task automatic judge();
    string reason;
    string start_level;
    string outcome;
    int    mismatches;
    int    first_bad;
    int    settled;
    int    worst;

    pass   = 1'b1;
    reason = "";

    case (CHECK)
      DECODE: begin
        mismatches = 0;
        first_bad  = -1;
        for (int k = 1; k < CYCLES; k++)
          if (16'(phv_log[k] - phv_log[0])
              != 16'(longint'($floor(true_phase[k])) - longint'($floor(true_phase[0])))) begin
            mismatches++;
            if (first_bad < 0) first_bad = k;
          end
        pass        = mismatches == 0 && bubbles == 0;
        start_level = (START_SLOT % 64) >= 36 || (START_SLOT % 64) < 4 ? "high" : "low";
        reason = $sformatf("%0d of %0d samples off (first %0d), %0d bubbles, div_clk started %s",
                           mismatches, CYCLES - 1, first_bad, bubbles, start_level);
      end

      SETTLE: begin
        settled = settle_cycle();
        pass    = settled <= SETTLE_LIMIT;
        reason  = {$sformatf("e first %0d, +1/-1 with sign changes from cycle %0d to %0d (runs up to %0d), ",
                             error_log[0], settled, CYCLES - 1, longest_run(settled)),
                   $sformatf("tw %.4f at the end, fine bank moved %.2f ns (%.2f divided cycles) after edge 0",
                             real'(tune_log[CYCLES - 1]) / 4096.0,
                             (first_change_time - first_edge_time) / 1000.0,
                             (first_change_time - first_edge_time) / div_period)};
      end

      FIFO: begin
        pass   = reads > 0 && early_reads == 0 && late_reads == 0 && torn_reads == 0 && drops == 0;
        reason = $sformatf("%0d reads, age %.0f to %.0f ps, period %.0f ps, %0d early, %0d late, %0d torn, %0d dropped",
                           reads, age_min, age_max, div_period, early_reads, late_reads, torn_reads, drops);
      end

      NO_LOCK: begin
        settled = settle_cycle();
        worst   = 0;
        for (int k = SETTLE_LIMIT; k < CYCLES; k++)
          worst = error_log[k] > worst ? error_log[k] : -error_log[k] > worst ? -error_log[k] : worst;
        pass    = settled > SETTLE_LIMIT;
        outcome = pass ? "failed to lock as expected" : "locked with the sign reversed";
        reason  = $sformatf("loop %s, |e| up to %0d after cycle %0d, tw %.4f at the end", outcome,
                           worst, SETTLE_LIMIT, real'(tune_log[CYCLES - 1]) / 4096.0);
      end

      default: begin
        pass   = 1'b0;
        reason = "unknown check";
      end
    endcase

    // Every loop must keep the FIFO timing, whatever its own check is
    if (CHECK != FIFO && (early_reads != 0 || late_reads != 0 || torn_reads != 0 || drops != 0)) begin
      pass   = 1'b0;
      reason = {reason, $sformatf(", FIFO read age %.0f to %.0f ps", age_min, age_max)};
    end

    $display("%s %s: %s", pass ? "PASS" : "FAIL", NAME, reason);
  endtask

  initial begin
    done          = 1'b0;
    pass          = 1'b0;
    samples       = 0;
    reads         = 0;
    drops         = 0;
    late_reads    = 0;
    early_reads   = 0;
    torn_reads    = 0;
    last_div_rise = 0.0;
    first_edge_time   = 0.0;
    first_change_time = 0.0;
    div_period    = 0.0;
    age_min       = 1.0e9;
    age_max       = 0.0;
    wait (samples >= CYCLES);
    judge();
    done = 1'b1;
  end

endmodule
