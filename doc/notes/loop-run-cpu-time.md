# Loop bench: CPU time of the runs

The architecture gives the loop bench 35 CPU minutes (2100 s) a corner and its transistor run 25 (1500 s), with every ngspice process of the bench run one after another on the cores that signoff gives it. In the CI run at f9c3455 the bench took 3430 to 3783 CPU seconds a corner and the transistor run 1683 to 1858 s.

## 1. Timing of a single run

The bench must print the CPU time of its transistor run on its own (loop.transistor_cpu_s). The CPU time of all children, taken before and after a run, also counted the threshold sweep and the settling run when they overlapped with it in a second thread. The `rusage cputime` line printed nothing, because ngspice 45 has no resource of that name, and `rusage time` gives only the analysis time. The bench therefore starts each ngspice run itself and reaps it with os.wait4, which returns the resources of that one process (loop.run_timed), and applies the same log checks as benches/spice.py. loop.cpu_s is the total of every child of the bench.

## 2. Changes

The bench now runs at most spice.workers() ngspice processes at once (OMP_NUM_THREADS, one in CI), the transistor run before the sweep. It prints the CPU seconds of each group of runs, listed in the following table.

| figure | runs |
|--------|------|
| loop.fit_cpu_s | coarse probes, walk, anchor and fine-step runs on benches/loop_fit.sp |
| loop.transistor_cpu_s | the transistor run (the placement run too, in the whole 48-cycle mode) |
| loop.sweep_cpu_s | the TDC threshold sweep |
| loop.settle_cpu_s | placement and settling runs of the behavioural deck |
| loop.twin_cpu_s | the step twin's build and run |

The fit moved to a 379-device deck (doc/notes/loop-fit-dco-deck.md), dropped the KFINE probes at fine codes 12 and 20 and the dithered run of 36.6 ns, and its anchor run places the transistor run's reference, so the placement run of the whole deck is gone.

The transistor run was cut as follows, without touching its 5 + 17 cycles or its time step.

| item | before | after |
|------|--------|-------|
| reset release, first REF edge | 1.0 ns, 7.0 ns | 0.2 ns, 4.7 ns |
| end of the run | 0.2 ns after the second report edge, a full period after the last cycle's closing edge | 50 ps after one report edge, 0.3 ns after the closing edge |
| simulated time at slow | 107.2 ns | 101.1 ns |
| nodes kept in memory | every node of the deck | the written nodes (`save`) |

The divided domain leaves reset on the second div_clk rise after the release, 4.06 ns into the run at slow, because the divider's first rise comes only after the ring has run eight cycles. The reference domain follows on the REF edges after that, so the first edge cannot come much earlier than 4.7 ns, and the anchor run fails the bench when the release comes within 0.3 ns of it. The logic prints a sample's line two REF edges after it, and no figure reads the ring past the edge that closes the last cycle. The run therefore ends with two short REF pulses (0.15 ns high and low) whose only use is to print the last two lines.

Keeping only the written nodes cut the memory of the transistor run from over 700 MB to 31 MB. It did not change the CPU time a simulated ns within the spread of the machine (17.8 against 17.6 s over the same stretch of both runs side by side).

The earlier release did not hold at fast. A run of the bench there (`OMP_NUM_THREADS=2 signoff sim signoff/kelforwardclock.toml loop --corner fast`, schematic, at 28dfe26) met every check up to the step twin, which stopped: the bank's first codes fitted the modulator's pattern after five updates, but only four divided edges were counted after the release. The ring at fast puts its first divided edge before 0.4 ns, where the slot boundaries that the count reads begin (STARTUP), so a release at 0.2 ns hid one edge. The release and the first REF edge are back at 1.0 ns and 7.0 ns, which cost about 2.3 ns of the run, and a comment beside the release says why it must come after STARTUP. The same fast run took 2062 CPU seconds for the transistor run and 2730 s for the bench, with 420 s of fit.

## 3. Not tried

The transistor run took 50987 time points over 101.1 ns, an average step of 1.98 ps, so the 2 ps maximum step sets its length. A larger step was not tried. Under gear the ring's frequency moves with the step (by about 1100 ppm against trap at 2 ps), and the REF-half figure loop.tdc_load_ppm rests on crossings interpolated between time points, whose error grew from 13 fs to 47 fs from 2 ps to 4 ps in the DCO bench (doc/notes/dco-bench-cpu.md). Compressing the two REF edges that only release the reference domain would save 7 ns more, but it moves the preset window and the move into the ring's start-up drift (section 6 of doc/notes/loop-fit-dco-deck.md).

## 4. Result

The bench was run at slow with `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner slow --out build/sim-loop-slow` at 2b5c5a7, on the schematic, on this 8-core machine beside other bench runs (load about 5). The same short fit-deck run took 15.9 CPU seconds at one time of that morning and 26 to 35 s at others, so the machine's speed varied by up to a factor of two. To compare like with like, the transistor run of the previous timing (reset released at 1 ns, first REF edge at 7 ns, both report periods, every node kept) was run by hand beside it on the same fitted codes. The following table lists the bench's CPU seconds.

| figure | CI at f9c3455 | this run |
|--------|---------------|----------|
| loop.fit_cpu_s | | 406 |
| loop.transistor_cpu_s | 1683 | 1822 |
| previous timing of the transistor run, by hand beside it | | 1850 |
| loop.sweep_cpu_s | | 214 |
| loop.settle_cpu_s | | 66 |
| loop.twin_cpu_s | | 24 |
| loop.cpu_s | 3430 | 2532 |

The following table compares the two transistor runs of that run and of the hand run.

| transistor run | simulated | time points | Newton iterations | CPU |
|----------------|-----------|-------------|-------------------|-----|
| previous timing | 107.2 ns | 54081 | 203550 | 1850 s |
| this bench | 101.1 ns | 50987 | 192090 | 1822 s |

The new timing takes 5.7% fewer points and iterations. Its CPU time fell by only 1.5%, most likely because it ran 12 minutes earlier on a machine whose speed varied by more than that. Scaled by the points from the CI run at f9c3455 (1683 s), the transistor run would take about 1590 s at slow, still over its 1500 s. With the rest of the bench scaled by the hand run's speed against CI (1683 s against 1850 s), the bench would take about 2230 s against 2100 s. Both budgets are missed in this run (1822 s and 2532 s). The rest of the bench took 710 s against about 1750 s in the CI run at f9c3455 (3430 s less 1683 s), of which the fit took 406 s (197 s of them the anchor run), the sweep 214 s, the settling run 66 s and the twin 24 s.

## The CI run at 84f2f8d

In `.ci/run` on a clean clone of 84f2f8d (reltol 5e-4, the registered error) the transistor runs took 731, 710 and 1016 CPU seconds and the bench 1030, 981 and 1396 s at tt, slow and fast, within both budgets, with every loop figure equal to those of the hand runs on the tree of 2c3c303, which had taken 1762, 1605 and 2169 s and 2472, 2269 and 2931 s. The circuits and the decks did not change between the two; the machine did. The DCO bench, unchanged since de00bd7, took 365 s at tt in this run against 807 s in the CI run at de00bd7 with the same figures. The budgets in seconds are therefore met on this machine only, and the pending row was removed; holding them as device-iterations, which the benches do not print yet, stands under review-open-findings in signoff/pending.
