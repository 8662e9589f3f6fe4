# Loop bench: count and correction-sign checks that can fail

The transistor run of the loop bench starts in lock, moves the reference one TDC step late after five cycles and runs 17 cycles more. Two of its rows judge that run. loop.count_errors compares every decoded phase with the ring's waveform, and loop.sign_errors adds up the checks that the loop corrects the way that removes its phase error. Both could pass a broken loop, and both were rebuilt as described here.

## 1. Faults

The count fitted the delay from the reference edge to the sampling instant over ±40 ps, more than one TDC step (31 ps), and then allowed the decoded phase to sit one step from the waveform. A decoder that reads one step late was absorbed by a fitted delay near 31 ps and counted no error.

The response part of the sign check chose its windows by a step of 0.3 codes in the tuning word's three-cycle mean. At slow, with α at 0.125, no window was chosen and the part returned 0 errors. The phase-sign part compared e with a waveform aligned to the decoded phase, so it repeated the count and could not see the loop's polarity.

## 2. Count

The decoded phase of each cycle is counted against the waveform sampled at the threshold that the bench's sweep measured at the lock point's slot edge. A cycle is an error when the waveform phase lies outside the decoded slot by more than a quarter step, which covers the threshold's own uncertainty at a slot edge. The delay that best fits the decoded phases is still found, now over 1.5 steps either side of zero, and printed as loop.tdc_delay_ps beside loop.tdc_threshold_ps. A fitted delay more than a quarter step from the threshold adds one count error and a message.

The phase error used by the settling figures and the step twin stays at the fitted delay, where the decoder took its decisions. Taken at the threshold, the slow run's phase error starts 0.07 step later, the twin decides the other way near the slot edge, and loop.step_error_pct reads 20.5% instead of 1.9% (the twin's TDC sits at the swept threshold).

The whole run (`make lock-full`) runs no sweep. It is counted against the corner's threshold estimate in the bench (8.1, 9.9 and 7.1 ps at tt, slow and fast) with the same quarter step.

## 3. Correction sign

loop.sign_errors is the sum of three parts. The filter part checks every logged word against the filter's arithmetic, and the formula part checks every logged e against 2·(PHR - PHV) - 1. The response part judges the ring, as follows.

1. The move is read from the REF edges: exactly one reference period, the one before cycle 5, must differ from the others, by 0.5 to 1.5 steps. A later edge leaves the ring early, so it must slow down.
2. The ring's frequency over each reference cycle is taken from its waveform phase. The MASH's dither (the bank's applied code less the word in effect, 2.85 cycles after its sample) is taken out at the fitted fine step.
3. The cycles from 3 (when the start's own first correction has reached the bank) to 6 are compared with cycles 8 to 21, after the move's correction has reached it.
4. The noise is the phase wobble of cycles 3 to 6 about a straight line. A window mean carries sqrt(2) times it over the window's length, and the change must exceed three times the noise of the difference, and 2 ppm.
5. A change below that floor, a change the wrong way, too few cycles or no applied code each give one error.

The dither moves the ring by up to 4 MHz within one cycle at slow, while the ring's answer to the move is about 0.2 MHz, so the raw window means cannot be judged. A ring that follows its bank keeps its answer to the words and loses the dither. A dead ring keeps the whole dither, a reversed one doubles it, and the noise floor then rises above any change. The fine step of the fit must hold to about ±10% for the dither to cancel at slow.

The whole run has no move, so its ring is judged on its answer to the start's error (1.4 steps late, so it must speed up). Four cycles come before the first correction, two of them in reset, and they are compared with the eight cycles after it. The noise comes from the last 16 cycles, in lock.

## 4. Slow run

The bench was run at slow at commit f9ee4cc with `OMP_NUM_THREADS=2 KFC_LOOP_WORKERS=2 signoff sim signoff/kelforwardclock.toml loop --corner slow --out build/sim-loop-slow` (schematic, gear). It took 2735 CPU seconds (transistor run 1578 s, sweep 120 s, settling run 54 s) and 2393 s of wall time. Its old checks gave loop.count_errors 0, loop.sign_errors 0 and no judged response window. The new checks were replayed on its saved log and waveforms with `python3 benches/loop.py --replay build/sim-loop-slow/spec/loop/slow` at commit ca9799e, with no new simulation. The following table lists the replayed figures.

| figure | value |
|--------|-------|
| loop.count_errors | 0 |
| loop.tdc_delay_ps (fitted) | 10.75 |
| loop.tdc_threshold_ps (sweep) | 8.59 |
| loop.response_direction | -1 (slow down) |
| loop.response_before_ghz (cycles 3 to 6) | 3.999117 |
| loop.response_after_ghz (cycles 8 to 21) | 3.998895 |
| loop.response_change_khz | -221.8 |
| loop.response_floor_khz | 65.8 |
| loop.response_noise_steps | 0.0019 |
| loop.response_errors | 0 |
| loop.sign_errors | 0 |

The fitted delay lies 2.16 ps (0.07 step) after the swept threshold, well inside the quarter step of 7.8 ps. The tt run of the design review (finding V17) showed 10.1 ps against 7.65 ps, so the loop's samplers decide about 2 ps later than in the sweep at both corners.

The answer is small at slow because the decoded e read -1 in every cycle but the move's own (-3 at cycle 5). The loop was still taking in the start's first correction when the reference moved, so the move added one proportional kick of 0.25 codes and the integrator's ramp. Taken without the dither, the same windows change by -313 kHz against a floor of 1226 kHz, and no response can be judged.

The run's cycle table is kept as a test case, tests/cases/loop_move_slow.json, written by the replay. The same cycles with the ring's frequency replaced give the following results.

| ring | change (kHz) | floor (kHz) | response errors |
|------|--------------|-------------|-----------------|
| as run | -221.8 | 65.8 | 0 |
| dead (mean frequency) | +91.1 | 1278.1 | 1 |
| reversed about 4 GHz | +404.1 | 2503.7 | 1 |
| a tenth of its answer | +59.9 | 1155.5 | 1 |
| half of its answer | -65.3 | 665.7 | 1 |

## 5. Whole run at slow

The whole 48-cycle transistor run was made at slow at commit d3ab446 with `KFC_LOOP_FULL=1 OMP_NUM_THREADS=2 KFC_LOOP_WORKERS=2 signoff sim signoff/kelforwardclock.toml loop --corner slow --out build/sim-loopfull-slow` (schematic, gear). It took 5140 CPU seconds (the run itself 3585 s) and 4798 s of wall time. The following table lists its count and sign figures.

| figure | value |
|--------|-------|
| loop.settle_cycles | 8 |
| loop.settle_quarter_cycles | 22 |
| loop.start_error_deg | 61.3 |
| loop.count_errors | 0 |
| loop.tdc_delay_ps (fitted) | 11.13 |
| loop.tdc_threshold_ps (corner estimate) | 9.90 |
| loop.response_direction | +1 (speed up) |
| loop.response_before_ghz | 3.99970 |
| loop.response_after_ghz | 4.00282 |
| loop.response_change_khz | +3182 |
| loop.response_floor_khz | 1316 |
| loop.response_noise_steps | 0.036 |
| loop.sign_errors | 0 |

This mode prints no loop.step_error_pct or loop.tdc_load_ppm, so those rows have no figure from it. The new checks were not run at tt or fast.
