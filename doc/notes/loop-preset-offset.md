# Loop bench: the preset fit misses the running loop by 600 ppm

The first whole transistor run at tt (signoff sim of the bench loop, DCO v8, gear) started 58.6 degrees behind the lock point, decoded e = 3 and moved the tuning word exactly by the filter's steps (no filter error, no count error), yet never settled: e went through +1 and -1 to -3 and stayed there, and the waveform phase error ended at -1.1 steps (loop.settle_cycles 49, not settled). The fast corner of the same run settled in 7 cycles (18 within a quarter step).

Cause: over the run the DCO ran about 2.5 MHz (600 ppm, 0.6 fine codes) above the frequency that the fit predicted for the same tuning word. The fit ran the loop deck with REF held low. A run of the same deck with REF toggling (coarse 34, fine 20) showed the ring 500 ppm faster in the halves of each period where REF is high than where it is low, because the samplers' input gates load the phases differently in evaluation and precharge, and a further drift of about 100 ppm per reference period over the first 12 ns. A stiffer vbias divider (5.36k/2.64k, with 100 fF or 1 pF) moved the frequency but not the pattern, so the bank bias is not the cause. With alpha*e at e = 1 worth only 0.22 codes, the integrator needs some 200 cycles to take up 0.6 codes.

Fix: the two fit runs next to the preset now run with REF toggling from 0.5 ns and time two whole reference periods after 12.5 ns, so the preset includes the samplers' average load. The modulation of the ring by the REF state is a reference spur source of its own and stays open for the DCO and TDC (pending row tdc-phase-load).

## Attempts on lock_tt

| attempt | preset fit | tt result (bench loop) |
|---------|------------|------------------------|
| 1 | REF held low, tune 20.85 | start 58.6 degrees, e = 3, phase error -1.1 steps at cycle 47, loop.settle_cycles 49 (not settled); fast settled in 7 |
| 2 | REF toggling, two periods timed after 12.5 ns, tune 21.05 | start 62.6 degrees, e = 3, zero crossing at cycle 20, then e = -1 with the phase sliding 0.05 steps a cycle to -1.1 steps at cycle 47, loop.settle_cycles 49; slow ended at -2.0 steps |

The second fit took up a third of the offset. What remains appears only once the logic runs. In the second tt run the mean DCO frequency over reference cycles moved from 4.0018 GHz at a mean tuning word of 20.36 to 4.0002 GHz at 21.70, about 1.2 MHz per code, where the static fit gives 4.04 MHz per code. The fine bank dithered by the MASH at fRF/8 therefore tunes the ring at about a third of its static step, and its dithered average is not the static interpolation that sets the preset. The fine cells' switch nodes return through 1.67 Mohm, slower than the 2 ns between MASH updates, which is the first suspect. The next attempt is on the fine cell's bias and a fit of KFINE and the preset with the MASH running. A hand run of the same bench at tt with the preset set by hand to 21.4 codes (where the first run's in-loop frequencies cross 4 GHz, --preset 34,21.4,4.0427e6) started 62.3 degrees behind and settled in 11 cycles within a step and 27 within a quarter step, with no count or filter error and one response error. The loop itself locks once its preset is right, so the open item is the fit, not the loop.
