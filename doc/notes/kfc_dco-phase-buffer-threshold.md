# kfc_dco: phase duty set by the ring pair's crossing

Each antiphase pair of phase outputs (ph0 and ph4, ph1 and ph5, and so on) is now held by two cross-coupled inverters (NLP*, NLN*) as strong as the phase buffers. A pair switches when its two buffer inputs cross, which is where ring<k> and ring<k+4> cross, and the duty at that level is exactly half a period. The eight buffers and latches are identical and every phase keeps the same load. The ring nodes see the same buffer gates as before.

## 1. Failing case

At the slow corner (ss, 0.665 V, 110 °C, passives +15%), coarse 5 and fine 21 (4.315 GHz), every phase had 53.05 to 53.06% duty at vdd/2, with the 1 fF of routing on each output. Over the range ends and the three corners the duty was 52.2 to 54.7%, so the duty trim of kfc_iqbuf had to remove up to 4.7% before any mismatch.

## 2. Cause

The ring runs on the starved rail vring (0.620 to 0.625 V at slow), and the pull-up through the header is its slower edge. ring<k> and ring<k+4> therefore cross below the middle of their swing, at 267 mV at slow and tt near 4.3 GHz against half of vring at 311 and 328 mV. At half of vring ring4 is low for 52.1% (slow) and 52.7% (tt) of the period, and the balanced buffers on vdd switched higher still, near vdd/2. Most of the error thus came from the ring's waveform and the smaller part from the buffer threshold. The crossing level also moves with the code, from 217 to 271 mV at slow and from 234 to 284 mV at tt between the lowest and the highest frequency, so no fixed threshold meets it at every code.

## 3. Attempts

The first attempt kept the single inverters and skewed them, with 12 fins in total so that the ring load stayed the same. The following table lists the duty of ph0 to ph7 for each split of pull-up and pull-down fins.

| buffer fins (P, N) | tt, 28, 16 (4.35 GHz) | tt, 0, 0 (7.01 GHz) | tt, 127, 32 (1.86 GHz) | slow, 5, 21 (4.32 GHz) | slow, 0, 0 (5.07 GHz) | slow, 127, 32 (1.11 GHz) |
| --- | --- | --- | --- | --- | --- | --- |
| 6, 6 (before) | 53.23% | 52.55% | 54.17% | 53.06% | 52.83% | 54.69% |
| 4, 8 | 51.34% | | | | | |
| 3, 9 | 50.07% | 48.56% | 51.86% | 48.85% | 48.30% | 52.08% |
| 2, 10 | 48.08% | | | | | |

The 3, 9 split centres tt near 4.3 GHz but spreads the duty over 3.3% at tt and 3.8% at slow, because the weak pull-up delays every rising phase edge by a fixed time, a larger share of the period at the top of the range, while the crossing level falls at the bottom. The skew was dropped.

The second attempt latched each output pair, first with inverters of half the buffer size (3 fins each side), which gave 50.95% at tt, coarse 28, fine 16 and 50.85% at tt, coarse 0, fine 0. With the latch as strong as the buffers the error fell below 0.15% at every case, which is the present design (section 4).

## 4. Results

The following table compares the block before and after the change at a code near 4.3 GHz and at both range ends of each corner. The duty is the range over ph0 to ph7 at vdd/2, the frequency is that of the present block, and the crossing is the level at which ring0 and ring4 cross. The power is that of kfc_dco alone, with its dummies but without the bench loads.

| corner | coarse, fine | frequency | ring pair crossing | duty before | duty after | DCO power before / after |
| --- | --- | --- | --- | --- | --- | --- |
| slow | 5, 21 | 4.316 GHz | 267 mV | 53.05 to 53.06% | 49.97 to 49.98% | 2.39 / 2.45 mW |
| slow | 0, 0 | 5.074 GHz | 271 mV | 52.81 to 52.83% | 49.89 to 49.92% | 2.37 / 2.43 mW |
| slow | 127, 32 | 1.106 GHz | 217 mV | 54.69% | 50.08% | 2.29 / 2.33 mW |
| tt | 28, 16 | 4.351 GHz | 267 mV | 53.23% | 50.02 to 50.03% | 3.94 / 4.02 mW |
| tt | 0, 0 | 7.013 GHz | 284 mV | 52.54 to 52.55% | 49.92 to 49.93% | 3.92 / 4.02 mW |
| tt | 127, 32 | 1.864 GHz | 234 mV | 54.17% | 50.06% | 3.83 / 3.89 mW |
| fast | 78, 16 | 4.282 GHz | 277 mV | 53.03 to 53.04% | 50.04 to 50.05% | 6.65 / 6.76 mW |
| fast | 0, 0 | 9.324 GHz | 303 mV | 52.16% | 49.94 to 49.98% | 6.71 / 6.87 mW |
| fast | 127, 32 | 3.176 GHz | 268 mV | 53.29% | 50.04 to 50.06% | 6.58 / 6.67 mW |

Every phase is now within 49.89 to 50.08%. The latch speeds the ring up by 49 to 394 ppm, because the buffers' gate-to-drain charge changes with the sharper output edges, and it costs 40 to 160 µW. At tt the block draws 4.02 mW near 4.35 GHz and 7.01 GHz, against the 4 mW budget at 4.5 GHz in section 3 of the architecture, so the budget is exceeded by about 0.5%. The bench rows of the DCO at slow still hold with margin (section 5).

In the same runs the nodes of an open coarse switch (c6, below coarse 64) swung from -92 to 538 mV at slow, -99 to 574 mV at tt and -103 to 603 mV at fast, so that switch is in weak inversion at the bottom of each swing. The nodes of an open fine switch (f31, below fine 32) stayed between 103 and 366 mV. These figures replace the earlier claim that an open switch stays off over its whole swing.

## 5. DCO bench at slow

The DCO bench was run once on the present block with `OMP_NUM_THREADS=2 signoff sim signoff/kelforwardclock.toml dco --corner slow --out build/sim-dco-slow` (commit 2fce574, schematic). Every dco row was met. The following table sets its figures beside the CI run at d067d4f.

| figure | limit | slow, wire 1 | slow, wire 2 | CI run at d067d4f, slow, wire 1 / 2 |
| --- | --- | --- | --- | --- |
| lowest frequency | at most 3.5 GHz | 1.106 GHz | 1.103 GHz | |
| highest frequency | at least 4.5 GHz | 5.069 GHz | 4.931 GHz | |
| smallest band overlap | at least 25% | 46.4% | 36.5% | 46.3 / 35.6% |
| largest coarse step | at most 18 codes | 12.87 codes | 15.24 codes | 12.9 / 15.5 codes |
| drift after a start | at most 20 ppm | 16.63 ppm | 8.38 ppm | 15.9 / 8.3 ppm |
| eight-phase start-up | 1 | 1 | 1 | |
| CPU time | | 726 s | 674 s | |

The drift at wire 1 is the supply-ramp case and rose by 0.7 ppm, about the 0.6 ppm by which the bench's 4 ps figure moves with the device order alone (note "DCO bench: CPU time of the drift and dither runs"). The margin to 20 ppm is 3.4 ppm. The bench was not run at tt or fast.

## 6. Runs

Every duty figure comes from hand runs of benches/dco_duty_dev.sp on the schematic (trap, 1 ps step, `ngspice -b` with the header of benches/corners for the corner named), with the codes set in the deck. The "before" rows ran the deck of commit 4b22208 on kfc_dco.sp of commit 0320b2b and the "after" rows on kfc_dco.sp of commit 3f6fac1. The attempts of section 3 ran an earlier state of the same deck, with the same circuit, on kfc_dco.sp of 0320b2b with the buffer and latch sizes changed by hand. The deck measures one period from the first rise after 5 ns, which is long enough for the duty but not for the frequency to settle to the ppm.

## 7. Latch taken out after the CI run

The clean-clone CI run at ec9c13c stopped the loop bench at tt. Its fit deck at coarse 60 and fine 16 (benches/loop_fit.sp, gear, the DCO with every load of kfc_analog) ended with "Timestep too small" at its initial time point, every branch current NaN, while the same deck ran at slow and fast and in the hand run of the loop bench at slow. The fit deck presets the ring nodes with .ic, and the latched antiphase pairs add a bistable node pair to that operating point. The same deck also held the divider's keepers of that commit (doc/notes/kfc_div8-keepers.md, section 8), so the cause was not traced to one block. The latch was taken out at 8c7f52b, so the phase outputs have the duty of section 2 again (52.98% at slow), and the finding stands in signoff/pending (phase-duty). The comment corrections of section 4 and the phase routing of V14 stay.

## 8. Latch restored and the loop deck gate

The latch of section 4 was put back into kfc_dco at commit 3737552, with the text of c5a91c9, which already held the comment corrections of section 4. The CI failure of section 7 was traced to the divider keepers of that commit and not to the latch (section 8.2). The loop deck gate then passed at tt but stopped the transistor deck at its initial time point at slow (section 8.3), and no guess on the DCO nodes cured that (section 8.4). The latch was therefore taken out again (section 8.5).

### 8.1 Duty

The duty runs were repeated on the restored block with benches/dco_duty_dev.sp as in section 6 (trap, 1 ps step, `ngspice -b` with the corner's header, codes set in the deck, schematic, commit 3737552). The following table lists their results.

| corner | coarse, fine | frequency | ring pair crossing | duty of ph0 to ph7 | DCO power | CPU time |
| --- | --- | --- | --- | --- | --- | --- |
| slow | 5, 21 | 4.316 GHz | 267 mV | 49.97 to 49.98% | 2.45 mW | 115 s |
| slow | 0, 0 | 5.074 GHz | 271 mV | 49.89 to 49.92% | 2.43 mW | 119 s |
| slow | 127, 32 | 1.106 GHz | 217 mV | 50.08% | 2.33 mW | 107 s |
| tt | 60, 16 | 3.050 GHz | 251 mV | 50.05 to 50.06% | 3.97 mW | 122 s |

The slow rows repeat section 4 to the last digit shown. The tt row is at the code of the loop's fit deck that stopped in the CI run.

### 8.2 Cause of the CI failure at tt

The fit deck of the tt gate run at coarse 60 and fine 16 (benches/loop_fit.sp as filled by the loop bench, gear, rshunt 1 Gohm) was run by hand with `ngspice -b` on the same netlist except for kfc_div8, which was taken from ec9c13c. The following table lists the outcome of each combination.

| kfc_div8 | kfc_dco | outcome | CPU time |
| --- | --- | --- | --- |
| 3737552 (no keepers) | latched | ran to its stop time (gate run of section 8.3) | |
| ec9c13c (keepers) | latched | gmin and source stepping failed, "Timestep too small" at the initial time point, every branch current NaN | 18 s |
| ec9c13c (keepers) | without latch | the same failure | 22 s |

The keepers alone reproduce the failure of the CI run at ec9c13c, and the latch alone does not. In the deck that ran, the operating point resolves every latched pair in the direction that the ring's .ic sets (ph0 to ph3 at 0.699 to 0.700 V and ph4 to ph7 at 0 to 0.8 mV, tt). Every deck of the gate at tt found its operating point only by source stepping after gmin stepping had failed. The same fit deck stopped at 50 ps did so with and without the latch (7 and 8 s of CPU), so that is not caused by the latch.

### 8.3 Loop deck gate

The corners were run with `KFC_LOOP_FULL=1 KFC_LOOP_CYCLES=3 OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner CORNER --out build/gate-CORNER` on commit 3737552 (schematic, gear). The following table lists the outcome and the CPU time from the bench's figures.

| corner | fit decks | transistor deck | fit CPU | transistor CPU | total CPU |
| --- | --- | --- | --- | --- | --- |
| tt | 7 runs, every one finished | operating point by source stepping, transient to 35.2 ns, samples printed | 503 s | 937 s | 1440 s |
| slow | 7 runs, every one finished | placement run (benches/loop.sp): gmin and source stepping failed, "Timestep too small" at the initial time point, every node NaN | not printed | not printed | about 640 s (wall time on one core) |
| fast | 7 runs, every one finished | operating point by source stepping, transient run, samples printed | 515 s | 956 s | 1471 s |

At tt the bench stopped after the transient on a run too short for its response figures, as expected of three cycles. It printed "no response of the ring could be judged (4 cycles before, 0 after, 5 quiet, change nan kHz against a floor of nan kHz)", so correction_sign read 1 and model_agreement and tdc_load were not measured. The rows lock, lock_tt, lock_quarter_step (4 cycles) and count (0) were met. The run started 1.54 steps (69.4°) from the lock point with e(0) = 3, inside the accepted 1.2 to 1.75 steps. Its fitted sampling delay of 3.5 ps lies 4.6 ps before the bench's guess of 8.1 ps, which is within the 6 ps by which a late guess still starts the run in its lock slot, so the guess was left as it is. The fit rests on three cycles only.

The fast run stopped at the same point as the tt run, with the same message and the same rows met and not measured. It started 1.50 steps (67.3°) from the lock point with e(0) = 3, and its fitted sampling delay was 4.1 ps against the guess of 7.1 ps.

At slow the bench ended with "place: ngspice exited 1" and printed no CPU figure, so the table gives the wall time from its start to the last log, 23:35 to 23:46 UTC. Its fit decks ran at coarse 8 to 60.

After the latch was taken out again (section 8.5), the same gate command was run at slow on commit 4eee8fb with `--out build/gate-slow-unlatched`. Its fit decks finished, the transistor deck found its operating point by source stepping and ran, and the bench stopped with the same message as at tt. The rows lock, lock_tt, lock_quarter_step (4 cycles) and count (0) were met, the run started 1.44 steps (64.7°) from the lock point, the fitted sampling delay was 8.75 ps against the guess of 9.9 ps, and the bench used 448 s of CPU for the fits, 857 s for the transistor decks and 1305 s in all. The unlatched block was not run through the gate at tt or fast here.

### 8.4 Slow operating point

The placement deck of the slow gate run was run by hand with `ngspice -b` and its stop time cut to 50 ps, which is enough to show whether the operating point is found. The following table lists each variant. The TDC guesses are the deck's own .nodeset lines on phd, stb and srb.

| variant | outcome | CPU time |
| --- | --- | --- |
| as in the gate (latched) | gmin and source stepping failed, "Timestep too small" | 23 s |
| without the latch | operating point by source stepping, ran | 13 s |
| latched, .nodeset ph0 to ph3 at vdd and ph4 to ph7 at 0 | failed as in the gate | 31 s |
| the same and .nodeset ring1 to ring3 at 0.62 V, ring5 to ring7 and vring at 0 and 0.62 V | failed as in the gate | 34 s |
| latched, .ic ph0 to ph3 at vdd and ph4 to ph7 at 0 (in place of the .nodeset) | failed as in the gate | 37 s |
| the same and .ic on every other ring node (ring1 to ring3 at 0.62 V, ring5 to ring7 at 0) | failed as in the gate | 30 s |
| latched, kfc_dcd left empty | failed as in the gate | 25 s |
| latched, TDC guesses on phd reversed to match the phases | failed as in the gate | 27 s |
| latched, without the ring's .ic | operating point by source stepping, ran | 19 s |
| latched, kfc_tdc cut down to the input stage of the fit deck | failed as in the gate | 18 s |
| latched, kfc_tdc cut down as above and kfc_dcd left empty | failed as in the gate | 23 s |
| the same, and the logic held in reset with grounded TDC inputs as in the fit deck | failed as in the gate | 19 s |
| latched, the latch devices moved to the end of kfc_dco | failed as in the gate | 27 s |

The phase pairs are therefore not left at their metastable point. Holding every ring node and every phase at the state that the ring's .ic implies still fails, so no .nodeset on DCO nodes can cure it. The failure needs the latch and the ring's .ic together. The variant with the logic held in reset differs from the fit deck, which found its operating point at slow with the latch, mainly in the hierarchy of kfc_analog, the loads that kfc_analog puts on the TDC and detector outputs and the detector's missing input stages, and it still failed. The search at slow thus appears to be close to failing without the latch. Note that the TDC guesses of benches/loop.sp (phd0 to phd3 low, phd4 to phd7 high) are the reverse of the phases that the ring's .ic sets, with or without the latch (ph0 to ph3 at 0.658 to 0.665 V without it). The cause inside the operating point search was not found.

### 8.5 Outcome

The latch does not pass the loop deck gate at slow, so it was taken out again and kfc_dco is back to the unlatched block of 4ac553a. The phase duty of section 2 (52.98% at slow) stands, with its finding in signoff/pending (phase-duty). A circuit that keeps the latch's duty must first pass the transistor deck's operating point at slow with the ring's .ic.

The DCO bench at slow was started after the tt gate run and stopped, unfinished, when the slow gate failed, so it gave no figures. It was not run on the unlatched block, which is the block of the CI run at 8c7f52b.
