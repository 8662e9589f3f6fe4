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
