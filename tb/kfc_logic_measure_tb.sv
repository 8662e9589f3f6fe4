// -----------------------------------------------------------------------------
// kfc_logic_measure_tb.sv   known answers of the logic bench measures
// -----------------------------------------------------------------------------

module kfc_logic_measure_tb;

  import kfc_logic_measure::*;

  int passed;
  int failed;

  task automatic expect_real(input string name, input real value, input real expected);
    bit ok;

    ok = value - expected < 1.0e-9 && expected - value < 1.0e-9;
    $display("%s %s: %.6f, expected %.6f", ok ? "PASS" : "FAIL", name, value, expected);
    if (ok) passed++;
    else    failed++;
  endtask

  // A flat log at baseline with one hop at each cycle of hop_at, whose phase
  // reaches baseline + peak two cycles later
  task automatic build_log(input real level, input int hop_at [$], input real peak [$], input int length,
                           output real phase_log [$], output int coarse_log [$]);
    int code;

    code = 40;
    phase_log.delete();
    coarse_log.delete();
    for (int k = 0; k < length; k++) begin
      phase_log.push_back(level);
      foreach (hop_at[h])
        if (k == hop_at[h])
          code = code - 1;
      coarse_log.push_back(code);
    end
    foreach (hop_at[h])
      phase_log[hop_at[h] + 2] = level + peak[h];
  endtask

  initial begin
    real   phase_log [$];
    int    coarse_log [$];
    int    hops;
    real   worst;
    string list;

    passed = 0;
    failed = 0;

    // Spread
    phase_log = '{-4.0, 7.0, 1.0, -2.0, 3.0};
    expect_real("spread of the last four cycles", spread(phase_log, 4), 9.0);
    expect_real("spread of the last three cycles", spread(phase_log, 3), 5.0);
    expect_real("spread of the last cycle", spread(phase_log, 1), 0.0);
    expect_real("spread over more cycles than logged", spread(phase_log, 9), 11.0);

    // One hop against a raised baseline
    build_log(2.0, '{60}, '{4.5}, 200, phase_log, coarse_log);
    hop_excursions(phase_log, coarse_log, 0, 64, hops, worst, list);
    expect_real("one hop: count", real'(hops), 1.0);
    expect_real("one hop: excursion above the baseline", worst, 4.5);

    // Unequal excursions of both signs, in both orders
    build_log(-1.0, '{60, 140}, '{3.0, -6.0}, 260, phase_log, coarse_log);
    hop_excursions(phase_log, coarse_log, 0, 64, hops, worst, list);
    expect_real("two hops, larger second: count", real'(hops), 2.0);
    expect_real("two hops, larger second: worst", worst, 6.0);
    build_log(-1.0, '{60, 140}, '{-6.0, 3.0}, 260, phase_log, coarse_log);
    hop_excursions(phase_log, coarse_log, 0, 64, hops, worst, list);
    expect_real("two hops, larger first: worst", worst, 6.0);

    // A hop in the first 32 cycles after the start is not judged
    build_log(0.0, '{20, 100}, '{9.0, 2.0}, 200, phase_log, coarse_log);
    hop_excursions(phase_log, coarse_log, 0, 64, hops, worst, list);
    expect_real("hop before the baseline: count", real'(hops), 1.0);
    expect_real("hop before the baseline: worst", worst, 2.0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
