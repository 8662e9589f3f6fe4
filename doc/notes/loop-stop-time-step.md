# Loop bench: transient aborts at its stop time

The first fit runs of the loop deck (tt, coarse 42, fine 16, 6.5 ns) ended with "Timestep too small; time = 6.5e-09, timestep = 2.5e-24" and no usable run. Runs of 3 ns and 5 ns passed, and the abort followed the stop time to 6.6 ns. It did not depend on the logic (a run with constant codes in place of d_cosim failed the same way), on the solver (KLU, SPARSE) or on the method (trap, gear).

Cause: with a maximum step of exactly 2 ps the accumulated time lands a rounding error short of a round stop time, and the last step is then below ngspice's minimum.

Fix: the bench steps at 1.999 ps at most and stops 0.7 ps after the time it needs, off the step grid. The same 6.5 ns run then completed (3274 points).
