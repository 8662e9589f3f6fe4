// -----------------------------------------------------------------------------
// kfc_core_tb.sv   self-checking closed-loop testbench of kfc_core
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_core_tb;

  localparam int  RUNS       = 27;
  localparam real TIMEOUT_PS = 3.0e6;

  logic [RUNS-1:0] done;
  logic [RUNS-1:0] pass;

  // ---------------------------------------------------------------------------
  // Case 1: decoded phase at every slot, both div_clk start levels
  // ---------------------------------------------------------------------------

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts low, slot 5"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (5),
    .REF_STEPS  (40.125),
    .RELEASE_PS (30300.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_low_5 (.done (done[0]), .pass (pass[0]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts low, slot 14"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (14),
    .REF_STEPS  (40.125),
    .RELEASE_PS (31670.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_low_14 (.done (done[1]), .pass (pass[1]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts low, slot 23"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (23),
    .REF_STEPS  (40.125),
    .RELEASE_PS (33040.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_low_23 (.done (done[2]), .pass (pass[2]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts low, slot 35"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (35),
    .REF_STEPS  (40.125),
    .RELEASE_PS (34410.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_low_35 (.done (done[3]), .pass (pass[3]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts high, slot 37"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (37),
    .REF_STEPS  (40.125),
    .RELEASE_PS (35780.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_high_37 (.done (done[4]), .pass (pass[4]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts high, slot 46"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (46),
    .REF_STEPS  (40.125),
    .RELEASE_PS (37150.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_high_46 (.done (done[5]), .pass (pass[5]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts high, slot 55"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (55),
    .REF_STEPS  (40.125),
    .RELEASE_PS (38520.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_high_55 (.done (done[6]), .pass (pass[6]));

  kfc_loop_harness #(
    .NAME       ("case 1 decode, div_clk starts high, slot 2"),
    .CHECK      (1),
    .FCW        (17),
    .F0         (4.2890625e+09),
    .KFINE      (0.0),
    .START_SLOT (2),
    .REF_STEPS  (40.125),
    .RELEASE_PS (39890.0),
    .OPEN_CODE  (16),
    .CYCLES     (260)
  ) case1_high_2 (.done (done[7]), .pass (pass[7]));

  // ---------------------------------------------------------------------------
  // Case 2: lock at FCW 14, 16 and 18 from 1.25 steps behind
  // ---------------------------------------------------------------------------

  kfc_loop_harness #(
    .NAME       ("case 2 lock, FCW 14"),
    .CHECK      (2),
    .FCW        (14),
    .F0         (3.564000e+09),
    .START_SLOT (20),
    .REF_STEPS  (40.75),
    .CYCLES     (150)
  ) case2_fcw14 (.done (done[8]), .pass (pass[8]));

  kfc_loop_harness #(
    .NAME       ("case 2 lock, FCW 16"),
    .CHECK      (2),
    .FCW        (16),
    .F0         (4.064000e+09),
    .START_SLOT (20),
    .REF_STEPS  (40.75),
    .CYCLES     (150)
  ) case2_fcw16 (.done (done[9]), .pass (pass[9]));

  kfc_loop_harness #(
    .NAME       ("case 2 lock, FCW 18"),
    .CHECK      (2),
    .FCW        (18),
    .F0         (4.564000e+09),
    .START_SLOT (20),
    .REF_STEPS  (40.75),
    .CYCLES     (150)
  ) case2_fcw18 (.done (done[10]), .pass (pass[10]));

  // ---------------------------------------------------------------------------
  // Case 3: FIFO read age at FCW 14 to 18
  // ---------------------------------------------------------------------------

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, closed loop, FCW 14, seed 1"),
    .CHECK      (3),
    .FCW        (14),
    .F0         (3.564520e+09),
    .START_SLOT (9),
    .REF_STEPS  (40.0),
    .SEED       (1),
    .CYCLES     (300)
  ) case3_closed_fcw14 (.done (done[11]), .pass (pass[11]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, closed loop, FCW 15, seed 2"),
    .CHECK      (3),
    .FCW        (15),
    .F0         (3.815160e+09),
    .START_SLOT (16),
    .REF_STEPS  (40.0),
    .SEED       (2),
    .CYCLES     (300)
  ) case3_closed_fcw15 (.done (done[12]), .pass (pass[12]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, closed loop, FCW 16, seed 3"),
    .CHECK      (3),
    .FCW        (16),
    .F0         (4.065480e+09),
    .START_SLOT (23),
    .REF_STEPS  (40.0),
    .SEED       (3),
    .CYCLES     (300)
  ) case3_closed_fcw16 (.done (done[13]), .pass (pass[13]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, closed loop, FCW 17, seed 4"),
    .CHECK      (3),
    .FCW        (17),
    .F0         (4.314840e+09),
    .START_SLOT (30),
    .REF_STEPS  (40.0),
    .SEED       (4),
    .CYCLES     (300)
  ) case3_closed_fcw17 (.done (done[14]), .pass (pass[14]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, closed loop, FCW 18, seed 5"),
    .CHECK      (3),
    .FCW        (18),
    .F0         (4.564440e+09),
    .START_SLOT (37),
    .REF_STEPS  (40.0),
    .SEED       (5),
    .CYCLES     (300)
  ) case3_closed_fcw18 (.done (done[15]), .pass (pass[15]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, sliding phase, FCW 14, seed 6"),
    .CHECK      (3),
    .FCW        (14),
    .F0         (3.571812e+09),
    .START_SLOT (13),
    .REF_STEPS  (40.0),
    .SEED       (6),
    .OPEN_CODE  (16),
    .CYCLES     (300)
  ) case3_sliding_fcw14 (.done (done[16]), .pass (pass[16]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, sliding phase, FCW 15, seed 7"),
    .CHECK      (3),
    .FCW        (15),
    .F0         (3.821812e+09),
    .START_SLOT (18),
    .REF_STEPS  (40.0),
    .SEED       (7),
    .OPEN_CODE  (16),
    .CYCLES     (300)
  ) case3_sliding_fcw15 (.done (done[17]), .pass (pass[17]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, sliding phase, FCW 16, seed 8"),
    .CHECK      (3),
    .FCW        (16),
    .F0         (4.071812e+09),
    .START_SLOT (23),
    .REF_STEPS  (40.0),
    .SEED       (8),
    .OPEN_CODE  (16),
    .CYCLES     (300)
  ) case3_sliding_fcw16 (.done (done[18]), .pass (pass[18]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, sliding phase, FCW 17, seed 9"),
    .CHECK      (3),
    .FCW        (17),
    .F0         (4.321812e+09),
    .START_SLOT (28),
    .REF_STEPS  (40.0),
    .SEED       (9),
    .OPEN_CODE  (16),
    .CYCLES     (300)
  ) case3_sliding_fcw17 (.done (done[19]), .pass (pass[19]));

  kfc_loop_harness #(
    .NAME       ("case 3 FIFO, sliding phase, FCW 18, seed 10"),
    .CHECK      (3),
    .FCW        (18),
    .F0         (4.571812e+09),
    .START_SLOT (33),
    .REF_STEPS  (40.0),
    .SEED       (10),
    .OPEN_CODE  (16),
    .CYCLES     (300)
  ) case3_sliding_fcw18 (.done (done[20]), .pass (pass[20]));

  // ---------------------------------------------------------------------------
  // Case 4: reversed DCO gain must not lock
  // ---------------------------------------------------------------------------

  kfc_loop_harness #(
    .NAME       ("case 4 reversed DCO gain, FCW 16"),
    .CHECK      (4),
    .FCW        (16),
    .F0         (3.936000e+09),
    .KFINE      (-4.0e6),
    .START_SLOT (20),
    .REF_STEPS  (40.75),
    .CYCLES     (150)
  ) case4_reversed (.done (done[21]), .pass (pass[21]));

  // ---------------------------------------------------------------------------
  // Case 5: gain products, every mantissa, shift and error
  // ---------------------------------------------------------------------------

  kfc_gain_check gain_check (.done (done[22]), .pass (pass[22]));

  // ---------------------------------------------------------------------------
  // Case 6: MASH mean and output range
  // ---------------------------------------------------------------------------

  kfc_mash_check mash_check (.done (done[23]), .pass (pass[23]));

  // ---------------------------------------------------------------------------
  // Case 7: mean fine code at both ends of the tuning span
  // ---------------------------------------------------------------------------

  kfc_mean_code_check mean_code_check (.done (done[24]), .pass (pass[24]));

  // ---------------------------------------------------------------------------
  // Case 8: MASH noise shape against a first-order reference
  // ---------------------------------------------------------------------------

  kfc_noise_shape_check noise_shape_check (.done (done[25]), .pass (pass[25]));

  // ---------------------------------------------------------------------------
  // Case 9: loop filter clamp and preset load
  // ---------------------------------------------------------------------------

  kfc_filter_range_check filter_range_check (.done (done[26]), .pass (pass[26]));

  // ---------------------------------------------------------------------------
  // Summary
  // ---------------------------------------------------------------------------

  initial begin
    fork
      wait (&done);
      #(TIMEOUT_PS);
    join_any
    for (int i = 0; i < RUNS; i++)
      if (!done[i])
        $display("FAIL run %0d: no verdict within %.0f ns", i, TIMEOUT_PS / 1000.0);
    $display("%0d passed, %0d failed", $countones(pass & done), RUNS - $countones(pass & done));
    $finish;
  end

endmodule
