# Loop bench: transistor run placed a step early after the phase outputs were latched

## Failing case

`signoff sim signoff/kelforwardclock.toml loop --corner slow` at 6262753 plus the divider and detector commits up to 1b96d46 (schematic, gear) stopped with "the transistor run started -0.988 steps from the lock point, outside -0.5 to 0.5". The logic read e = -1 on its first sample, as in the CI run at d067d4f, and then e = -3 for twenty cycles.

## Cause

The bench places the transistor run's first reference edge so that the aligned sample falls 0.1 step past the lock point's slot edge, using a guessed delay from the reference edge to the samplers' decision (9.9 ps at slow). The threshold sweep of the same run (`sweep_threshold` on its sweep/run.raw) read 5.50 ps, against 8.73 ps in the CI run at d067d4f, because the DCO's phase outputs now switch faster through the latch of each antiphase pair. The ring's phase at the aligned edge was 0.049 step past the slot edge at the guessed delay, as placed, so the samplers decided 4.4 ps early and took the previous slot. The fitted DCO deck and the transistor deck agreed within 0.05 ps on ph0 up to the first reference edge, so the fit was not at fault.

## Fix

The guessed delays were set from the new sweep (slow 5.5 ps, tt and fast moved by the offsets of the earlier table), and the run is placed 0.2 step past the edge instead of 0.1, which tolerates a guess 6 ps early or 9 ps late. The loop bench was not rerun at slow before the CI run that follows this change.

The latched phase outputs were taken out after the CI run at ec9c13c (doc/notes/kfc_dco-phase-buffer-threshold.md, section 7), and the guesses went back to 8.1, 9.9 and 7.1 ps. The run stays placed 0.2 step past the edge, which starts it in the lock slot for a guess up to 6 ps late or 9 ps early.
