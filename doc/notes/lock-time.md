# Lock time: shorter fixed steps and a preset interpolated in period

## 1. Cold start

After a start the sequencer waits 16 reference cycles at the mid-scale code, searches the coarse code in seven counts of 8 cycles, counts the neighbouring band where needed, measures KFINE in two counts of 32 cycles at fine codes 28 and 4, computes the preset, closes the loop and declares lock after 32 consecutive cycles with |e| ≤ 1 (LOCKCFG). The lock time is taken from reset release to the lock flag. The model bench measures it at FCW 14 to 18 and noise seeds 1 to 20 (benches/model.py, LOCK_SEEDS), prints the worst as lock_us with its FCW and seed (lock_fcw, lock_seed), and writes the lock time of every run and the steps of the worst into lock.txt in its run folder. A run without lock counts as the 10 µs time-out.

The steps come from a state trace of the model testbench (`+trace_states`), which logs every sequencer state and each start of the lock count. Start runs from reset release to the search and includes the bus writes, the nearer band includes the reach check at the ends of the coarse range, and the acquisition ends where the last lock count starts.

## 2. Changes

The changes to kfc_sequencer are listed in the following table.

| change | before | after | reason |
| --- | --- | --- | --- |
| settling wait of every count | 11 cycles | 10 cycles | the first counted sample lies 9 cycles (36 ns) after the code change, which covers the tuning-word FIFO (16 ns) and the DCO's 20 ppm point (20 ns) |
| first search count | 11-cycle wait | no wait | the start has held the same codes for 16 cycles |
| preset | straight line through the two KFINE counts | interpolated in 1 / count | the period is linear in the fine code, the frequency is not |
| word per span | constant 98304 | 384 · count at fine 28 / FCW, divided during the count at fine code 4 | overlaps the extra division with the last count |
| preset division | kfc_divider, one bit a cycle (21 cycles in CALC) | four bits a cycle (7 cycles in CALC) | shorter calculation |
| band step | waited for in CALC | taken when its divider ends | it is first needed by a hop, after lock |
| closing | at once, with the DCO still at fine code 4 | after 6 cycles on the open loop at the preset | the error starts to count with the DCO at the preset |

The KFINE minimum, the acquisition time-out of 256 cycles, the three tries before calibration failed, the lock window and the lock count are unchanged. The hop section is untouched.

The largest delay from a code change to the bank in the model was 14.0 ns at slow, 12.4 ns at tt and 12.9 ns at fast over FCW 14 to 18 (hand runs on the fits of the model-bench runs of section 3), inside the 16 ns that the wait assumes. The model's DCO follows a code at once, so the model bench cannot show a wait that is too short. The wait is therefore sized from the DCO bench's settling and not from the lock time.

The preset was 4 + (count at fine 4 - target) · 24 / KFINE codes. Because 1 / f is linear in the code, the exact form multiplies this by count at fine 28 / target. Over 20 seeds at FCW 14 to 18 on the slow fit of section 3, the preset minus the tuning word at lock was +0.19 to +0.41 codes before and -0.19 to +0.14 codes after (hand runs with a scratch print of the tuning word). In a hand run of the old sequencer on the committed slow fit file with the slow noise estimate (FCW 15, seed 16), a preset 0.40 codes high kept e at +3 for 67 cycles while the integrator walked down, and this made most of the old acquisition. Closing at once also let the DCO run at fine code 4 for about 3 cycles through the FIFO, which drove e to -11 half steps.

## 3. Results

The runs are `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml model --corner C --out build/sim-model-C` at commit 00ae122 (model, on fits of the schematic blocks). The figures before the change come from the sequencer of commit 3e21c51 built with the traced testbench and run through the bench's own cold_starts on the fit file of the same run. The worst lock time per corner is listed in the following table, against the specification's 2 µs and the 1.5 µs aim.

| corner | before, worst (FCW, seed) | after, worst (FCW, seed) | after, FCW 14 / 15 / 16 / 17 / 18 |
| --- | --- | --- | --- |
| slow | 1.926 µs (14, 2) | 1.222 µs (15, 17) | 1.210 / 1.222 / 1.142 / 1.138 / 1.218 |
| tt | 1.802 µs (18, 14) | 1.226 µs (15, 12) | 1.130 / 1.226 / 1.130 / 1.206 / 1.214 |
| fast | 1.318 µs (15, 10) | 1.202 µs (17, 4) | 1.126 / 1.134 / 1.126 / 1.202 / 1.126 |

The steps of the worst run are listed in the following table, in µs.

| step | slow before | slow after | tt before | tt after | fast before | fast after |
| --- | --- | --- | --- | --- | --- | --- |
| start | 0.086 | 0.086 | 0.082 | 0.082 | 0.078 | 0.078 |
| search | 0.564 | 0.496 | 0.564 | 0.496 | 0.564 | 0.496 |
| nearer band | 0.088 | 0.084 | 0.088 | 0.084 | 0.008 | 0.084 |
| KFINE | 0.356 | 0.348 | 0.356 | 0.348 | 0.356 | 0.348 |
| calculation | 0.084 | 0.028 | 0.084 | 0.028 | 0.084 | 0.028 |
| acquisition | 0.620 | 0.052 | 0.500 | 0.060 | 0.100 | 0.040 |
| lock count | 0.128 | 0.128 | 0.128 | 0.128 | 0.128 | 0.128 |
| total | 1.926 | 1.222 | 1.802 | 1.226 | 1.318 | 1.202 |

The 1.5 µs aim is met at every corner with 0.28 µs of margin. The noise seeds now move the lock time by at most 0.02 µs at one FCW, because the acquisition is about 10 to 15 cycles and the lock count follows the first cycle of |e| ≤ 1.

## 4. CPU time

The 100 cold starts took 6.3, 7.0 and 6.0 CPU seconds at slow, tt and fast (cpu.txt, stage cold start), about 6 s more than the five runs before. The model build took 16 to 20 s. The whole bench took 706, 566 and 500 CPU seconds.

## 5. Other checks

The logic bench (`signoff sim signoff/kelforwardclock.toml logic --corner tt --out build/sim-logic`, commit 403aebe) gave 0 failures in 89 cases, so the lock, loss-of-lock and calibration-failed cases hold with the new timing. The bring-up gave 0 failures in 8 cases at every corner. Every patch in tests/faults applies. tests/faults/sequencer_state_unreset.patch fails reset_unknowns (1 unknown output) and tests/faults/band_search_farther.patch fails logic_bench (6 failures), each run in a scratch copy at commit 00ae122. tests/faults/fine_cap_tenth.patch fails lock_time at slow, tt and fast (lock_us 10 µs, because every cold start ends in the failed state after a KFINE count under its minimum and counts as the time-out) and also fails bringup with 4 failures, in a scratch copy at commit 2cf9511 that took 442, 360 and 367 CPU seconds. A Yosys synthesis of kfc_sequencer alone gave 11994 generic cells against 10026 before. The OpenROAD flow is not built, so the timing of the four-bit divider step at 250 MHz is not checked.

## 6. Failure met: bandwidth_low at fast

The model bench at fast missed bandwidth_low with 1.952 MHz (FCW 16, 1 step of modulation, KFINE forced +2, seed 1), against 2 MHz. In the CI run at de00bd7 the lowest bandwidth at fast was 2.63 MHz, and the change touches neither the gains nor the loop in lock (the same GAIN, LOCKCFG and KFINE were read in both runs of that case).

The cause is that the bandwidth under modulation of about 1 step depends on the state in which the quantized loop meets the tones, and the bench samples one such state per case. The model runs with a fixed reference phase, and its DCO noise is small, so the lock point (the TDC slot at lock was 4 before the change and 7 or 0 after it, at FCW 16) and the integrator's state at the first tone are set by the cold start's timing. Hand runs at fast (fit of section 3, FCW 16, 1 step, KFINE +2) with a scratch reference delay of 0 to 7 slots and seeds 1 to 3 (24 runs each) gave the spread in the following table.

| sequencer | tones after lock | lowest bandwidth | mean bandwidth |
| --- | --- | --- | --- |
| commit 3e21c51 | 200 cycles | 2.57 MHz | 2.75 MHz |
| commit 403aebe | 200 cycles | 1.95 MHz | 2.66 MHz |
| commit 3e21c51 | 1000 cycles | 1.95 MHz | 2.66 MHz |
| commit 403aebe | 1000 cycles | 2.45 MHz | 2.77 MHz |

The old sequencer also falls under 2 MHz in 3 of 24 states, so the row's margin at 1 step is a property of the quantized loop, the weakness of the bandwidth between 0.6 and 1 step that the architecture describes in section 4, step 6. The lock time change did not cause it, but moved the bench onto a state under the limit. No fix was made here. The loop gains and the modulation part of the bench lie outside this change, and choosing the cold start's timing so that the bench meets a better lock point would hide the weakness. bandwidth_low at fast stays missed at commit 00ae122.
