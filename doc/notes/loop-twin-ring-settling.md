# Loop bench: step twin held at the fit while the ring still settles

## Failing case

The clean-clone CI run at 4ac553a missed model_agreement at slow with 20.17% against 20%, while every other loop row was met at every corner. `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner slow` at cd9eef8 (schematic, gear, the same circuits) gave exactly the same figure. Its transistor run started at -0.231 step (e = -1), met the count and sign checks, and put the ring 14.1 ppm off the fit at the preset word.

## Cause

The gap between the twin and the run grew by about 0.009 step a cycle from the move on, to 0.131 step at the last cycle and 0.202 step at cycle 20. After the move e stayed at -3 for four cycles and then at -1 in both, so both loops applied the same corrections, and a gap that grows linearly can only come from the rings' own frequencies. The transistor ring, referred to the preset word through the bank's applied code and the fitted step, was measured for each reference cycle of the same run (the table below). It starts 151 ppm below the fit and settles for about 35 ns, past the preset window (11 to 27 ns), to 60 to 127 ppm above the fit. The cycle-to-cycle spread follows the bank's code, 13.7 or 14.0, so part of it is the step of single cells against the fitted mean step.

| cycles | time, ns | referred ring against the fit |
|--------|----------|-------------------------------|
| 0 | 7 to 11 | -151 ppm |
| 1 to 4 | 11 to 27 | -36 to +55 ppm |
| 5 to 21, compared | 27 to 95 | +60 to +127 ppm, mean +85.7 ppm |

A twin held at the fit therefore drifts off the run by about 86 ppm, 0.011 step a cycle at FCW 16, whatever its gains. The preset fit's note (doc/notes/loop-fit-dco-deck.md, section 6) had already recorded that the ring drifts up after the preset window at slow.

## Fix

The twin now runs at the transistor ring's own frequency over the compared cycles, referred to the preset word in the same way as the preset figure (`compared_ring` in benches/loop.py), with the fit's step and band. The bench prints that frequency against the fit as twin_ring_ppm. The correction is one number for the whole comparison, so a loop whose gains differ still leaves the twin's trajectory. The transistor run's start must also lie in [-0.5, 0) step, where the move takes e to -3 (design review, finding V5).

The agreement was computed again from the saved files of the slow run above, with the twin of this fix and the gains of the bench, and with both gains halved and doubled (schematic, transistor run and sweep of that run).

| twin | agreement |
|------|-----------|
| held at the fit (before) | 20.17% |
| at the ring over the compared cycles | 3.57% |
| the same, half the gains | 31.15% |
| the same, twice the gains | 57.92% |

tests/test_loop_runs.py checks the referred ring on a run of known frequency, the pinned fit, the accepted start range, and that half and twice the gain miss the limit from both ends of that range at the gains of each corner's KFINE (bang-bang loop with the bench's delay).

## Not done

The ring's settling after the .ic start was not removed from the transistor run, which would need its bank switch nodes preset at their running levels or a longer run. The tt and fast corners were not run again with the fix.
