# Duty trim development deck

benches/duty_dev.sp runs the duty trim as the chip does it: kfc_duty_trim (rtl/kfc_duty_trim.sv, unchanged) in d_cosim sets the trim codes of kfc_iqbuf on transistors, and kfc_dcd on transistors decides on the buffer's own outputs. benches/duty_dev.py fills the deck with a corner header, the two block netlists with a threshold draw on every device (benches/mismatch.py, σ = 15 mV) and the seed, runs seeds 1 to N, and prints the codes and the duty that the trim leaves. It is a make target whose results are recorded here, and it feeds no row.

## 1. Deck

The deck's parts are listed in the following table.

| part | content |
| --- | --- |
| phase drivers | ph0 and ph2 at 4.5 GHz, ph2 a quarter period late, from 25 ps source edges through a 2-fin and a 4-fin inverter, each phase loaded by 1 fF of routing and one more standard clock input, as in benches/iqbuf_dev.sp. The source duty is the parameter native. |
| kfc_iqbuf | both chains with their pad-input copies, trim inputs driven by dac bridges with 15 ps edges |
| kfc_dcd | on clk_i and clk_q, with 0.15 fF of top-level wiring on each clock and one logic input (0.5 fF plus wiring) on cmp_i and cmp_q |
| detector drivers | cmp_clk through a 2-fin and a 4-fin inverter, chop through a 1-fin and a 2-fin inverter, both on vdd |
| logic | tb/kfc_duty_cosim.sv in d_cosim (50 ps delay): kfc_duty_trim, with the trial codes on ti and tq while busy and the result codes afterwards, as kfc_top applies them |
| reference | 250 MHz, first edge at 2 ns. Reset is released at 0.5 ns and start is high over the first edge only. |

The run starts from .ic with both lanes' averages at the native duty times vdd, the references at mid-rail and the comparator precharged with chop low, so the first decision needs no start-up. ngspice does not always stop on a preset whose node a block no longer has, so the script also fails a seed on the warning.

The trim takes four reference cycles a decision (three settling, one evaluation) and twelve decisions, so the result codes reach the buffer at 194 ns. The duty of clk_i, clk_q, ph0 and ph2 is measured over the eight clock cycles that start 1 ns later, and the run stops at 197.2 ns. Only the last 4.2 ns are written. The script also checks that the bridged trim inputs carry the result codes that the logic printed.

The deck integrates with trap at a maximum step of 2 ps. A 24 ns stretch of seed 1 at the slow corner gave duties within 0.03% of duty of a 1 ps run (clk_i 47.624% against 47.652%) at 54% of its CPU time.

## 2. Running

`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=8 NATIVE=50` builds the logic (`make duty-cosim`) and runs the seeds one after another on OMP_NUM_THREADS cores, each in build/duty-dev-CORNER/nativeNATIVE/seedN. `benches/duty_dev.py --replay` judges the finished folders again without running them. It reads whatever the folders hold, so a folder left by an earlier run at the same native duty is judged as if it were new. A crash, a stopped run, a trim that does not finish in twelve decisions, a missing measurement or a code on the trim inputs that differs from the logic's result fails the seed, and any failed seed fails the script. The script also fails when a trim ends at code 0 or 63 or the worst residual is beyond 1%.

The printed columns are listed in the following table.

| column | meaning |
| --- | --- |
| si, wi, ri | straight, swapped and result codes of clk_i |
| sq, wq, rq | the same for clk_q |
| dec | comparator decisions |
| end | the trim's failed flag (a code at the end of its range) |
| ph0_% | measured duty of ph0 after the drivers |
| res_i_%, res_q_% | duty of clk_i and clk_q after trim, less 50% |
| cpu_s | CPU seconds of the seed's ngspice process |

The drivers add 0.28% of duty at the slow corner, so ph0 reads 50.28% and 53.28% for native duties of 50% and 53%.

## 3. Results

Every run below is a schematic run at the slow corner (benches/corners/slow.sp) with trap at 2 ps, on two cores unless stated. The specification's duty row asks for 50 ±1% after trim.

### 3.1 Present blocks

The first runs used kfc_iqbuf and kfc_dcd as they stood at 0320b2b (binary trim, comparator pair of two 2-fin devices, no output latch), with the deck and script at 22eed34. Two seeds at a native duty of 50% (`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=2`) gave the CPU time a seed, 366 and 375 s, and the same codes and residuals as seeds 1 and 2 below. The eight seeds at 50% (`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=8 NATIVE=50`) are listed in the following table.

| seed | si | wi | ri | sq | wq | rq | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 33 | 27 | 30 | 5 | 59 | 32 | +0.108% | -0.574% | 421 s |
| 2 | 33 | 34 | 34 | 22 | 50 | 36 | -0.699% | -0.103% | 431 s |
| 3 | 42 | 28 | 35 | 17 | 46 | 32 | +0.346% | -0.381% | 375 s |
| 4 | 17 | 38 | 28 | 21 | 37 | 29 | -0.230% | -0.654% | 423 s |
| 5 | 8 | 53 | 31 | 36 | 26 | 31 | +0.241% | -0.668% | 390 s |
| 6 | 44 | 24 | 34 | 15 | 40 | 28 | +0.237% | -0.210% | 381 s |
| 7 | 23 | 40 | 32 | 13 | 46 | 30 | -0.285% | -0.028% | 429 s |
| 8 | 14 | 48 | 31 | 9 | 55 | 32 | +0.089% | -1.277% | 401 s |

The worst residual was -1.277% (seed 8, clk_q), so the present blocks miss the duty row. The comparator offset puts the straight and swapped codes up to 54 codes apart (seed 1, clk_q), far into the trim's non-linear ends, where the mean of two codes is not the code of the mean duty. Every clk_q residual was negative.

The run at a native duty of 53% (`OMP_NUM_THREADS=1 make duty-dev CORNER=slow SEEDS=8 NATIVE=53`, one core) is listed in the following table for seeds 1 to 6. Seeds 7 and 8 failed on an edit of the deck during the run (doc/notes/duty-dev-deck-read-once.md) and were not run again.

| seed | si | wi | ri | sq | wq | rq | end | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 46 | 40 | 43 | 10 | 63 | 37 | failed | +0.163% | -2.426% | 373 s |
| 2 | 46 | 46 | 46 | 35 | 57 | 46 | | -0.846% | -0.712% | 317 s |
| 3 | 52 | 41 | 47 | 29 | 54 | 42 | | +0.271% | -1.072% | 452 s |
| 4 | 32 | 49 | 41 | 35 | 47 | 41 | | -0.576% | -1.116% | 455 s |
| 5 | 16 | 58 | 37 | 47 | 40 | 44 | | -1.701% | -0.875% | 410 s |
| 6 | 52 | 36 | 44 | 27 | 50 | 39 | | -0.454% | -0.792% | 462 s |

At 53% the swapped search of seed 1 reached code 63 and the trim set its failed flag, and the worst residual was -2.426%.

### 3.2 Merged blocks

The run on the merged blocks is the deck's result. It ran at 7b87798 (`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=8 NATIVE=50`, schematic, slow corner) after `git merge --no-edit iqbuf dcd`, with kfc_iqbuf of the iqbuf branch at 87ab0c3 and kfc_dcd of the dcd branch at 8878499. The iqbuf branch had not yet changed kfc_iqbuf.sp, so the binary trim of 0320b2b is still in place. Both branches have since been merged into main (539ad7f and 1b96d46) and removed, and the later commits of the dcd branch changed only notes. kfc_iqbuf.sp and kfc_dcd.sp of main at 2dc1d75 and of the branches iqbuf2 and dcd2 that followed are the files of this run. The kfc_dcd of 8878499 has 16 one-fin input devices a side, a latch of one-fin instances and the output latch (65 devices a lane against 19). The seeds are listed in the following table.

| seed | si | wi | ri | sq | wq | rq | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 21 | 23 | 22 | 38 | 26 | 32 | -1.671% | -0.574% | 818 s |
| 2 | 32 | 34 | 33 | 37 | 41 | 39 | -0.922% | +0.619% | 803 s |
| 3 | 36 | 37 | 37 | 23 | 39 | 31 | +0.752% | -0.526% | 919 s |
| 4 | 32 | 25 | 29 | 38 | 24 | 31 | +0.015% | -0.158% | 921 s |
| 5 | 32 | 28 | 30 | 42 | 21 | 32 | -0.016% | -0.706% | 948 s |
| 6 | 21 | 42 | 32 | 26 | 36 | 31 | -0.195% | +0.470% | 958 s |

The worst residual was -1.671% (seed 1, clk_i), so the merged blocks miss the duty row, by more than the present blocks did (1.277%). 1 of the 12 residuals lies beyond 1%, and their mean is -0.243%. The straight and swapped codes now lie at most 21 codes apart against 54 before, so the comparator's offset is much smaller, but the trim settles where the detector reads 50%, and the detector's own error is not removed by the chop. In seed 1 the two searches of clk_i agree on codes 21 and 23, where clk_i runs at 48.3%. The cause looks like the input pair's kickback, on which the comparator decides (doc/notes/kfc_dcd-kickback-decision.md). The binary trim's uneven steps (0.23% a code near mid-scale, about 1% at the ends) add to the residual where the codes sit off centre. Seeds 7, 8 were stopped unfinished when the time for the run ran out, and are not judged.

The run at a native duty of 53% was not made on the merged blocks, because eight seeds take about an hour on two cores, more than the time that was left. The present blocks' run at 53% (section 3.1) stands in for it.

### 3.3 CPU time

A seed took 894 CPU seconds on the merged blocks and 406 s on the present blocks, two seeds side by side on a machine shared with other runs. The larger kfc_dcd doubles the cost, and a seed now takes about 14.9 CPU minutes.



### 3.4 Detector with its output latch

The runs of this section used kfc_dcd with its output latch on the single-pair comparator (565a1b5) and kfc_iqbuf of 0320b2b, at de00bd7, with two seeds side by side on a machine shared with other runs. At a native duty of 50% (`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=8 NATIVE=50`) every residual lay within 1%, and the results are listed in the following table.

| seed | si | wi | ri | sq | wq | rq | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 40 | 20 | 30 | 44 | 23 | 34 | +0.109% | -0.089% | 477 s |
| 2 | 40 | 26 | 33 | 27 | 43 | 35 | -0.921% | -0.328% | 497 s |
| 3 | 47 | 22 | 35 | 44 | 25 | 35 | +0.347% | +0.300% | 510 s |
| 4 | 22 | 32 | 27 | 40 | 28 | 34 | -0.460% | +0.350% | 496 s |
| 5 | 11 | 50 | 31 | 8 | 56 | 32 | +0.241% | -0.705% | 450 s |
| 6 | 47 | 19 | 33 | 49 | 9 | 29 | +0.023% | +0.022% | 466 s |
| 7 | 29 | 35 | 32 | 51 | 13 | 32 | -0.285% | +0.308% | 350 s |
| 8 | 19 | 45 | 32 | 19 | 51 | 35 | +0.265% | -0.558% | 328 s |

The worst residual was -0.921% (seed 2, clk_i). The latch adds sixteen devices that take draws of their own, so a seed need not give the same offsets as in section 3.1, and the two runs do not compare the latch alone.

At a native duty of 53%, the duty that the ring's phases have at slow (`OMP_NUM_THREADS=2 python3 benches/duty_dev.py --corner slow --seeds 8 --native 53 --out build/duty-dev-slow-53`, same commit), the results are listed in the following table.

| seed | si | wi | ri | sq | wq | rq | clk_i | clk_q | CPU |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 49 | 32 | 41 | 53 | 36 | 45 | -0.346% | -0.435% | 410 s |
| 2 | 50 | 39 | 45 | 40 | 52 | 46 | -1.149% | -0.714% | 433 s |
| 3 | 55 | 35 | 45 | 53 | 39 | 46 | -0.323% | -0.031% | 430 s |
| 4 | 36 | 45 | 41 | 50 | 42 | 46 | -0.576% | +0.232% | 421 s |
| 5 | 21 | 56 | 39 | 16 | 60 | 38 | -1.198% | -2.370% | 412 s |
| 6 | 54 | 32 | 43 | 55 | 16 | 36 | -0.728% | -1.556% | 424 s |
| 7 | 41 | 47 | 44 | 57 | 22 | 40 | -0.590% | -0.887% | 418 s |
| 8 | 32 | 53 | 43 | 32 | 58 | 45 | -0.195% | -1.208% | 429 s |

The worst residual was -2.370% (seed 5, clk_q), and 5 of the 16 residuals lie beyond 1%, all of them negative. The 3% of native error moves every code up by about 10, so the straight and swapped searches of the wider seeds end at codes 53 to 60, in the trim's upper end, where a code moves the duty by about 1% (doc/notes/kfc_iqbuf-linear-trim.md). The mean of the two codes then lies below the code of the mean duty. The duty row therefore stays missed at slow until the phase duty is centred or the trim is made linear, both of which stand in signoff/pending.

## 4. Failures and findings

The failures met while the deck was built have their own notes, listed in the following table.

| note | failure | fix |
| --- | --- | --- |
| doc/notes/duty-dev-done-flag.md | every seed read as unfinished, because the done flag and the result line came a reference cycle after the result codes, past the end of the run | flag and result line moved to the edge that applies the result |
| doc/notes/duty-dev-deck-read-once.md | two seeds of the 53% run stopped on a deck edited during the run | the script reads all its inputs once |
| doc/notes/kfc_dcd-kickback-decision.md | the merged kfc_dcd decides on its input pair's kickback, an error that the chop does not remove | not fixed here, because the block is not part of this deck's work |

The present kfc_dcd has no output latch, and kfc_duty_trim samples cmp_i and cmp_q on the edge that lowers cmp_clk (the race of the design review, V13). In this deck the decision still holds at that edge, because cmp_clk reaches the comparator through the d_cosim delay (50 ps), the bridge edge and the driver pair. The merged kfc_dcd holds its decision in the output latch through precharge, so its decisions no longer rest on those delays.

benches/mismatch.py refuses a named subcircuit that holds no device, and kfc_iqbuf only instantiates its two chains. The script therefore walks the hierarchy under kfc_iqbuf and kfc_dcd and names every subcircuit that holds devices (kfc_iqbuf_chain, kfc_dcd and kfc_dcd_lane today), so every device of both blocks, the sharpening inverters included, gets its own draw, and a subcircuit added by a later block is drawn too.

The architecture's CPU budget for the duty bench is 15 minutes a corner for at most 8 seeds. At about 14.9 CPU minutes a seed on the merged blocks, eight seeds take 119 minutes a corner, so the duty row cannot be judged at 8 seeds within that budget with this deck.

