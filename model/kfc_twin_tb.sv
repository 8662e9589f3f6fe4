// -----------------------------------------------------------------------------
// kfc_twin_tb.sv   kfc_core on the fitted models for one step run
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

/* verilator lint_off ZERODLY */

module kfc_twin_tb;

  localparam real REF_PERIOD_PS = 4000.0;
  localparam real RELEASE_PS    = 20000.0;
  localparam int  START_SLOT    = 20;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  int          fcw;
  int          preset_coarse;
  int          preset_tune;
  int          alpha_mant;
  int          alpha_shift;
  int          rho_mant;
  int          rho_shift;
  int          phase_offset;
  int          move_cycle;
  int          cycles;
  real         start_steps;
  real         move_steps;
  int          mash_updates;
  int          slot_shift;

  function automatic int integer_arg(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "kfc_twin_tb: no +%s given", name);
    return value;
  endfunction

  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%g"}, value))
      $fatal(1, "kfc_twin_tb: no +%s given", name);
    return value;
  endfunction

  initial begin
    fcw           = integer_arg("fcw");
    preset_coarse = integer_arg("coarse");
    preset_tune   = integer_arg("tune");
    alpha_mant    = integer_arg("alpha_mant");
    alpha_shift   = integer_arg("alpha_shift");
    rho_mant      = integer_arg("rho_mant");
    rho_shift     = integer_arg("rho_shift");
    phase_offset  = integer_arg("phase_offset");
    move_cycle    = integer_arg("move_cycle");
    cycles        = integer_arg("cycles");
    start_steps   = real_arg("start_steps");
    move_steps    = real_arg("move_steps");
    if (!$value$plusargs("mash_updates=%d", mash_updates))
      mash_updates = -1;
    if (!$value$plusargs("slot_shift=%d", slot_shift))
      slot_shift = 0;
    if (slot_shift < 0 || slot_shift > 63)
      $fatal(1, "kfc_twin_tb: slot shift %0d is not 0 to 63", slot_shift);
    if (real'(phase_offset) - start_steps < 0.0 || real'(phase_offset) - start_steps >= 1.0)
      $fatal(1, "kfc_twin_tb: a start of %g steps needs a phase offset of %0d", start_steps,
             int'($ceil(start_steps)));
  end

  // ---------------------------------------------------------------------------
  // Models and core
  // ---------------------------------------------------------------------------

  logic        ref_clk;
  logic        rst_n;
  logic [7:0]  ph;
  logic [2:0]  st;
  logic [2:0]  sr;
  logic        div_clk;
  logic [13:0] tdc_q;
  logic [6:0]  coarse;
  logic [31:0] fine;
  logic signed [7:0] phase_error;
  logic [17:0] tune_word;
  logic [15:0] phv;
  logic [15:0] phr;
  logic [15:0] cycle;
  logic [15:0] bubbles;
  logic [5:0]  fine_code;

  kfc_fitted_blocks #(.START_SLOT (START_SLOT)) blocks (.*);

  kfc_core dut (
    .ref_clk       (ref_clk),
    .div_clk       (div_clk),
    .rst_n         (rst_n),
    .tdc_q         (tdc_q),
    .fcw           (6'(fcw)),
    .preset_coarse (7'(preset_coarse)),
    .preset_tune   (18'(preset_tune)),
    .alpha_mant    (3'(alpha_mant)),
    .alpha_shift   (4'(alpha_shift)),
    .rho_mant      (3'(rho_mant)),
    .rho_shift     (4'(rho_shift)),
    .phase_offset  (4'(phase_offset)),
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
  // Reference
  // ---------------------------------------------------------------------------

  initial begin
    rst_n = 1'b0;
    #(RELEASE_PS);
    rst_n = 1'b1;
  end

  // The reference runs freely until the reference domain leaves reset. The
  // first decoded edge is then placed from the ring's own phase, so the run
  // starts the given number of steps behind the lock point whatever the
  // fitted frequency. A move shifts every later edge by that many slots of
  // the nominal ring, which is a step of the reference phase.
  real first_edge;
  int  edge_index;

  initial begin
    real fraction;
    real target;
    real nominal_slot;
    real shift;

    ref_clk    = 1'b0;
    edge_index = -1;
    #(0.6 * REF_PERIOD_PS);
    while (!dut.rst_ref_n) begin
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      #(REF_PERIOD_PS / 2.0);
    end

    // first decoded edge
    #(REF_PERIOD_PS / 2.0 - 200.0);
    @(ph);
    repeat (slot_shift) @(ph);
    fraction   = real'(phase_offset) - start_steps;
    target     = blocks.edge_time() + (1.0 + fraction) * blocks.slot_time() - blocks.sampler_offset();
    first_edge = target > $realtime ? target : target + 8.0 * blocks.slot_time();
    #(first_edge - $realtime);
    if (mash_updates >= 0)
      fork
        load_mash(mash_updates);
      join_none

    nominal_slot = REF_PERIOD_PS / (8.0 * real'(fcw));
    edge_index   = 0;
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      ref_clk = 1'b0;
      edge_index++;
      shift  = edge_index >= move_cycle ? move_steps * nominal_slot : 0.0;
      target = first_edge + real'(edge_index) * REF_PERIOD_PS - shift;
      #(target - $realtime);
    end
  end

  // ---------------------------------------------------------------------------
  // Modulator state
  // ---------------------------------------------------------------------------

  // The transistor run's MASH has made a known number of updates on the
  // preset word by its first decoded edge. Loading the same state here, with
  // the edge at the same place in the divided period, puts the twin's dither
  // in step with it, because the dither moves the phase by more than the
  // loop's own response differs.
  task automatic load_mash(input int updates);
    logic [11:0] fraction;
    logic [12:0] next1, next2, next3;
    logic [11:0] sum1, sum2, sum3;
    logic        carry2_delayed, carry3_delayed, carry3_delayed_twice;
    int          offset;
    int          code;

    fraction = 12'(preset_tune);
    {sum1, sum2, sum3} = '0;
    {carry2_delayed, carry3_delayed, carry3_delayed_twice} = '0;
    offset = 0;
    for (int update = 0; update < updates; update++) begin
      next1  = {1'b0, sum1} + {1'b0, fraction};
      next2  = {1'b0, sum2} + {1'b0, next1[11:0]};
      next3  = {1'b0, sum3} + {1'b0, next2[11:0]};
      offset = int'(next1[12]) + int'(next2[12]) - int'(carry2_delayed) + int'(next3[12])
             - 2 * int'(carry3_delayed) + int'(carry3_delayed_twice);
      sum1 = next1[11:0];
      sum2 = next2[11:0];
      sum3 = next3[11:0];
      carry2_delayed       = next2[12];
      carry3_delayed_twice = carry3_delayed;
      carry3_delayed       = next3[12];
    end
    code = preset_tune / 4096 + offset;
    code = code < 0 ? 0 : code > 32 ? 32 : code;

    force dut.mash.sum1                 = sum1;
    force dut.mash.sum2                 = sum2;
    force dut.mash.sum3                 = sum3;
    force dut.mash.carry2_delayed       = carry2_delayed;
    force dut.mash.carry3_delayed       = carry3_delayed;
    force dut.mash.carry3_delayed_twice = carry3_delayed_twice;
    force dut.fine_encoder.code         = 6'(code);
    force dut.fine_encoder.fine_reg     = 32'((64'd1 << code) - 1);
    #1;
    release dut.mash.sum1;
    release dut.mash.sum2;
    release dut.mash.sum3;
    release dut.mash.carry2_delayed;
    release dut.mash.carry3_delayed;
    release dut.mash.carry3_delayed_twice;
    release dut.fine_encoder.code;
    release dut.fine_encoder.fine_reg;
  endtask

  // ---------------------------------------------------------------------------
  // Phase error
  // ---------------------------------------------------------------------------

  // The ring's phase is taken at each edge. The core decodes edge k and
  // forms its target at edge k+1, and both are read there before they are
  // registered. The decoded phase is floor(true phase) plus a constant,
  // which the first edge sets.
  real    true_phase [$];
  real    error_steps;
  longint origin;
  int     decode_errors;
  int     logged;

  always @(posedge ref_clk) begin
    if (edge_index >= 0)
      true_phase.push_back(blocks.phase_at($realtime + blocks.sampler_offset()));
    if (edge_index >= 1 && logged < cycles) begin
      real    truth;
      longint decoded;

      truth   = true_phase[logged];
      decoded = longint'(dut.phase);
      if (logged == 0) begin
        origin = decoded - longint'($floor(truth));
        $display("TWIN_START place=%0d", decoded % 64);
      end
      else if (16'(decoded - origin) != 16'(longint'($floor(truth))))
        decode_errors++;
      error_steps = real'(16'(dut.target - 16'(origin))) - truth;
      error_steps = error_steps - 65536.0 * $floor((error_steps + 32768.0) / 65536.0);
      $display("TWIN %0d %.6f %0d %0d", logged, error_steps, dut.error_next, dut.tune_next);
      logged++;
      if (logged == cycles) begin
        $display("TWIN_DONE decode_errors=%0d bubbles=%0d aperture_hits=%0d", decode_errors,
                 bubbles, blocks.tdc.aperture_hits);
        $finish;
      end
    end
  end

  initial begin
    decode_errors = 0;
    logged        = 0;
    #(RELEASE_PS + 2000.0 * REF_PERIOD_PS);
    $fatal(1, "kfc_twin_tb: the run did not finish");
  end

endmodule
