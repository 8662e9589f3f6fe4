// -----------------------------------------------------------------------------
// kfc_model_tb.sv   kfc_top on the fitted models, cold start and modulation
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_model_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real RELEASE_PS    = 20000.0;
  localparam int  START_SLOT    = 20;
  localparam int  TONES_MAX     = 32;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  int  fcw;
  int  timeout_cycles;
  int  hold_cycles;
  int  kfine_offset;
  real amplitude_steps;
  int  tones;
  real tone_hz     [TONES_MAX];
  int  tone_cycles [TONES_MAX];

  initial begin
    string list;
    string item;
    int    count;

    if (!$value$plusargs("fcw=%d", fcw))
      $fatal(1, "kfc_model_tb: no +fcw given");
    if (!$value$plusargs("timeout_cycles=%d", timeout_cycles))
      timeout_cycles = 1250;
    if (!$value$plusargs("hold_cycles=%d", hold_cycles))
      hold_cycles = 200;
    if (!$value$plusargs("amplitude=%g", amplitude_steps))
      amplitude_steps = 0.0;
    if (!$value$plusargs("kfine_offset=%d", kfine_offset))
      kfine_offset = 0;

    // +tones=f1:n1,f2:n2 gives each tone in Hz and its length in cycles
    tones = 0;
    if ($value$plusargs("tones=%s", list)) begin
      item = "";
      for (int i = 0; i <= list.len(); i++)
        if (i == list.len() || list[i] == ",") begin
          real hz;
          int  length;
          count = $sscanf(item, "%g:%d", hz, length);
          if (count != 2 || hz <= 0.0 || length <= 0 || tones == TONES_MAX)
            $fatal(1, "kfc_model_tb: tone '%s' is not frequency:cycles", item);
          tone_hz[tones]     = hz;
          tone_cycles[tones] = length;
          tones++;
          item = "";
        end else
          item = {item, string'(list[i])};
    end
  end

  // ---------------------------------------------------------------------------
  // Models and logic
  // ---------------------------------------------------------------------------

  logic        ref_clk;
  logic        rst_n;
  logic        lock;
  logic        loss_of_lock;
  logic        ref_lost;
  logic        bus_write;
  logic [3:0]  bus_addr;
  logic [15:0] bus_wdata;
  logic [15:0] bus_rdata;

  // The duty comparators follow their chop input, so the trim settles at
  // mid-range and takes no part in these runs.
  kfc_fitted_harness #(
    .START_SLOT  (START_SLOT),
    .COMPARATORS (1'b0)
  ) harness (.*);

  // ---------------------------------------------------------------------------
  // Reset and cold start
  // ---------------------------------------------------------------------------

  real lock_time;
  int  edge_index;

  initial begin
    rst_n = 1'b0;
    #(RELEASE_PS);
    rst_n = 1'b1;
  end

  // FCW is written as soon as the reference domain runs, and the start bit
  // then restarts the sequencer on it. Both writes count in the lock time.
  initial begin
    bus_write = 1'b0;
    bus_addr  = 4'd2;
    bus_wdata = 16'd0;
    // The synchronised reset can power up high before the first clock, so
    // the release is awaited after the reset input's own release.
    wait (rst_n);
    wait (harness.dut.rst_ref_n);
    @(negedge ref_clk);
    bus_write = 1'b1;
    bus_addr  = 4'd1;
    bus_wdata = 16'(fcw);
    @(negedge ref_clk);
    bus_addr  = 4'd0;
    bus_wdata = 16'b10_1011;
    @(negedge ref_clk);
    bus_write = 1'b0;
    bus_addr  = 4'd2;
  end

  initial begin
    lock_time = -1.0;
    wait (rst_n);
    @(posedge lock);
    lock_time = $realtime - RELEASE_PS;
    $display("LOCK %.1f", lock_time);
    $display("GAIN %0d LOCKCFG %0d", harness.dut.gain, harness.dut.lockcfg);
    $display("FCW %0d", harness.dut.fcw);
    $display("KFINE %0d", harness.dut.kfine);
  end

  // ---------------------------------------------------------------------------
  // Miscounted calibration
  // ---------------------------------------------------------------------------

  // +kfine_offset=N raises the KFINE count by N TDC steps. The count at fine
  // code 28 is lowered by N as soon as the sequencer has taken it, so the
  // count at fine code 4 and the run up to that point stay as they were.
  // The force is released at once, and the register keeps the forced value
  // until the next calibration writes it.
  localparam logic [3:0] KFINE_STATE = 4'd5;
  localparam logic [5:0] FAST_FINE   = 6'd4;

  bit          miscounted;
  logic [15:0] slow_count;

  initial miscounted = 1'b0;

  always @(negedge ref_clk)
    if (harness.dut.sequencer.state != KFINE_STATE)
      miscounted = 1'b0;
    else if (kfine_offset != 0 && !miscounted && harness.dut.sequencer.measuring
             && harness.dut.sequencer.preset_tune[17:12] == FAST_FINE) begin
      slow_count = harness.dut.sequencer.slow_count;
      force harness.dut.sequencer.slow_count = slow_count - 16'(kfine_offset);
      release harness.dut.sequencer.slow_count;
      miscounted = 1'b1;
      $display("MISCOUNT %0d %0d", slow_count, harness.dut.sequencer.slow_count);
    end

  // ---------------------------------------------------------------------------
  // Reference with phase modulation
  // ---------------------------------------------------------------------------

  // A tone of A steps advances the reference phase by A sin(2 pi f t), so
  // each edge comes A sin() slots of the nominal ring earlier. Tones start
  // hold_cycles after lock and follow one another.
  real phase_in;
  int  tone;
  int  tone_start;

  function automatic real modulation(input int index);
    real angle;
    if (tone < 0 || tone >= tones)
      return 0.0;
    angle = 2.0 * 3.141592653589793 * tone_hz[tone] * real'(index - tone_start) * REF_PERIOD_PS * 1.0e-12;
    return amplitude_steps * $sin(angle);
  endfunction

  initial begin
    real nominal_slot;
    real target;
    int  lock_index;

    nominal_slot = REF_PERIOD_PS / (8.0 * real'(fcw));
    ref_clk      = 1'b0;
    edge_index   = 0;
    tone         = -1;
    lock_index   = -1;
    phase_in     = 0.0;
    #(0.6 * REF_PERIOD_PS);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      edge_index++;

      if (lock_index < 0 && lock_time >= 0.0)
        lock_index = edge_index;
      if (tone < 0 && lock_index >= 0 && tones > 0 && edge_index == lock_index + hold_cycles) begin
        tone       = 0;
        tone_start = edge_index;
      end else if (tone >= 0 && tone < tones && edge_index - tone_start >= tone_cycles[tone]) begin
        tone++;
        tone_start = edge_index;
      end
      phase_in = modulation(edge_index);
      target   = 0.6 * REF_PERIOD_PS + real'(edge_index) * REF_PERIOD_PS - phase_in * nominal_slot;
      #(target - $realtime);
    end
  end

  // ---------------------------------------------------------------------------
  // Log and end
  // ---------------------------------------------------------------------------

  // +trace_states logs every sequencer state and each start of the lock
  // count, in ps from reset release
  bit trace_states;

  initial trace_states = $test$plusargs("trace_states");

  always @(harness.dut.sequencer.state)
    if (trace_states && rst_n)
      $display("STATE %.1f %0d", $realtime - RELEASE_PS, harness.dut.sequencer.state);

  always @(harness.dut.sequencer.lock_run)
    if (trace_states && rst_n && harness.dut.sequencer.lock_run == 6'd1)
      $display("LOCKRUN %.1f", $realtime - RELEASE_PS);

  always @(posedge ref_clk)
    if (tone >= 0 && tone < tones)
      $display("PM %0d %0d %.6f %.6f", tone, edge_index - tone_start, harness.blocks.phase_at($realtime), phase_in);

  initial begin
    wait (rst_n);
    fork
      begin
        #(real'(timeout_cycles) * REF_PERIOD_PS);
        if (lock_time < 0.0)
          $display("NOLOCK");
      end
      wait (lock_time >= 0.0 && (tones == 0 || tone >= tones));
    join_any
    $display("DONE untimed=%0d mixed=%0d aperture=%0d loss=%0d", harness.blocks.untimed_changes,
             harness.blocks.divider.mixed_retimes, harness.blocks.tdc.aperture_hits, loss_of_lock);
    $finish;
  end

endmodule
