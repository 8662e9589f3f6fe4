# Whole-loop report: signoff's word for a met row

`make lock-full` runs the whole 48-cycle transistor loop at tt in build/lock-full and ends with benches/loop_full.py, which prints the run's figures and signoff's verdict on each row that the whole run feeds. The rows model_agreement and tdc_load have no figure there, because the whole run has no reference move and no step twin, and they are listed as not fed by the whole run.

The first run of the target (commit 71a29d1, schematic, gear) met every row that it feeds, but the report called them all not met and the target ended in an error. signoff writes "met on the schematic" for a row met on a schematic netlist, and the report took only the bare word "met". It now takes both, and a test holds "met", "met on the schematic" and the failing words apart. The report was run again on the same log with no new simulation.
