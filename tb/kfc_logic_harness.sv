// -----------------------------------------------------------------------------
// kfc_logic_harness.sv   kfc_top closed around the fitted block models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_logic_harness #(
  parameter string NAME          = "case",
  parameter int    CHECK         = 1,
  parameter int    FCW           = 16,
  parameter int    START_SLOT    = 20,
  parameter int    SEED          = 1,
  parameter bit    BAND_DCO      = 1'b0,
  parameter real   F_TOP         = 5.0e9,
  parameter real   KFINE         = 6.98e6,
  parameter int    STEP_EVEN     = 10,
  parameter int    STEP_ODD      = 13,
  parameter real   TEMP_START    = 25.0,
  parameter real   TEMP_STOP     = 25.0,
  parameter real   RAMP_NS       = 1.0,
  parameter bit    RETURN        = 1'b0,
  parameter real   DUTY_I        = 0.0,
  parameter real   DUTY_Q        = 0.0,
  parameter real   OFFSET_I_MV   = 0.0,
  parameter real   OFFSET_Q_MV   = 0.0,
  parameter int    PRESET_COARSE = -1,
  parameter int    PRESET_TUNE   = 16 << 10,
  parameter int    PRESET_GAIN   = 0,
  parameter int    EXPECT_ERROR  = 0,
  parameter int    WAIT_CYCLES   = 40,
  parameter bit    DEAD_FINE     = 1'b0,
  parameter real   REF_WOBBLE_PS = 0.0,
  parameter int    EXPECT_TRIES  = 0,
  parameter int    EXPECT_PRESET = 0,
  parameter real   SKEW_PS       = 0.0
) (
  output logic done,
  output int   cases,
  output int   failures,
  output real  excursion
);

  // Checks
  localparam int LOCK      = 1;
  localparam int REJECT    = 2;
  localparam int RANGE_END = 3;
  localparam int STEP      = 4;
  localparam int DUTY      = 5;
  localparam int TRIM_END  = 6;
  localparam int REF_STOP  = 7;
  localparam int PRESET    = 8;
  localparam int RAMP_HOLD = 9;
  localparam int CAL_FAIL  = 10;
  localparam int CLAMP     = 11;
  localparam int DECODE    = 12;

  // Sequencer states
  localparam logic [3:0] SEARCH_STATE  = 4'd2;
  localparam logic [3:0] ACQUIRE_STATE = 4'd7;
  localparam logic [3:0] FAILED_STATE  = 4'd11;

  // Registers
  localparam logic [3:0] CTRL    = 4'd0;
  localparam logic [3:0] FCW_REG = 4'd1;
  localparam logic [3:0] STATUS  = 4'd2;
  localparam logic [3:0] ERROR   = 4'd3;
  localparam logic [3:0] COARSE  = 4'd4;
  localparam logic [3:0] TUNE    = 4'd5;
  localparam logic [3:0] GAIN    = 4'd6;
  localparam logic [3:0] KFINE_REG = 4'd7;
  localparam logic [3:0] PHSTEP    = 4'd10;

  localparam logic [15:0] CTRL_RESET  = 16'h0029;
  localparam logic [15:0] CTRL_START  = 16'h0002;
  localparam logic [15:0] CTRL_MANUAL = 16'h0004;

  // Limits
  localparam real REF_PERIOD_PS  = 4000.0;
  localparam real RELEASE_PS     = 20000.0;
  localparam real LOCK_LIMIT_PS  = 2.0e6;
  localparam real DROP_LIMIT_PS  = 200000.0;
  localparam real FIFO_LIMIT_PS  = 16000.0;
  localparam real DUTY_LIMIT     = 0.01;
  localparam real HOLD_SPREAD    = 3.0;
  localparam int  HOLD_CYCLES    = 256;
  localparam int  HOPS_MIN       = 5;
  localparam int  HOP_WINDOW     = 64;
  localparam int  WALK_CYCLES    = 16;
  localparam real STOP_PS        = 1.0e6;
  localparam real RAMP_FROM_PS   = RELEASE_PS + 5.0e6;

  logic        ref_clk;
  logic        ref_run;
  logic        rst_n;
  logic        bus_write;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;
  logic        lock;
  logic        loss_of_lock;
  logic        ref_lost;
  logic [6:0]  coarse;
  logic [31:0] fine;
  logic [5:0]  trim_i;
  logic [5:0]  trim_q;

  // ---------------------------------------------------------------------------
  // Models and logic
  // ---------------------------------------------------------------------------

  kfc_fitted_harness #(
    .START_SLOT   (START_SLOT),
    .BAND_DCO     (BAND_DCO),
    .F_TOP        (F_TOP),
    .KFINE        (KFINE),
    .STEP_EVEN    (STEP_EVEN),
    .STEP_ODD     (STEP_ODD),
    .TEMP_START   (TEMP_START),
    .TEMP_STOP    (TEMP_STOP),
    .RAMP_FROM_PS (RAMP_FROM_PS),
    .RAMP_PS      (RAMP_NS * 1000.0),
    .RETURN       (RETURN),
    .DUTY_I       (DUTY_I),
    .DUTY_Q       (DUTY_Q),
    .OFFSET_I_MV  (OFFSET_I_MV),
    .OFFSET_Q_MV  (OFFSET_Q_MV),
    .SKEW_PS      (SKEW_PS)
  ) harness (.*);

  assign coarse = harness.coarse;
  assign fine   = harness.fine;
  assign trim_i = harness.trim_i;
  assign trim_q = harness.trim_q;

  // The other cases of a build run on after this one, so a finished case
  // stops its reference and its ring.
  always @(posedge done)
    harness.blocks.parked = 1'b1;

  // A dead fine bank: the fit is read at time zero and its fine steps are
  // cleared before the ring takes its first slot at 1 ps.
  if (DEAD_FINE) begin : dead_bank
    initial begin
      #0.5;
      harness.blocks.fine_dead = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Reference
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

  // REF_WOBBLE_PS delays every second rising edge. The counts span an even
  // number of cycles, so they do not see it.
  initial begin
    bit late;

    ref_clk = 1'b0;
    late    = 1'b0;
    #(1000.0 + REF_PERIOD_PS * uniform(SEED));
    forever begin
      if (!ref_run)
        wait (ref_run);
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_PS / 2.0 + (late ? -REF_WOBBLE_PS : REF_WOBBLE_PS));
      late = !late;
    end
  end

  // ---------------------------------------------------------------------------
  // Bus
  // ---------------------------------------------------------------------------

  initial begin
    bus_write = 1'b0;
    bus_addr  = STATUS;
    bus_wdata = '0;
  end

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    bus_write = 1'b1;
    bus_addr  = address;
    bus_wdata = data;
    @(negedge ref_clk);
    bus_write = 1'b0;
    bus_addr  = STATUS;
  endtask

  // Reads are combinational, so they also work with the reference stopped.
  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    bus_addr = address;
    #1;
    data     = bus_rdata;
    bus_addr = STATUS;
  endtask

  // ---------------------------------------------------------------------------
  // DCO phase against the reference
  // ---------------------------------------------------------------------------

  // Counted from ph0 edges only, so the same measure serves every DCO model.
  longint dco_cycles;
  real    dco_last;
  real    dco_period;
  longint ref_edges;
  real    phase_error;
  real    phase_log [$];
  int     coarse_log [$];

  initial begin
    dco_cycles = 0;
    dco_last   = 0.0;
    dco_period = 250.0;
    ref_edges  = 0;
  end

  always @(posedge harness.ph[0]) begin
    if (dco_last > 0.0)
      dco_period = $realtime - dco_last;
    dco_last   = $realtime;
    dco_cycles = dco_cycles + 1;
  end

  always @(posedge ref_clk) begin
    real phase;

    phase       = 8.0 * (real'(dco_cycles) + ($realtime - dco_last) / dco_period);
    phase_error = phase - 8.0 * real'(FCW) * real'(ref_edges);
    ref_edges   = ref_edges + 1;
    phase_log.push_back(phase_error);
    coarse_log.push_back(int'(coarse));
  end

  // ---------------------------------------------------------------------------
  // Flags
  // ---------------------------------------------------------------------------

  real lock_time;
  real unlock_time;
  int  lock_drops;
  int  loss_events;
  bit  watch_flags;

  initial begin
    lock_time   = 0.0;
    unlock_time = 0.0;
    lock_drops  = 0;
    loss_events = 0;
    watch_flags = 1'b0;
  end

  always @(posedge lock)
    if (lock_time == 0.0)
      lock_time = $realtime;

  always @(negedge lock)
    if (watch_flags) begin
      lock_drops++;
      if (unlock_time == 0.0)
        unlock_time = $realtime;
    end

  always @(posedge loss_of_lock)
    if (watch_flags)
      loss_events++;

  // ---------------------------------------------------------------------------
  // Calibration attempts and preset
  // ---------------------------------------------------------------------------

  int          attempts;
  logic [17:0] first_preset;
  bit          preset_seen;
  bit          searched;
  real         failed_time;

  initial begin
    attempts    = 0;
    preset_seen = 1'b0;
    failed_time = 0.0;
    searched    = 1'b0;
  end

  always @(posedge ref_clk) begin
    if (harness.dut.closing)
      attempts++;
    if (!preset_seen && harness.dut.state == ACQUIRE_STATE) begin
      first_preset = harness.dut.preset_tune;
      preset_seen  = 1'b1;
    end
    if (failed_time == 0.0 && harness.dut.state == FAILED_STATE)
      failed_time = $realtime;
    if (harness.dut.state == SEARCH_STATE)
      searched = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // FIFO read age
  // ---------------------------------------------------------------------------

  real         write_time [4];
  logic [17:0] write_word [4];
  real         div_last;
  real         div_period;
  real         age_min;
  real         age_max;
  int          reads;
  int          drops;
  int          late_reads;
  int          early_reads;
  int          torn_reads;

  initial begin
    div_last    = 0.0;
    div_period  = 0.0;
    age_min     = 1.0e9;
    age_max     = 0.0;
    reads       = 0;
    drops       = 0;
    late_reads  = 0;
    early_reads = 0;
    torn_reads  = 0;
  end

  // Age and order are judged once the divided clock has run at 400 MHz or
  // more (3.2 GHz) for 16 cycles, because the band search visits slow bands
  // where a word can wait longer. Torn and dropped words count always.
  localparam real IN_RANGE_PS  = 2500.0;
  localparam int  RANGE_CYCLES = 16;

  int fast_cycles;

  initial fast_cycles = 0;

  function automatic bit in_range();
    return fast_cycles >= RANGE_CYCLES;
  endfunction

  // Both ends are timed on the clocks as the logic receives them, so a
  // skewed case keeps the same limits.
  always @(posedge harness.ref_logic)
    if (harness.dut.core.tune_fifo.write) begin
      if (harness.dut.core.tune_fifo.full)
        drops++;
      else begin
        write_time[harness.dut.core.tune_fifo.write_binary[1:0]] = $realtime;
        write_word[harness.dut.core.tune_fifo.write_binary[1:0]] = harness.dut.core.tune_fifo.write_data;
      end
    end

  // Reads are judged only while the reference runs, because a stopped
  // reference leaves the divided domain on its last word.
  always @(posedge harness.div_logic) begin
    real age;

    if (div_last > 0.0)
      div_period = $realtime - div_last;
    div_last    = $realtime;
    fast_cycles = div_period > 0.0 && div_period <= IN_RANGE_PS ? fast_cycles + 1 : 0;
    if (harness.dut.core.tune_fifo.read && ref_run) begin
      age = $realtime - write_time[harness.dut.core.tune_fifo.read_binary[1:0]];
      if (harness.dut.core.tune_fifo.read_data != write_word[harness.dut.core.tune_fifo.read_binary[1:0]])
        torn_reads++;
      if (in_range()) begin
        reads++;
        if (age < div_period - 0.001)
          early_reads++;
        if (age > FIFO_LIMIT_PS)
          late_reads++;
        age_min = age < age_min ? age : age_min;
        age_max = age > age_max ? age : age_max;
      end
    end
  end

  function automatic bit fifo_clean();
    return reads > 0 && early_reads == 0 && late_reads == 0 && torn_reads == 0 && drops == 0;
  endfunction

  function automatic string fifo_summary();
    return $sformatf("%0d reads, age %.0f to %.0f ps, divided period %.0f ps, %0d early, %0d late, %0d torn, %0d dropped",
                     reads, age_min, age_max, div_period, early_reads, late_reads, torn_reads, drops);
  endfunction

  // ---------------------------------------------------------------------------
  // Decoded cycle counts
  // ---------------------------------------------------------------------------

  // The ring's phase is taken where the samplers look after each REF edge,
  // and the decoded phase is read 1 ps after the logic has taken that edge's
  // TDC word. The first decoded edge after the reference domain's release
  // sets the origin. A later offset of half a divided cycle or more is a
  // misread cycle count (64 steps each), a smaller one a misread slot. The
  // places of REF in the divided period are noted while PHSTEP walks it.
  real         ring_phase;
  bit          walking;
  logic [63:0] places;
  bit          origin_set;
  longint      origin;
  int          decoded_edges;
  int          count_misreads;
  int          slot_misreads;
  int          worst_offset;

  initial begin
    walking        = 1'b0;
    places         = '0;
    origin_set     = 1'b0;
    decoded_edges  = 0;
    count_misreads = 0;
    slot_misreads  = 0;
    worst_offset   = 0;
  end

  if (CHECK == DECODE) begin : decode_watch
    always @(posedge ref_clk)
      ring_phase = harness.blocks.phase_at($realtime + harness.blocks.sampler_offset());

    always @(negedge harness.ref_logic) begin
      logic signed [15:0] offset;

      #1;
      if (!harness.dut.core.rst_ref_n || !harness.dut.core.sampled || !ref_run || done)
        origin_set = 1'b0;
      else if (!origin_set) begin
        origin     = longint'(harness.dut.core.phase) - longint'($floor(ring_phase));
        origin_set = 1'b1;
      end else begin
        offset = 16'(longint'(harness.dut.core.phase) - longint'($floor(ring_phase)) - origin);
        decoded_edges++;
        if (walking)
          places[harness.dut.core.phase[5:0]] = 1'b1;
        if (offset >= 16'sd32 || offset <= -16'sd32)
          count_misreads++;
        else if (offset != 16'sd0)
          slot_misreads++;
        if (int'(offset) > worst_offset || -int'(offset) > worst_offset)
          worst_offset = offset < 0 ? -int'(offset) : int'(offset);
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Band hops
  // ---------------------------------------------------------------------------

  int    hops;
  real   worst_hop;
  string hop_list;

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  task automatic start_loop();
    if (PRESET_COARSE >= 0) begin
      write_register(COARSE, 16'(PRESET_COARSE));
      write_register(TUNE, 16'(PRESET_TUNE));
      write_register(GAIN, 16'(PRESET_GAIN));
      write_register(FCW_REG, 16'(FCW));
      write_register(CTRL, CTRL_RESET | CTRL_MANUAL | CTRL_START);
    end else if (FCW != 16) begin
      write_register(FCW_REG, 16'(FCW));
      write_register(CTRL, CTRL_RESET | CTRL_START);
    end
  endtask

  task automatic wait_lock(input real limit_ps);
    real deadline;

    deadline = $realtime + limit_ps;
    while (!lock && $realtime < deadline)
      #(1000.0);
  endtask

  task automatic wait_trim(input real limit_ps);
    logic [15:0] value;
    real         deadline;

    deadline = $realtime + limit_ps;
    forever begin
      read_register(STATUS, value);
      if (value[3] || $realtime >= deadline)
        break;
      #(10000.0);
    end
  endtask

  task automatic judge();
    string       reason;
    logic [15:0] status;
    logic [15:0] error;
    logic [15:0] tune;
    logic [15:0] kfine;
    real         deadline;
    string       side;
    bit          pass;
    real         start;
    real         took;
    real         held;
    real         restarted;
    real         duty_error_i;
    real         duty_error_q;
    int          first;
    bit          seen;
    logic [2:0]  flags;
    bit          locked_once;
    string       skew_text;

    reason = "";

    rst_n   = 1'b0;
    ref_run = 1'b1;
    #(RELEASE_PS);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    start_loop();
    start = $realtime;

    case (CHECK)
      LOCK, RANGE_END, STEP, PRESET: begin
        wait_lock(LOCK_LIMIT_PS);
        took        = lock_time > 0.0 ? (lock_time - start) / 1000.0 : -1.0;
        watch_flags = lock;
        repeat (HOLD_CYCLES) @(posedge ref_clk);
        held = kfc_logic_measure::spread(phase_log, HOLD_CYCLES);
        read_register(ERROR, error);
        read_register(KFINE_REG, kfine);
        pass = lock && took >= 0.0 && lock_drops == 0 && loss_events == 0 && held <= HOLD_SPREAD && error == 0;
        reason = $sformatf("lock after %.0f ns, phase spread %.2f steps over %0d cycles, %0d drops, coarse %0d, fine %0d, KFINE %0d, ERROR %h",
                           took, held, HOLD_CYCLES, lock_drops, coarse, $countones(fine), kfine, error);
        if (CHECK == RANGE_END) begin
          pass   = pass && coarse == 7'd0;
          reason = {reason, ", must hold coarse 0"};
        end
        if (CHECK == PRESET) begin
          pass   = pass && !searched;
          reason = {reason, searched ? ", ran the band search" : ", no band search"};
        end
        if (CHECK == STEP) begin
          read_register(TUNE, tune);
          pass   = pass && tune >= 16'(7 << 10) && tune <= 16'(25 << 10);
          reason = {reason, $sformatf(", tuning word %.2f must lie within 9 codes of 16", real'(tune) / 1024.0)};
        end
      end

      REJECT: begin
        repeat (WAIT_CYCLES) @(posedge ref_clk);
        read_register(ERROR, error);
        read_register(STATUS, status);
        pass   = error == 16'(EXPECT_ERROR) && !lock && lock_time == 0.0;
        reason = $sformatf("ERROR %h after %0d cycles (expected %h), STATUS %h, lock %b", error,
                           WAIT_CYCLES, 16'(EXPECT_ERROR), status, lock);
      end

      CAL_FAIL: begin
        deadline = $realtime + real'(WAIT_CYCLES) * REF_PERIOD_PS;
        while (failed_time == 0.0 && $realtime < deadline)
          @(posedge ref_clk);
        repeat (4) @(posedge ref_clk);
        read_register(ERROR, error);
        read_register(STATUS, status);
        read_register(KFINE_REG, kfine);
        took = failed_time > 0.0 ? (failed_time - start) / 1000.0 : -1.0;
        pass = took >= 0.0 && status[7:4] == FAILED_STATE && error == 16'(EXPECT_ERROR)
            && attempts == EXPECT_TRIES && lock_time == 0.0;
        reason = $sformatf("failed state after %.0f ns (limit %0d cycles), %0d acquisitions (expected %0d), KFINE %0d, ERROR %h (expected %h), STATUS %h",
                           took, WAIT_CYCLES, attempts, EXPECT_TRIES, kfine, error, 16'(EXPECT_ERROR), status);
      end

      DECODE: begin
        wait_lock(LOCK_LIMIT_PS);
        took = lock_time > 0.0 ? (lock_time - start) / 1000.0 : -1.0;

        // walk REF through all 64 places of the divided period
        walking = 1'b1;
        repeat (64) begin
          write_register(PHSTEP, 16'd1);
          repeat (WALK_CYCLES) @(posedge ref_clk);
        end
        walking = 1'b0;

        repeat (HOLD_CYCLES) @(posedge ref_clk);
        read_register(ERROR, error);
        skew_text = $sformatf("%0d", int'(SKEW_PS));
        if (SKEW_PS > 0.0)
          skew_text = {"+", skew_text};
        pass = lock && took >= 0.0 && error == 0 && $countones(places) == 64
            && count_misreads == 0 && slot_misreads == 0 && harness.dut.core.bubbles == 0;
        reason = $sformatf("div_clk %s ps against REF at the logic, lock after %.0f ns, %0d decoded edges with REF at %0d of 64 places after lock, %0d counts and %0d slots misread (largest offset %0d steps), %0d bubbles, ERROR %h",
                           skew_text, took, decoded_edges, $countones(places), count_misreads, slot_misreads,
                           worst_offset, harness.dut.core.bubbles, error);
      end

      CLAMP: begin
        deadline = $realtime + real'(WAIT_CYCLES) * REF_PERIOD_PS;
        while (!preset_seen && $realtime < deadline)
          @(posedge ref_clk);
        side = harness.dut.sequencer.preset_below ? "under" : "over";
        pass = preset_seen && first_preset == 18'(EXPECT_PRESET);
        reason = $sformatf("preset %.3f codes from the count at fine code 4, %s the span, expected %.3f (band %0d)",
                           preset_seen ? real'(first_preset) / 4096.0 : -1.0,
                           side, real'(EXPECT_PRESET) / 4096.0, coarse);
      end

      DUTY, TRIM_END: begin
        wait_lock(LOCK_LIMIT_PS);
        wait_trim(4.0e6);
        read_register(ERROR, error);
        read_register(STATUS, status);
        duty_error_i = harness.duty_i.duty() - 0.5;
        duty_error_q = harness.duty_q.duty() - 0.5;
        if (CHECK == DUTY)
          pass = status[3] && error == 0 && lock &&
                 duty_error_i <= DUTY_LIMIT && -duty_error_i <= DUTY_LIMIT &&
                 duty_error_q <= DUTY_LIMIT && -duty_error_q <= DUTY_LIMIT;
        else
          pass = error[2] == 1'b1 && error[1:0] == 2'b00;
        reason = $sformatf("trim codes %0d and %0d, duty %.2f%% and %.2f%%, STATUS %h, ERROR %h",
                           trim_i, trim_q, 100.0 * (0.5 + duty_error_i), 100.0 * (0.5 + duty_error_q),
                           status, error);
      end

      REF_STOP: begin
        wait_lock(LOCK_LIMIT_PS);
        locked_once = lock;
        repeat (64) @(posedge ref_clk);
        @(negedge ref_clk);
        ref_run     = 1'b0;
        watch_flags = 1'b1;
        start       = $realtime;
        #(DROP_LIMIT_PS);
        flags = {lock, loss_of_lock, ref_lost};
        read_register(STATUS, status);
        seen = !lock && loss_of_lock && ref_lost && status[0] == 1'b0 && status[1] && status[2];
        #(STOP_PS - DROP_LIMIT_PS);
        ref_run   = 1'b1;
        restarted = $realtime;
        repeat (8) @(posedge ref_clk);
        read_register(ERROR, error);
        lock_time = 0.0;
        wait_lock(LOCK_LIMIT_PS);
        took = lock_time > 0.0 ? (lock_time - restarted) / 1000.0 : -1.0;
        pass = locked_once && seen && error[3] && took >= 0.0;
        reason = $sformatf("lock fell %.0f ns after the stop, STATUS %h and pins lock, loss_of_lock, ref_lost %b at 200 ns, ERROR %h after the return, relock after %.0f ns",
                           unlock_time > 0.0 ? (unlock_time - start) / 1000.0 : -1.0, status, flags, error, took);
      end

      RAMP_HOLD: begin
        wait_lock(LOCK_LIMIT_PS);
        took        = lock_time > 0.0 ? (lock_time - start) / 1000.0 : -1.0;
        watch_flags = lock;
        first       = phase_log.size();
        while ($realtime < RAMP_FROM_PS + (RETURN ? 2.0 : 1.0) * RAMP_NS * 1000.0)
          @(posedge ref_clk);
        repeat (HOP_WINDOW) @(posedge ref_clk);
        kfc_logic_measure::hop_excursions(phase_log, coarse_log, first, HOP_WINDOW, hops, worst_hop, hop_list);
        excursion = hops > 0 ? worst_hop : -1.0;
        pass = took >= 0.0 && lock && lock_drops == 0 && loss_events == 0 && hops >= HOPS_MIN;
        reason = $sformatf("lock after %.0f ns, %0d hops (band, excursion in steps: %s), %0d lock drops, %0d loss of lock, largest excursion %.2f steps",
                           took, hops, hop_list, lock_drops, loss_events, worst_hop);
      end

      default: begin
        pass   = 1'b0;
        reason = "unknown check";
      end
    endcase

    $display("%s %s: %s", pass ? "PASS" : "FAIL", NAME, reason);
    cases    = 1;
    failures = pass ? 0 : 1;

    // Every case that closes the loop also judges the FIFO.
    if (CHECK != REJECT && !(CHECK == CAL_FAIL && EXPECT_TRIES == 0)) begin
      $display("%s %s, FIFO read age: %s", fifo_clean() ? "PASS" : "FAIL", NAME, fifo_summary());
      cases    = cases + 1;
      failures = failures + (fifo_clean() ? 0 : 1);
    end
  endtask

  initial begin
    done      = 1'b0;
    cases     = 0;
    failures  = 0;
    excursion = -1.0;
    rst_n     = 1'b0;
    ref_run   = 1'b1;
    judge();
    done    = 1'b1;
    ref_run = 1'b0;
  end

endmodule
