// -----------------------------------------------------------------------------
// kfc_decode_sweep_tb.sv   decode case from 320 to 500 ps of skew
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_decode_sweep_tb;

  localparam int DECODE = 12;
  localparam int STEPS  = 10;
  localparam int RUNS   = 4 * STEPS;

  logic [RUNS-1:0] done;
  int              cases     [RUNS];
  int              failures  [RUNS];
  real             excursion [RUNS];

  // Runs 0 to 19 at FCW 18, 20 to 39 at FCW 14, each half early then late
  for (genvar i = 0; i < RUNS; i++) begin : sweep
    localparam int  FCW  = i < 2 * STEPS ? 18 : 14;
    localparam bit  LATE = (i / STEPS) % 2 == 1;
    localparam real SKEW = (LATE ? 1.0 : -1.0) * (320.0 + 20.0 * real'(i % STEPS));

    kfc_logic_harness #(
      .NAME       ($sformatf("FCW %0d, skew %0d ps", FCW, int'(SKEW))),
      .CHECK      (DECODE),
      .FCW        (FCW),
      .START_SLOT (FCW == 18 ? 37 : 9),
      .SEED       (41 + (LATE ? 1 : 0) + (FCW == 14 ? 2 : 0)),
      .SKEW_PS    (SKEW)
    ) run (.done (done[i]), .cases (cases[i]), .failures (failures[i]), .excursion (excursion[i]));
  end

  initial begin
    fork
      wait (&done);
      #(100.0e6);
    join_any
    if (!(&done))
      $display("sweep timed out");
    $finish;
  end

endmodule
