// -----------------------------------------------------------------------------
// kfc_decode_probe_tb.sv   decode check at chosen skews of div_clk
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module kfc_decode_probe_tb #(
  parameter bit SWEEP = 1'b0
);

  localparam int DECODE = 12;
  localparam int STEPS  = 10;
  localparam int RUNS   = SWEEP ? 4 * STEPS : 3;

  logic [RUNS-1:0] done;
  int              cases     [RUNS];
  int              failures  [RUNS];
  real             excursion [RUNS];

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------

  // The probe runs FCW 18 at no skew and with div_clk 1 ns early and late.
  // The sweep runs FCW 18 (runs 0 to 19) and FCW 14 (20 to 39), each half
  // early then late, from 320 to 500 ps in steps of 20 ps.
  function automatic int fcw_of(input int run);
    return SWEEP && run >= 2 * STEPS ? 14 : 18;
  endfunction

  function automatic bit late_of(input int run);
    return SWEEP ? (run / STEPS) % 2 == 1 : run == 2;
  endfunction

  function automatic real skew_of(input int run);
    if (!SWEEP)
      return run == 0 ? 0.0 : late_of(run) ? 1000.0 : -1000.0;
    return (late_of(run) ? 1.0 : -1.0) * (320.0 + 20.0 * real'(run % STEPS));
  endfunction

  function automatic string name_of(input int run);
    if (!SWEEP)
      return $sformatf("probe %0d", run);
    return $sformatf("FCW %0d, skew %0d ps", fcw_of(run), int'(skew_of(run)));
  endfunction

  function automatic int seed_of(input int run);
    if (!SWEEP)
      return 41 + run;
    return 41 + (late_of(run) ? 1 : 0) + (fcw_of(run) == 14 ? 2 : 0);
  endfunction

  for (genvar i = 0; i < RUNS; i++) begin : probe
    kfc_logic_harness #(
      .NAME       (name_of(i)),
      .CHECK      (DECODE),
      .FCW        (fcw_of(i)),
      .START_SLOT (fcw_of(i) == 18 ? 37 : 9),
      .SEED       (seed_of(i)),
      .SKEW_PS    (skew_of(i))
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
