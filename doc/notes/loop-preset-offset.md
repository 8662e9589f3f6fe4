# Loop bench: the preset fit misses the running loop by 600 ppm

The first whole transistor run at tt (signoff sim of the bench loop, DCO v8, gear) started 58.6 degrees behind the lock point, decoded e = 3 and moved the tuning word exactly by the filter's steps (no filter error, no count error), yet never settled: e went through +1 and -1 to -3 and stayed there, and the waveform phase error ended at -1.1 steps (loop.settle_cycles 49, not settled). The fast corner of the same run settled in 7 cycles (18 within a quarter step).

Cause: over the run the DCO ran about 2.5 MHz (600 ppm, 0.6 fine codes) above the frequency that the fit predicted for the same tuning word. The fit ran the loop deck with REF held low. A run of the same deck with REF toggling (coarse 34, fine 20) showed the ring 500 ppm faster in the halves of each period where REF is high than where it is low, because the samplers' input gates load the phases differently in evaluation and precharge, and a further drift of about 100 ppm per reference period over the first 12 ns. A stiffer vbias divider (5.36k/2.64k, with 100 fF or 1 pF) moved the frequency but not the pattern, so the bank bias is not the cause. With alpha*e at e = 1 worth only 0.22 codes, the integrator needs some 200 cycles to take up 0.6 codes.

Fix: the two fit runs next to the preset now run with REF toggling from 0.5 ns and time two whole reference periods after 12.5 ns, so the preset includes the samplers' average load. The modulation of the ring by the REF state is a reference spur source of its own and stays open for the DCO and TDC (pending row tdc-phase-load).
