// -----------------------------------------------------------------------------
// kfc_decode_probe_tb.sv   decode check at no skew and beyond its margin
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_decode_probe_tb;

  localparam int  DECODE = 12;
  localparam int  RUNS   = 3;
  localparam real SKEWS [RUNS] = '{0.0, -1000.0, 1000.0};

  logic [RUNS-1:0] done;
  int              cases     [RUNS];
  int              failures  [RUNS];
  real             excursion [RUNS];

  for (genvar i = 0; i < RUNS; i++) begin : probe
    kfc_logic_harness #(
      .NAME       ($sformatf("probe %0d", i)),
      .CHECK      (DECODE),
      .FCW        (18),
      .START_SLOT (37),
      .SEED       (41 + i),
      .SKEW_PS    (SKEWS[i])
    ) run (.done (done[i]), .cases (cases[i]), .failures (failures[i]), .excursion (excursion[i]));
  end

  initial begin
    fork
      wait (&done);
      #(100.0e6);
    join_any
    if (!(&done))
      $display("probe timed out");
    $finish;
  end

endmodule
