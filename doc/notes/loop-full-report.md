# Whole-loop report: signoff's word for a met row

`make lock-full` runs the whole 48-cycle transistor loop at tt in build/lock-full and ends with benches/loop_full.py, which prints the run's figures and signoff's verdict on each row that the whole run feeds. The rows model_agreement and tdc_load have no figure there, because the whole run has no reference move and no step twin, and they are listed as not fed by the whole run.

The first run of the target (commit 71a29d1, schematic, gear) met every row that it feeds, but the report called them all not met and the target ended in an error. signoff writes "met on the schematic" for a row met on a schematic netlist, and the report took only the bare word "met". It now takes both, and a test holds "met", "met on the schematic" and the failing words apart. The report was run again on the same log with no new simulation.

## Figures of the run at 71a29d1

The run of the target at commit 71a29d1 (schematic, gear) started 61.7° behind the lock point. Its preset was still fitted on the loop deck, and its count and sign checks were those before the present ones (doc/notes/loop-count-and-sign-checks.md). The target has not been run since, so not on the registered error. Its figures are listed in the following table.

| figure | limit | whole run at tt |
|--------|-------|-----------------|
| cycles to settle within one step (lock_tt) | ≤ 40 | 8 |
| cycles to settle within a quarter step | ≤ 40 | 23 |
| decoded phase off the waveform by more than a step | 0 | 0 |
| corrections of the wrong sign | 0 | 0 |
| ring at the preset word, off the fit, ppm | | −10.8 |
| CPU time of the 48 cycles / whole target, s | | 3773 / 4887 |
