# Loop bench: the preset fit misses the running loop by 600 ppm

The first whole transistor run at tt (signoff sim of the bench loop, DCO v8, gear) started 58.6 degrees behind the lock point, decoded e = 3 and moved the tuning word exactly by the filter's steps (no filter error, no count error), yet never settled: e went through +1 and -1 to -3 and stayed there, and the waveform phase error ended at -1.1 steps (loop.settle_cycles 49, not settled). The fast corner of the same run settled in 7 cycles (18 within a quarter step).

Cause: over the run the DCO ran about 2.5 MHz (600 ppm, 0.6 fine codes) above the frequency that the fit predicted for the same tuning word. The fit ran the loop deck with REF held low. A run of the same deck with REF toggling (coarse 34, fine 20) showed the ring 500 ppm faster in the halves of each period where REF is high than where it is low, because the samplers' input gates load the phases differently in evaluation and precharge, and a further drift of about 100 ppm per reference period over the first 12 ns. A stiffer vbias divider (5.36k/2.64k, with 100 fF or 1 pF) moved the frequency but not that pattern, so the bank bias does not cause the REF-state modulation. With alpha*e at e = 1 worth only 0.22 codes, the integrator needs some 200 cycles to take up 0.6 codes.

Fix: the two fit runs next to the preset now run with REF toggling from 0.5 ns and time two whole reference periods after 12.5 ns, so the preset includes the samplers' average load. The modulation of the ring by the REF state is a reference spur source of its own and stays open for the DCO and TDC (pending row tdc-phase-load).

## Attempts on lock_tt

| attempt | preset fit | tt result (bench loop) |
|---------|------------|------------------------|
| 1 | REF held low, tune 20.85 | start 58.6 degrees, e = 3, phase error -1.1 steps at cycle 47, loop.settle_cycles 49 (not settled); fast settled in 7 |
| 2 | REF toggling, two periods timed after 12.5 ns, tune 21.05 | start 62.6 degrees, e = 3, zero crossing at cycle 20, then e = -1 with the phase sliding 0.05 steps a cycle to -1.1 steps at cycle 47, loop.settle_cycles 49; slow ended at -2.0 steps |

The second fit took up a third of the offset. The third attempt found the cause. The DCO alone at coarse 34 gave 4.00427, 4.00026 and 3.99625 GHz at static fine codes 20, 21 and 22, and 4.00034 GHz with the code toggling around 21 at 500 MHz, so the dithered bank tunes at its static step. The 1.2 MHz a code read from the second run had paired each tuning word with the frequency of the same cycle, ignoring the 2.85 cycles that a word takes to reach the bank. What moved the ring off the fit was the bank bias (doc/notes/kfc_dco-bias-drift.md). It drifted 750 ppm over 200 ns after a start, so the fit, timed before 21 ns, sat below the ring of the loop run, and the integrator chased the ramp.

| attempt | change | tt result (bench loop) |
|---------|--------|------------------------|
| 3 | bank bias divider 2.68k/1.32k, clocked fit unchanged, tune 21.69 | start 62.5 degrees, e = 3, settled in 8 cycles (24 within a quarter step), no count, filter, formula, response or phase-sign error; the ring at the preset codes ran 19 ppm above the fit |

The figures of attempt 3 come from `signoff sim` of the bench loop at tt on the schematic, measured again with the bench's present measurement code from the same run's log and waveforms. The DCO bench prints the dithered KFINE beside the static one, and its row dco_drift holds the drift under 20 ppm.
