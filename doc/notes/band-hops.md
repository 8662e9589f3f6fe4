# Band hops: bank codes on one edge and the band-step window

## 1. Bank codes

A hop sends the new coarse code and the preloaded tuning word through the tuning-word FIFO as one word. In the divided domain the word is held in `word` and `word_coarse`. The fine encoder adds the MASH offset to the integer part of `word` and registers the thermometer code on the next div_clk edge, while the coarse output was taken straight from `word_coarse`. The coarse code therefore reached the bank one divided cycle before its fine word. The bank-edge case of section 5, built alone against the code before this change, showed it: with coarse 40 to 41 and fine 16 to 10 written together, the coarse code changed on the fourth divided edge after the write and the fine code on the fifth.

kfc_core now registers the coarse code once more beside the fine encoder's register. Both registers load the preset codes while the divided domain is held, and both follow the word on every later edge, so the two codes reach the bank on the same div_clk edge. The latency from the FIFO read to the bank is the one that the fine code had before, one divided cycle after the read. The coarse code takes it too now, which adds at most one divided cycle (3.6 ns at the lowest search band) to the settling of a coarse step.

## 2. Band steps

### 2.1 Calibration

The nearer-band step of the calibration counts the found band and its neighbour over 8 reference cycles at fine code 16, and the count difference, scaled by KFINE, is the step of the transition between them. That transition is one of the two next to the chosen band. The other one is now measured as well: after the pair, the sequencer counts the band on the far side of the chosen one (the band below the pair if the pair's lower band was chosen, the band above the pair otherwise) and keeps the difference from the chosen band's count. A third divider turns it into a tuning word in the same cycles as the other two. At either end of the coarse range the far band does not exist, and both steps take the pair's value.

The difference is taken as soon as the far count ends, because `best` compares with the target of the count in use and can change once KFINE counts over 32 cycles.

The extra count costs one decision cycle, 11 settling cycles and 8 counting cycles, 80 ns of the cold start. The lock times of the logic bench's lock cases, which run every FCW from 14 to 18 once on each fit file, are listed in the following table against the code before this change (model). The figures before come from `OMP_NUM_THREADS=1 python3 benches/logic.py --groups corner` on commit 3e21c51, and those after from the logic bench run of section 5.

| fit | lock before (ns) | lock after (ns) |
| --- | --- | --- |
| tt   | 1282 to 1758 | 1370 to 1470 |
| slow | 1668 to 1810 | 1756 to 1878 |
| fast | 1258 to 1270 | 1350 to 1378 |

Every case locks 40 to 110 ns later except FCW 18 at tt, whose acquisition was 290 ns shorter. The worst case at slow rose from 1810 to 1878 ns, against the bench's 2 µs. The lock_time row of the model bench, taken over noise seeds at slow, had 0.12 µs of margin before this change and would keep about 40 ns of it until the shorter settling waits and acquisition that the lock time budget calls for (kelforwardclock architecture, section 5) are in place. The model bench was not run here.

### 2.2 Steps of transitions not yet crossed

The steps of neighbouring transitions differ by the carries of the binary coarse bank, while transitions of the same parity share the least significant bit's change. A transition that has not been crossed since calibration takes the calibrated step of its own parity, the pair's step or the far step. After each hop the step is learned from the integrator's change as before.

### 2.3 Window

The learned steps are kept for 48 transitions, 24 on either side of the chosen band (slots 0 to 47 for transitions chosen - 24 to chosen + 23). A ramp from -40 to 110 °C crosses 6 transitions at slow, 9 to 11 at tt and 16 to 21 at fast, and the calibration can take place at either end of that ramp, so the drift can run 21 transitions in one direction. The 3 further transitions on each side are margin for the supply and the spread of the fit. A hop over a transition outside the window uses the calibrated step of its parity and learns nothing. The window moves with every calibration, so a new calibration, after a loss of lock or a returning reference, clears the learned steps.

### 2.4 Flip-flops

The flip-flop count of kfc_top from a Yosys generic synthesis is given in the following table. The command was run from the tree root with Yosys 0.69.

```
yosys -p "read_slang $(echo rtl/*.sv) --top kfc_top; synth -top kfc_top -flatten; stat"
```

| tree | flip-flops | cells |
| --- | --- | --- |
| before, commit 3e21c51 (127 transitions) | 2648 | 13731 |
| after, commit 9a1b88d (48 transitions) | 1745 | 10985 |

The table and its valid bits fell from 1651 to 624 flip-flops. The far count, its divider, the far step and the coarse register of section 1 take about 125 of the saving back.

## 3. Hop excursion

The ramp of the logic bench runs a band DCO whose steps alternate between 10 and 13 fine codes at 6.98 MHz a code, from -40 to 110 °C over 300 µs and back. The worst phase excursion after a hop is given in the following table, split into the first crossing of each transition and the later ones (model, ramp group on the tt fit file). The first- and later-crossing figures come from the bench's hop list, which gives each hop to 0.1 step.

| tree | first crossing (steps) | later crossings (steps) | worst (steps) | hops |
| --- | --- | --- | --- | --- |
| before, commit 3e21c51 | 9.9 | 1.7 | 9.89 | 13 |
| after, commit 9a1b88d | 1.3 | 1.1 | 1.26 | 13 |

Before the change the first crossings of the transitions whose step differs from the calibrated one moved the phase by 9.7 to 9.9 steps, and all other hops by 1.3 to 1.8 steps. After it no hop exceeded 1.3 steps, and the later crossings of the learned transitions, which no longer see the coarse code a divided cycle early, gave 0.3 to 1.1 steps.

The figures before the change come from `OMP_NUM_THREADS=1 python3 benches/logic.py --groups ramp --fits tt` on commit 3e21c51, and those after it from `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml logic --corner tt --out build/sim-logic` on commit 9a1b88d. The bench prints `hop_excursion_steps`, `hop_first_crossing_steps` and `hop_later_crossing_steps`.

## 4. Band search that fails

The bring-up runner keeps its FCW cases (13 ends in band below and 19 in band above, both from the range check after 104 ns). Its new cases run on a fit file that sw/bringup.py writes beside the runner from the corner's own fit file, with the DCO period scaled so that code 0 at fine code 4, the fastest setting that the band search tries, runs at 3.15 GHz, 10% under the target of FCW 14. The runner takes the file with `+reach` and runs only these cases on it. The binary search clears every bit down to code 0, the nearer-band step counts codes 0 and 1, and the count of code 0 at fine code 4 ends the search with band above.

| case | fit | result at tt |
| --- | --- | --- |
| ring too slow, FCW 14 ends its band search in band above | fit_tt.txt, period scaled by 2.226 | -1 (band above) after 844 ns |
| ring too slow, FCW 18 ends its band search in band above | same | -1 (band above) after 844 ns |

A ring too fast for the target was not made into a case. The fitted models of the divider and the TDC are not measured above the ring's range, and a ring fast enough to miss FCW 18 at code 127 and fine code 28 would start at about 8 GHz at the mid-scale code.

## 5. Cases and runs

The new logic bench case runs kfc_core with its loop open, so that the preset codes travel through the FIFO as a hop's word does, and records the divided edge on which each code reaches its new value.

| case | group | result |
| --- | --- | --- |
| coarse 40 to 41 and fine 16 to 10 on one div_clk edge | cases | both on the fifth divided edge after the write |

The following runs were made on commit 9a1b88d.

| run | result |
| --- | --- |
| `make all` | built |
| `python3 -m pytest -q -p no:cacheprovider tests` | 619 passed in 168 s |
| logic bench at tt (command of section 3) | 0 failures of 90 cases, 209 CPU seconds |
| bring-up on fit_tt.txt (`python3 sw/bringup.py tests/cases/fit_tt.txt`) | 0 failures of 10 cases |
| bring-up on fit_slow.txt and fit_fast.txt (`bringup.run`, as the model bench calls it) | 0 failures of 10 cases each, lock at FCW 14 to 18 after 1824 to 1884 ns at slow |
| reset bench at tt | 0 unknown outputs |
| fault band_search_farther on a scratch clone, logic bench at tt | logic_bench missed, 5 failures |
| fault sequencer_state_unreset on a scratch clone, reset bench at tt | reset_unknowns missed, 1 unknown output |

Every patch in tests/faults applies to the tree (`git apply --check` in a scratch clone). The model bench, which runs the bring-up at every corner and measures the lock time over noise seeds, was not run here, and neither was the loop bench, whose co-simulated runs hold the coarse code fixed.

## 6. Failures met

The first build of the far count gave 38.6 steps on the first crossing of every other transition. The far difference was formed in CALC from `best_count`, and by then KFINE had switched the count target to 32 cycles, which made `best` the other band of the pair. The difference is now taken at the end of the far count.
