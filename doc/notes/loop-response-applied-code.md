# Loop bench: the response check judged the ring against the tuning word

The bench run at tt in doc/notes/loop-two-run-route.md gave one response error (loop.sign_errors 1). It fell in the window after the reference move, where e = -3 for three cycles raised the tuning word by 0.46 codes while the ring ran 193 kHz faster instead of slower.

Cause: the check compared the ring's frequency change with the change of the tuning word. The fine bank takes a new MASH output at every divided clock edge, so over three reference cycles the dither is as large as that step. The bank's mean applied code over the two compared windows (cycles 5 to 7 and 8 to 10) was 22.25 and 22.19, so it fell by 0.06 codes and the ring rightly rose. The ring followed the bank throughout.

Fix: loop.response_errors now judges the ring against the bank's applied code. The transistor run saves the 32 fine-bank inputs, and loop_metrics.applied_codes takes their time-averaged count over each reference cycle. A bit that leaves the rails or sits between 10 and 90 % of the supply for more than 5 % of a cycle fails the bench, as does a missing bit. The windows are still chosen by a word step of 0.3 codes or more and moved on by the loop delay of three cycles. Over the same windows the ring must change by -KFINE times the change of the applied code, with KFINE the fine step of the clocked fit.

The decision depends on the run's own frequency noise. It is the residual of a least-squares fit of the cycle frequencies to the applied code and a linear drift, and the noise of a difference of two three-cycle means is that residual times sqrt(2/3). Each window is then handled as follows.

| case | condition | error when |
|------|-----------|------------|
| judged | expected change at least 4 times the noise of the difference | the ring moves the expected way by less than half the expected change |
| held | expected change smaller than that | the ring moves more than 4 times that noise away from the expected change |
| run | windows taken, none judged | one error, because the run then shows no response |

A reversed or unresponsive ring is therefore caught in every judged window, and a held window is still checked.

The saved run was measured again with the new check from its log and waveforms, with no new simulation (schematic, tt). The residual was 39.2 kHz a cycle, which puts the judging limit at 128 kHz, and all three windows were judged. The following table lists them.

| windows (cycles) | word step (codes) | applied step (codes) | expected (kHz) | measured (kHz) |
|------------------|-------------------|----------------------|----------------|----------------|
| 4 to 6, 7 to 9 | +0.306 | +0.426 | -1702 | -1753 |
| 5 to 7, 8 to 10 | +0.458 | -0.060 | +239 | +193 |
| 8 to 10, 11 to 13 | -0.423 | -0.212 | +846 | +835 |

loop.response_errors and loop.sign_errors are now 0. None of the other figures of that run moved.
