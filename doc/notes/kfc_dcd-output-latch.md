# kfc_dcd: decision lost at the start of precharge

## 1. Design

Each lane of kfc_dcd ends in a StrongARM stage whose two sense nodes, latch_plus and latch_minus, are precharged to vdd while cmp_clk is low. A latch of two NAND gates (eight devices a lane, as in kfc_tdc) drives cmp from these nodes. cmp is set high as latch_plus falls and low as latch_minus falls, and it keeps the last decision while both nodes are precharged. The latch output cmp_b carries a 0.5 fF copy of the logic input on cmp, so the two sense nodes see equal loads. cmp therefore changes only in the evaluation phase and is valid from a few tens of picoseconds after the rise of cmp_clk until the next rise.

## 2. Failing case

kfc_duty_trim samples cmp_i and cmp_q on the clock edge that lowers cmp_clk. In the previous netlist cmp was itself the StrongARM's sense node, so it was pulled back to vdd as soon as cmp_clk fell (the present stage, with precharge devices of the same size, is back at 90% of the supply 23 ps after the fall at slow). A low decision was then read correctly only because the d_cosim bridge delays the fall of cmp_clk against the logic's sampling edge. The previous development testbench looked at cmp only during evaluation (at 29.9 ns and 39.9 ns), so it could not show the loss.

## 3. Fix

The NAND latch was added after the StrongARM stage, and the former sense node cmp was renamed latch_minus. The dummy capacitor that balanced cmp's logic load on latch_plus was moved to cmp_b. benches/dcd_dev.sp now checks that cmp_i and cmp_q stay within 10% of their rail from 1 ns after each decision to the next rising edge of cmp_clk and, for the last decision, to the end of the run (20 ns of precharge). It also measures the decision time (cmp_clk at half supply to the falling sense node at half supply) and the precharge time (cmp_clk falling at half supply to the lower sense node back at 90% of the supply).

## 4. Results

The figures come from the schematic, running ngspice -b on benches/dcd_dev.sp at commit c43e17e, with the corner header of benches/corners included in place of the tt header and .param centre set as listed. Both lanes then sit 0.2% of duty either side of the flip point (dcd.straddle = 1). They are listed in the following table.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| centre (source duty) | 0.4957 | 0.4917 | 0.4979 |
| lane duties at clk_i and clk_q | 49.68%, 50.08% | 49.57%, 49.96% | 49.73%, 50.13% |
| decisions correct in both chop states | 4 of 4 | 4 of 4 | 4 of 4 |
| decisions held through precharge | 4 of 4 | 4 of 4 | 4 of 4 |
| decision time | 27 ps | 35 ps | 21 ps |
| precharge time | 16 ps | 23 ps | 12 ps |

The previous netlist was not run through the new hold check. A copy of the present testbench with the probes moved to the previous node names stopped at slow with a failed operating point (timestep too small), and it was not pursued, so this note gives no measured before figure for the hold. The loss follows from the previous netlist itself, in which the precharge devices drove cmp directly.

The netlist comments had said that the comparator decided in under 0.1 ns and took 5 ns to precharge. They now give the slow-corner figures of the table.

## 5. Top level

The loop deck holds cmp_clk low, so the latch of each lane never evaluates there and powers up in whichever state the operating point gives. The duty trim does not read cmp in those runs. A stand-in or model of kfc_dcd whose outputs return high while cmp_clk is low no longer matches the block.

## Taken out after the CI run

The output latch left the design with the rest of this detector at 818a613, after the four-fin chopper switches of the same block stopped the loop's transistor run at its first time point in the CI run at 8c7f52b (doc/notes/kfc_dcd-input-offset.md, section 11). The race of the trim logic's sampling edge is open again in signoff/pending.

## 6. Output latch on the single-pair comparator

The latch of section 1 was added again at 565a1b5, this time to the single-pair comparator of 818a613 (one 2-fin input device a side, 2-fin cross-coupled pairs, 4-fin tail, 1-fin chopper switches). The input pair and the switches are not split, so the block grows by the eight latch devices a lane only, from 40 to 56 devices. The former sense node cmp is again latch_minus. Each sense node drives the 1-fin set PMOS and the lower 2-fin NMOS of its own gate, as in c43e17e, so latch_plus and latch_minus carry equal loads, and the 0.5 fF copy of the logic input sits on cmp_b.

### 6.1 Development testbench

The figures of the following table come from the schematic, running `ngspice -b` on benches/dcd_dev.sp at commit 565a1b5 with the corner header of benches/corners included in place of the tt header and .param centre as listed (the centres of section 4). Both lanes then straddle the flip point (dcd.straddle = 1). The error after chopping is interpolated from the filter outputs, so it leaves out the comparator's own offset.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| centre (source duty) | 0.4957 | 0.4917 | 0.4979 |
| lane duties at clk_i and clk_q | 49.68%, 50.08% | 49.57%, 49.96% | 49.73%, 50.13% |
| decisions correct in both chop states | 4 of 4 | 4 of 4 | 4 of 4 |
| decisions held through precharge | 4 of 4 | 4 of 4 | 4 of 4 |
| decision time | 44 ps | 60 ps | 30 ps |
| precharge time, sense nodes | 13 ps | 18 ps | 10 ps |
| precharge time, drains | 10 ps | 15 ps | 7 ps |
| settling to 10% of a 0.4% step | 6.84 ns | 8.61 ns | 5.06 ns |
| power | 7.75 µW | 6.22 µW | 9.91 µW |
| error after chopping | -0.134% | -0.217% | -0.071% |
| gain | 6.98 mV/% | 6.76 mV/% | 7.38 mV/% |
| CPU time | 124 s | 153 s | 139 s |

The decision takes 1.4 to 1.7 times as long as with the 16-instance comparator of section 4, which had twice the tail, and stays far inside the 5 ns evaluation phase. Settling and the error after chopping are those of the single-pair detector without the latch (8.61 ns and -0.244% at slow, in kfc_dcd: comparator offset under per-instance mismatch, section 3), because the latch sits after the comparator.

### 6.2 Trim with the logic

`OMP_NUM_THREADS=1 make duty-dev CORNER=slow SEEDS=2` ran at commit 5a778db on the schematic (kfc_dcd as at 565a1b5) at a native duty of 50%. Both trims finished in twelve decisions, and the script's verdict was met. The codes and the residual duty errors are listed in the following table.

| seed | si | wi | ri | sq | wq | rq | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 40 | 20 | 30 | 44 | 23 | 34 | +0.109% | -0.089% | 536 s |
| 2 | 40 | 26 | 33 | 27 | 43 | 35 | -0.921% | -0.328% | 462 s |

The worst residual is -0.921% (seed 2, clk_i). It is within the script's 1% but above the 0.3% that the architecture gives the detector, as with the single pair before (kfc_dcd: comparator offset under per-instance mismatch, section 10). Seeds 3 to 8 were not run.

### 6.3 Offset over mismatch seeds

`python3 benches/dcd_offset.py --corner slow` ran on the schematic at commit 5a778db with seeds 1, 2 and 3, one process at a time (`--seeds 1`, `--seeds 2 3` and `--seeds 3`). Each seed stopped the script with a threshold outside the search range, which is listed in the following table, so no seed gave an offset or a residual.

| seed | message | CPU |
| --- | --- | --- |
| 1 | lane q chop 1: threshold outside 45.2 to 54.8% duty | 244 s |
| 2 | lane i chop 0: threshold outside 45.2 to 54.8% duty | 224 s |
| 3 | lane i chop 0: threshold outside 45.2 to 54.8% duty | 197 s |

The single 2-fin pair keeps its estimated offset of 21 mV sigma, or 3.1% of duty (kfc_dcd: comparator offset under per-instance mismatch, section 2), and a threshold more than about 4.8% from the centre lies outside the range, so one of the four thresholds of a seed often falls outside it. Seed 3 ran by itself because the second command stopped at seed 2.

### 6.4 Loop-deck gate

The gate is the loop bench with every block on transistors, `KFC_LOOP_FULL=1 KFC_LOOP_CYCLES=3 OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner CORNER --out build/gate-CORNER`, run at one corner after another. benches/loop_fit.sp holds only a copy of each lane's sharpening inverter and first pole, so the latch enters the transistor runs (the placement run and the loop run of benches/loop.sp) but not the fit decks. The gate passes when every preset fit deck finishes and the transistor run passes its operating point and runs its transient without "Timestep too small" or NaN. The results are listed in the following table. The CPU times are the bench's own figures (fit_cpu_s, transistor_cpu_s for the placement and loop runs together, and cpu_s).

| corner | commit | fit decks | operating point, transistor runs | transient | fit CPU | transistor CPU | bench CPU |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5a778db | 7 of 7 finished | passed (source stepping) | ran to its end | 519 s | 990 s | 1509 s |
| slow | 5a778db | 7 of 7 finished | passed (source stepping) | ran to its end | 426 s | 859 s | 1285 s |
| fast | 786fe42 | 7 of 7 finished | passed (source stepping) | ran to its end | 537 s | 969 s | 1507 s |

Commit 786fe42 differs from 5a778db only in a comment of benches/loop.sp and in this note.

At every corner the bench then stopped with "no response of the ring could be judged", because three cycles are too short for the response after the reference moves. This is expected of a short run. The figures that the bench printed are listed in the following table. response_errors and sign_errors come from the missing response, which also left the correction_sign row missed (1 against at most 0) at every corner, and model_agreement and tdc_load were not measured.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| count_errors | 0 | 0 | 0 |
| first_error | 3 | 3 | 3 |
| settle_cycles | 4 | 4 | 4 |
| preset_offset_ppm | 27.45 | 0.68 | -4.50 |
| response_errors | 1 | 1 | 1 |
| sign_errors | 1 | 1 | 1 |

### 6.5 Latch state in the loop deck

The loop deck holds cmp_clk low, so both sense nodes sit at the supply and each lane's NAND latch is a bare pair of cross-coupled inverters. benches/loop.sp guesses cmp low and cmp_b high for both lanes. In the first tt run, at 565a1b5, the guess on cmp was made through the hierarchy (xa.xdcd.xi.cmp), and ngspice dropped it with "Nodeset on non-existent node", because cmp is a port of the lane and exists only as the top-level net cmp_i. That run was stopped, and the guesses were moved to cmp_i and cmp_q at 5a778db. tests/test_dcd_latch_guess.py checks that every guess through the hierarchy names an internal node of the lane.

With the corrected guesses the operating point of the transistor runs still left both latches at their metastable point, with cmp_i, cmp_q and both cmp_b at 0.322 V at tt, 0.308 V at slow and 0.337 V at fast. The operating point of this deck fails its direct iteration and gmin stepping and is found by source stepping. In ngspice's Gillespie source stepping the node guesses are applied only to the first solution, with every source at zero, and scaled by the source factor, so they cannot select a state (ngspice source, gillespie_src and CKTload). A copy of the tt placement deck of the gate, saving cmp_i, cmp_q and the I lane's cmp_b and stopped at 6 ns (ngspice -b, schematic, commit 5a778db, 130 s of CPU), showed both latches leaving that point at the start of the transient and settling with cmp high, opposite to the guess, 0.15 ns into the run. The loop does not read cmp_i or cmp_q, and the gate passed at all three corners with the latches in that state. The guesses are kept for a run whose direct iteration converges, in which ngspice does apply them.

The gate passed at tt, slow and fast, so the latch of this section may land. Its hold check (section 6.1) shows the decision kept through precharge at all three corners. The duty bench with the bridges' delays at their smallest was not run, and the race's entry in signoff/pending still stands.
