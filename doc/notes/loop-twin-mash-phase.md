# Loop bench: the step twin misses the transistor run by the MASH dither

The row model_agreement compares the step twin (model/step_twin.py) with the transistor run of the loop bench cycle by cycle after the one-step move of REF. With the preset fit and the preset figure of doc/notes/loop-preset-offset.md, a run of the bench at slow (signoff sim of the bench loop at slow, schematic) met every other loop row and gave 20.1% against the limit of 20%.

| run | tt | slow | fast |
|-----|----|------|------|
| CI run at 1c5b59a | 19.4% | no figure (preset fit) | 13.0% |
| signoff sim at slow, preset fit with the logic running | | 20.1% | |

Cause: the largest gaps follow the fine bank's dither, not the loop's response. In the slow run the bank's mean code in each reference cycle sat up to 0.51 codes above or below the tuning word, and a code moves the phase by 0.22 steps a cycle, so the dither alone walks the transistor ring's phase by up to 0.08 steps off its mean within a few cycles. The twin runs the same MASH on the same word, but its modulator starts from reset at another point of the reference timeline, so its pattern is out of step with the transistor run's. The two patterns then add, and the gap changes from cycle to cycle correlate with the bank code's departure from the word (coefficient 0.47 for the same cycle, -0.52 for the cycle before). The largest gap, 0.20 steps, comes 15 cycles after the move, where both phases have settled to within half a step of each other's mean.

Next step: start the twin's MASH in step with the transistor run. The bank code before the first correction gives the modulator's index at the aligned REF edge (the word is constant there, so the pattern of codes fixes the index), and the decoded phase gives the REF edge's place in the divided period. The twin would place its first edge at the same place and load the same modulator state. This is a change of the twin's testbench (model/kfc_twin_tb.sv) and of the bench's measurement, and it has not been made yet.
