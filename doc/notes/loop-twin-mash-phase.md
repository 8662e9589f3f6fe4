# Loop bench: the step twin missed the transistor run by the MASH dither

The row model_agreement compares the step twin (model/step_twin.py) with the transistor run of the loop bench cycle by cycle after the one-step move of REF. With the preset fit and the preset figure of doc/notes/loop-preset-offset.md, a run of the bench at slow (signoff sim of the bench loop at slow, schematic) met every other loop row and gave 20.1% against the limit of 20%. The CI run at 1c5b59a had given 19.4% at tt and 13.0% at fast.

Cause: the largest gaps followed the fine bank's dither, not the loop's response. In the slow run the bank's mean code in each reference cycle sat up to 0.51 codes above or below the tuning word, and a code moves the phase by 0.22 steps a cycle, so the dither alone walks the ring's phase by up to 0.08 steps off its mean within a few cycles. The twin ran the same MASH on the same word, but its modulator left reset at another point of the reference timeline, so its pattern was out of step with the transistor run's, and the two patterns added. The gap's change from cycle to cycle correlated with the bank code's departure from the word (coefficient 0.47 for the same cycle, -0.52 for the cycle before).

Fix: the twin starts its MASH in step with the transistor run. Before the first correction the word is the preset, so the bank's code in each divided period since reset follows the modulator's pattern from its start. The bench reads those codes from the transistor run's bank inputs, finds the number of updates that the modulator had made by the first decoded REF edge (it must fit the pattern and agree with the count of divided edges after reset release, two of which the reset synchroniser takes), and reads the edge's place in the divided period from the decoded phase. The twin's testbench moves its first edge by whole slots to the same place and loads the modulator and the fine register with the state after that many updates. A first attempt moved the edge by the slot time instead of counting slots, which put the start 0.22 steps off because the dithered ring's slots differ in length.

Results, with the twin run again on the saved waveforms of each run (schematic against model):

| run | before | after |
|-----|--------|-------|
| signoff sim of the bench loop at slow | 20.1% | 1.9% |
| CI run at 1c5b59a, tt | 19.4% | 7.6% |
| CI run at 1c5b59a, fast | 13.0% | 1.9% |

At tt the rest of the gap grows evenly over the run, as a ring 27 ppm above its fit would make it. In the twin's bank-code check the codes of the periods after the first edge matched the transistor run's (14, 15, 11, 16, 12, 15, 12, 16, 12, 14 at slow). A twin with half or twice the loop gains still leaves the nominal trajectory by more than 20% of the step (tests/test_step_twin.py), so the row can still fail.
