# dco bench: timestep too small on code edges

The first band runs of benches/dco.py stepped the codes with PWL sources wired straight to the control gates. Some runs stopped with "timestep too small" at a code edge, reported on the branch of a source that drives only gates (vf26, vf31 or ven), at 1 ps and at 2 ps steps. Moving the edges by half a step, raising itl4, lowering xmu, adding rshunt or loosening abstol and vntol only moved the failure to a later edge (run /work/runs/dco/bench_v6_tt_w2/rep).

Each control source now drives its input through 100 ohm, which stands for the driver's output resistance. The same deck then ran its full 54.6 ns. The near-zero branch current of a source tied to a gate seems to be what fails the convergence test. The loop bench met a similar abort at its stop time (loop-stop-time-step.md).
