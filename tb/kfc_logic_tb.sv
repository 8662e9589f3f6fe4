// -----------------------------------------------------------------------------
// kfc_logic_tb.sv   self-checking bench of kfc_top on the fitted models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_logic_tb #(
  parameter int GROUP = 0
);

  // Each group is a build of its own. A finished case stops its reference
  // and its ring, so the others run on alone.
  localparam int CORNER = 0;
  localparam int CASES  = 1;
  localparam int RAMP   = 2;
  localparam int SKEW   = 3;

  // Checks, as numbered in kfc_logic_harness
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

  // ERROR bits
  localparam int ERROR_CALIBRATION = 16;

  localparam int  RUNS       = GROUP == CORNER ? 5 : GROUP == CASES ? 18 : 1;
  localparam real TIMEOUT_PS = 700.0e6;
  localparam real RAMP_NS    = 300000.0;

  // alpha 1 >> 3 and rho 7 >> 12 from the discrete-time design for a
  // 6.98 MHz fine step
  localparam int GAIN_BAND = (12 << 10) | (7 << 7) | (3 << 3) | 1;

  logic [RUNS-1:0] done;
  int              cases     [RUNS];
  int              failures  [RUNS];
  real             excursion [RUNS];

  // ---------------------------------------------------------------------------
  // Lock at FCW 14 to 18 on the corner's fit, random reference phase
  // ---------------------------------------------------------------------------

  if (GROUP == CORNER) begin : corner_group

    kfc_logic_harness #(
      .NAME       ("lock, FCW 14"),
      .CHECK      (LOCK),
      .FCW        (14),
      .START_SLOT (9),
      .SEED       (11)
    ) lock_fcw14 (.done (done[0]), .cases (cases[0]), .failures (failures[0]), .excursion (excursion[0]));

    kfc_logic_harness #(
      .NAME       ("lock, FCW 15"),
      .CHECK      (LOCK),
      .FCW        (15),
      .START_SLOT (16),
      .SEED       (12)
    ) lock_fcw15 (.done (done[1]), .cases (cases[1]), .failures (failures[1]), .excursion (excursion[1]));

    kfc_logic_harness #(
      .NAME       ("lock, FCW 16"),
      .CHECK      (LOCK),
      .FCW        (16),
      .START_SLOT (23),
      .SEED       (13)
    ) lock_fcw16 (.done (done[2]), .cases (cases[2]), .failures (failures[2]), .excursion (excursion[2]));

    kfc_logic_harness #(
      .NAME       ("lock, FCW 17"),
      .CHECK      (LOCK),
      .FCW        (17),
      .START_SLOT (30),
      .SEED       (14)
    ) lock_fcw17 (.done (done[3]), .cases (cases[3]), .failures (failures[3]), .excursion (excursion[3]));

    kfc_logic_harness #(
      .NAME       ("lock, FCW 18"),
      .CHECK      (LOCK),
      .FCW        (18),
      .START_SLOT (37),
      .SEED       (15)
    ) lock_fcw18 (.done (done[4]), .cases (cases[4]), .failures (failures[4]), .excursion (excursion[4]));

  end

  // ---------------------------------------------------------------------------
  // Start, range, calibration, trim, stopped reference and presets
  // ---------------------------------------------------------------------------

  if (GROUP == CASES) begin : cases_group

    // Divided clock starting low and high

    kfc_logic_harness #(
      .NAME       ("lock, div_clk starts low"),
      .CHECK      (LOCK),
      .FCW        (16),
      .START_SLOT (20),
      .SEED       (21)
    ) div_start_low (.done (done[0]), .cases (cases[0]), .failures (failures[0]), .excursion (excursion[0]));

    kfc_logic_harness #(
      .NAME       ("lock, div_clk starts high"),
      .CHECK      (LOCK),
      .FCW        (16),
      .START_SLOT (46),
      .SEED       (22)
    ) div_start_high (.done (done[1]), .cases (cases[1]), .failures (failures[1]), .excursion (excursion[1]));

    // Out-of-range FCW

    kfc_logic_harness #(
      .NAME         ("FCW 13 rejected with band below"),
      .CHECK        (REJECT),
      .FCW          (13),
      .SEED         (23),
      .EXPECT_ERROR (2)
    ) reject_fcw13 (.done (done[2]), .cases (cases[2]), .failures (failures[2]), .excursion (excursion[2]));

    kfc_logic_harness #(
      .NAME         ("FCW 19 rejected with band above"),
      .CHECK        (REJECT),
      .FCW          (19),
      .SEED         (24),
      .EXPECT_ERROR (1)
    ) reject_fcw19 (.done (done[3]), .cases (cases[3]), .failures (failures[3]), .excursion (excursion[3]));

    // Band search at the top band and with a wide coarse step

    kfc_logic_harness #(
      .NAME     ("FCW 18 on the top band, f(0, 16) below 4.5 GHz"),
      .CHECK    (RANGE_END),
      .FCW      (18),
      .SEED     (25),
      .BAND_DCO (1'b1),
      .F_TOP    (4.57e9)
    ) range_end (.done (done[4]), .cases (cases[4]), .failures (failures[4]), .excursion (excursion[4]));

    kfc_logic_harness #(
      .NAME      ("coarse step of 18 fine codes"),
      .CHECK     (STEP),
      .FCW       (16),
      .SEED      (26),
      .BAND_DCO  (1'b1),
      .F_TOP     (5.538e9),
      .KFINE     (4.0e6),
      .STEP_EVEN (18),
      .STEP_ODD  (18)
    ) coarse_step (.done (done[5]), .cases (cases[5]), .failures (failures[5]), .excursion (excursion[5]));

    // Calibrations that cannot succeed

    kfc_logic_harness #(
      .NAME         ("calibration fails, DCO below the target"),
      .CHECK        (REJECT),
      .FCW          (16),
      .SEED         (27),
      .BAND_DCO     (1'b1),
      .F_TOP        (3.9e9),
      .EXPECT_ERROR (1),
      .WAIT_CYCLES  (750)
    ) no_reach (.done (done[6]), .cases (cases[6]), .failures (failures[6]), .excursion (excursion[6]));

    kfc_logic_harness #(
      .NAME   ("calibration fails, duty beyond the trim range"),
      .CHECK  (TRIM_END),
      .FCW    (16),
      .SEED   (28),
      .DUTY_I (0.16)
    ) trim_end (.done (done[7]), .cases (cases[7]), .failures (failures[7]), .excursion (excursion[7]));

    kfc_logic_harness #(
      .NAME         ("calibration fails, dead fine bank"),
      .CHECK        (CAL_FAIL),
      .FCW          (14),
      .SEED         (35),
      .DEAD_FINE    (1'b1),
      .EXPECT_ERROR (ERROR_CALIBRATION),
      .EXPECT_TRIES (0),
      .WAIT_CYCLES  (750)
    ) dead_fine (.done (done[13]), .cases (cases[13]), .failures (failures[13]), .excursion (excursion[13]));

    // Every second reference edge 160 ps late keeps |e| above 1 on
    // alternate cycles, while the counts over 8 and 32 cycles stay exact.
    kfc_logic_harness #(
      .NAME          ("calibration fails, count passes and acquisition times out three times"),
      .CHECK         (CAL_FAIL),
      .FCW           (16),
      .SEED          (36),
      .REF_WOBBLE_PS (160.0),
      .EXPECT_ERROR  (ERROR_CALIBRATION),
      .EXPECT_TRIES  (3),
      .WAIT_CYCLES   (2500)
    ) acquire_fail (.done (done[14]), .cases (cases[14]), .failures (failures[14]), .excursion (excursion[14]));

    // Duty trim against comparator offsets

    kfc_logic_harness #(
      .NAME        ("duty trim, offsets +30 mV and -30 mV"),
      .CHECK       (DUTY),
      .FCW         (16),
      .SEED        (29),
      .DUTY_I      (0.03),
      .DUTY_Q      (-0.02),
      .OFFSET_I_MV (30.0),
      .OFFSET_Q_MV (-30.0)
    ) duty_offset_a (.done (done[8]), .cases (cases[8]), .failures (failures[8]), .excursion (excursion[8]));

    kfc_logic_harness #(
      .NAME        ("duty trim, offsets -30 mV and +30 mV"),
      .CHECK       (DUTY),
      .FCW         (16),
      .SEED        (30),
      .DUTY_I      (-0.01),
      .DUTY_Q      (0.04),
      .OFFSET_I_MV (-30.0),
      .OFFSET_Q_MV (30.0)
    ) duty_offset_b (.done (done[9]), .cases (cases[9]), .failures (failures[9]), .excursion (excursion[9]));

    // Stopped reference

    kfc_logic_harness #(
      .NAME  ("reference stopped for 1 us and restarted"),
      .CHECK (REF_STOP),
      .FCW   (16),
      .SEED  (31)
    ) ref_stop (.done (done[10]), .cases (cases[10]), .failures (failures[10]), .excursion (excursion[10]));

    // Manual presets off by 1 MHz

    kfc_logic_harness #(
      .NAME          ("manual preset 1 MHz fast"),
      .CHECK         (PRESET),
      .FCW           (16),
      .SEED          (32),
      .BAND_DCO      (1'b1),
      .F_TOP         (4.91538e9),
      .PRESET_COARSE (10),
      .PRESET_TUNE   (16 << 10),
      .PRESET_GAIN   (GAIN_BAND)
    ) preset_fast (.done (done[11]), .cases (cases[11]), .failures (failures[11]), .excursion (excursion[11]));

    kfc_logic_harness #(
      .NAME          ("manual preset 1 MHz slow"),
      .CHECK         (PRESET),
      .FCW           (16),
      .SEED          (33),
      .BAND_DCO      (1'b1),
      .F_TOP         (4.91338e9),
      .PRESET_COARSE (10),
      .PRESET_TUNE   (16 << 10),
      .PRESET_GAIN   (GAIN_BAND)
    ) preset_slow (.done (done[12]), .cases (cases[12]), .failures (failures[12]), .excursion (excursion[12]));

    // Presets clamped at the ends of the fine span

    // Bands 48 fine codes apart at 4 MHz a code. The nearer band lies 20
    // codes from the target at fine code 16, so fine code 4 is 8 codes slow
    // in the first case and 32 codes fast in the second.
    kfc_logic_harness #(
      .NAME          ("preset under the fine span clamps to fine code 3"),
      .CHECK         (CLAMP),
      .FCW           (16),
      .SEED          (37),
      .BAND_DCO      (1'b1),
      .F_TOP         (5.904e9),
      .KFINE         (4.0e6),
      .STEP_EVEN     (48),
      .STEP_ODD      (48),
      .EXPECT_PRESET (3 << 12),
      .WAIT_CYCLES   (750)
    ) clamp_under (.done (done[15]), .cases (cases[15]), .failures (failures[15]), .excursion (excursion[15]));

    kfc_logic_harness #(
      .NAME          ("preset over the fine span clamps to fine code 28"),
      .CHECK         (CLAMP),
      .FCW           (16),
      .SEED          (38),
      .BAND_DCO      (1'b1),
      .F_TOP         (6.064e9),
      .KFINE         (4.0e6),
      .STEP_EVEN     (48),
      .STEP_ODD      (48),
      .EXPECT_PRESET (28 << 12),
      .WAIT_CYCLES   (750)
    ) clamp_over (.done (done[16]), .cases (cases[16]), .failures (failures[16]), .excursion (excursion[16]));

    // Bank codes of one FIFO word

    kfc_bank_edge_case #(
      .NAME        ("coarse 40 to 41 and fine 16 to 10 on one div_clk edge"),
      .COARSE_FROM (40),
      .COARSE_TO   (41),
      .FINE_FROM   (16),
      .FINE_TO     (10)
    ) bank_edge (.done (done[17]), .cases (cases[17]), .failures (failures[17]), .excursion (excursion[17]));

  end

  // ---------------------------------------------------------------------------
  // Temperature ramp through band hops, up and back so that every transition is crossed twice
  // ---------------------------------------------------------------------------

  if (GROUP == RAMP) begin : ramp_group

    kfc_logic_harness #(
      .NAME       ("temperature ramp from -40 to 110 degC and back through band hops"),
      .CHECK      (RAMP_HOLD),
      .FCW        (16),
      .SEED       (34),
      .BAND_DCO   (1'b1),
      .F_TOP      (5.0e9),
      .KFINE      (6.98e6),
      .STEP_EVEN  (10),
      .STEP_ODD   (13),
      .TEMP_START (-40.0),
      .TEMP_STOP  (110.0),
      .RAMP_NS    (RAMP_NS),
      .RETURN     (1'b1)
    ) ramp (.done (done[0]), .cases (cases[0]), .failures (failures[0]), .excursion (excursion[0]));

  end

  // ---------------------------------------------------------------------------
  // Cycle counts with REF and div_clk 300 ps apart at the logic
  // ---------------------------------------------------------------------------

  // The group's four cases report as its one run.
  if (GROUP == SKEW) begin : skew_group

    localparam int    FCWS        [4] = '{18, 18, 14, 14};
    localparam int    START_SLOTS [4] = '{37, 37, 9, 9};
    localparam real   SKEWS_PS    [4] = '{-300.0, 300.0, -300.0, 300.0};
    localparam string SIDES       [4] = '{"early", "late", "early", "late"};

    logic [3:0] skew_done;
    int         skew_cases     [4];
    int         skew_failures  [4];
    real        skew_excursion [4];

    for (genvar i = 0; i < 4; i++) begin : decode
      kfc_logic_harness #(
        .NAME       ($sformatf("decode, div_clk 300 ps %s, FCW %0d", SIDES[i], FCWS[i])),
        .CHECK      (DECODE),
        .FCW        (FCWS[i]),
        .START_SLOT (START_SLOTS[i]),
        .SEED       (41 + i),
        .SKEW_PS    (SKEWS_PS[i])
      ) run (.done (skew_done[i]), .cases (skew_cases[i]), .failures (skew_failures[i]),
             .excursion (skew_excursion[i]));
    end

    assign done[0]      = &skew_done;
    assign cases[0]     = skew_cases[0] + skew_cases[1] + skew_cases[2] + skew_cases[3];
    assign failures[0]  = skew_failures[0] + skew_failures[1] + skew_failures[2] + skew_failures[3];
    assign excursion[0] = -1.0;

  end

  // ---------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------

  initial begin
    int total_cases;
    int total_failures;

    fork
      wait (&done);
      #(TIMEOUT_PS);
    join_any
    total_cases    = 0;
    total_failures = 0;
    for (int i = 0; i < RUNS; i++)
      if (!done[i]) begin
        $display("FAIL run %0d: no verdict within %.0f ns", i, TIMEOUT_PS / 1000.0);
        total_cases++;
        total_failures++;
      end else begin
        total_cases    += cases[i];
        total_failures += failures[i];
      end
    if (GROUP == RAMP && excursion[0] >= 0.0)
      $display("hop_excursion_steps = %.2f", excursion[0]);
    $display("%0d passed, %0d failed", total_cases - total_failures, total_failures);
    $finish;
  end

endmodule
