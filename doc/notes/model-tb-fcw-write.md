# Model testbench: FCW written while the register block was still in reset

## Failing case

After kfc_top took over the core's reset synchronisers, `signoff sim signoff/kelforwardclock.toml model --corner slow` stopped in its modulation runs with "tone 0: the ring ran 128.000 steps a cycle, not 112". Every cold start had locked after the same 1614.4 ns with the same KFINE count (170), whatever FCW the run was given, so each had locked at the reset value, FCW 16. The lock time row would have passed on those runs.

## Cause

kfc_model_tb.sv wrote FCW on the first falling REF edge after `wait (dut.rst_ref_n)`. The synchronised reset powered up high in Verilator before the first clock edge pulled it low, so the wait ended at time 0, and the FCW and CTRL writes fell inside the reset and were lost. The sequencer then started on its own at FCW 16 when the reset was released.

## Fix

The testbench now waits for its own reset input to be released before it waits for the synchronised reset. It also prints the FCW at lock, and the model bench fails a run that locked at another FCW than it was given (`check_locked_fcw`, tests/test_model_bench.py). With the fix the slow corner's cold starts locked after 1.58 to 1.87 µs at FCW 14 to 18, and every row of the bench was met (signoff sim of the bench model at slow, at 5a3c636, schematic fits).
