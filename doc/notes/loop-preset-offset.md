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

## The offset printed by the CI run at 1c5b59a

That CI run printed the ring 160 ppm above the fit at tt and 8 ppm below it at fast, and a hand run at slow gave 199 ppm above. The figure timed the ring from the second REF edge to the edge where the first correction reaches the bank, 12 ns or 48 ring cycles, and set it against the fit at the preset word. Over so few updates the MASH's code wanders off its mean by a tenth of a code or more, and a code is 1000 ppm at tt and 1750 ppm at slow. In those windows the bank applied a mean code of 21.50 against a preset of 21.69 at tt, and 13.48 against 13.62 at slow.

Fix: the figure now refers the ring to the preset word through the mean code that the bank applied in the same window, the time average of the 32 bank inputs. Measured again from the waveforms of the same runs, the offsets are +27 ppm at tt, +8 ppm at fast and -46 ppm at slow. Over the rest of those runs, in windows of two reference periods, the ring stayed within +9 to +44 ppm of the fit at tt, -45 to +4 ppm at fast and -66 to +49 ppm at slow.

The settling run's behavioural ring takes its frequency from this figure. At slow it therefore ran 199 ppm fast, about 0.11 codes off the preset, and with rho at 0.0017 codes a cycle the integrator could not take that up within the run. The phase sat 0.2 to 0.4 steps off the lock point with e = -1 from cycle 22 to the end, which is the 49 cycles to a quarter step of that hand run.

The preset fit itself now runs the ring as the loop does, with the logic out of reset at zero gains and the fine word at base + 1/2, whose MASH pattern repeats every 32 ring cycles. It is timed over two such repeats from 20 ns. At slow it gave 4.004405 GHz at code (9, 13) against 4.004368 GHz from the fit with the logic in reset, so the dither moves the ring by 9 ppm in the loop (signoff sim of the bench loop at slow, schematic).
