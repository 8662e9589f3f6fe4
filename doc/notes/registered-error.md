# Registered phase error

## 1. Design

The TDC word is captured on the falling REF edge, because it is only valid while REF is high. Until this change the decoder, the reference phase, the error, the gain products and the two clamped 25-bit adds of the filter all lay between that capture and the rising edge that wrote the tuning word into the FIFO, which is half a reference period (2 ns). kfc_core now registers the decoded phase and the reference phase (PHV and PHR) on the rising edge after the capture, as before, and forms the error, the filter update and the FIFO write from those two registers over the following whole period. The filter is closed for a sample by the close that its target saw, so opening and closing the loop keep their old order, one edge later.

The edge at which each output of kfc_core is registered, for the sample of REF edge k, is listed in the following table.

| output | read by | registered at | before |
| --- | --- | --- | --- |
| phv | sequencer (band search and KFINE counts), co-simulation log | k+1 | k+1 |
| phr | co-simulation log | k+1 | k+1 |
| bubbles | testbenches | k+1 | k+1 |
| phase_error | sequencer (lock, loss of lock, hop settling), co-simulation log | k+2 | k+1 |
| tune_word | sequencer (hop thresholds and step learning), register TUNE, co-simulation log | k+2 | k+1 |
| FIFO write of the word | divided domain | k+2 | k+1 |

phase_error and tune_word belong to the same sample, so the sequencer's integrator estimate (TW + α·e) stays exact. PHV keeps its edge, so the frequency counts of the band search and the gain calibration keep their settling time. On the co-simulation log line of edge k, phv and phr therefore come from the sample of edge k-2 and e and tw from that of edge k-3. The loop bench pairs them per sample (`loop.sample_rows`).

## 2. Logic depth

The depth of the longest path from a register to a register was taken with Yosys on kfc_core alone (`read_slang` of rtl/*.sv, `synth -top kfc_core`, `ltp -noff`). The half-period path after the change was found with the error tied off in a scratch copy, so that the full-period path could not mask it. The results are listed in the following table.

| path | before | after |
| --- | --- | --- |
| tdc_sample to the FIFO memory, half period | 206 levels | none |
| tdc_sample through the decoder and the target to phr, half period | part of the above | 57 levels |
| phv and phr through the error and the filter to the FIFO memory, whole period | none | 164 levels |

The flow's setup_slack row was not run here.

## 3. Loop delay

A word now enters the FIFO two edges after its sample. The divided domain synchronises the write pointer in two div_clk flops, loads the word on the next div_clk edge and registers the bank code on the one after, so the bank takes the word 2 reference periods plus three divided periods plus the wait for the first div_clk edge after the write. That is 3.5 to 4.0 cycles at FCW 16, 3.71 to 4.29 at FCW 14 and 3.33 to 3.78 at FCW 18, one cycle more than before. The earlier figure of 2.85 cycles plus this cycle gives 3.85, which is the one delay (`loop_gains.DELAY_CYCLES`) that the gain table, the noise budget, the jitter estimate and the loop bench now use.

The loop bench measures the delay in its transistor run (loop.loop_delay_cycles). The fine bank's code at every divided update is compared with that of the MASH 1-1-1 and the encoder fed with each logged tuning word from the first update at least d after its sample's REF edge, the modulator starting in the state that the agreement reads from the same record. The highest d at which every update agrees is the delay of the earliest word, and the lowest (loop.loop_delay_low_cycles) lies one divided period under it.

| corner | loop_delay_cycles | loop_delay_low_cycles |
| --- | --- | --- |
| tt | 4.004 | 3.512 |
| slow | 3.579 | 3.086 |
| fast | not measured by the bench; 3.987 in the hand run of section 6.3 | 3.495 |

Both lie inside the span of 3.5 to 4.0 cycles (plus the flops' clock to output) that the logic gives at FCW 16, at the two ends of it, because the phase of div_clk against REF at the lock point differs between the corners. The design delay of 3.85 cycles lies between them and was kept.

## 4. Loop gains

α and ρ were fitted again on the discrete-time model with the delay of 3.85 cycles and regenerated into rtl/kfc_gain_table.sv by model/gain_table.py. The bandwidth stays at 3.5 MHz. The damping was raised from 1.2 to 1.5, because the logic bench's temperature ramp lost lock with 1.2 (section 6.2). On the linear model the quantized gains give 2.98 to 4.47 MHz and at most 1.27 dB of peaking over the whole count range for true delays from 3.35 to 4.85 cycles.

## 5. Runs

The runs made for this change are listed in the following table. Every figure comes from the fitted models and the logic, or from the schematic where the bench is the loop bench.

| run | command | commit | figures | CPU |
| --- | --- | --- | --- | --- |
| logic bench, tt | `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml logic --corner tt --out build/sim-logic` | 771c52f | 0 failures of 89 cases, largest hop excursion 8.89 steps | 224.8 s |
| unit tests | `/usr/bin/python3 -m pytest -q -p no:cacheprovider tests` | 771c52f | 603 passed | 166.7 s wall |
| unit tests | the same | 1a4c6fd | 604 passed | 209.3 s wall |
| model bench, slow | `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml model --corner slow --out build/sim-model-slow` | 771c52f | every row met: rj 2.49 ps at FCW 14, bandwidth 2.95 to 7.63 MHz, peaking 1.62 dB (1.34 dB with the calibrated count), lock 1.998 µs, bring-up 0 failed of 8 | 563 s |
| loop bench, tt | `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner tt --out build/sim-loop-tt` | e2214d6 | every row met: settling 7 cycles (21 to a quarter step), count 0, sign 0, model_agreement 19.20%, tdc_load 30.8 ppm, preset +23.8 ppm | 1673 s (transistor run 1178 s) |
| loop bench, slow | the same with `--corner slow` | e2214d6 | every row met: settling 6 cycles (33 to a quarter step), count 0, sign 0, model_agreement 3.76%, tdc_load 42.0 ppm, preset +17.9 ppm | 1614 s (transistor run 1122 s) |
| loop bench, fast | the same with `--corner fast` | e2214d6 | no figures: the transistor run stopped at 15.04 ns with "Timestep too small" (section 6.3), so every loop row at fast is unmeasured | fits and sweep only |

The model bench's lock time at slow rose from 1.87 µs (CI run at de00bd7) to 1.998 µs, 1.6 ns under the limit of 2 µs. Its fixed steps are unchanged, so the rise lies in acquisition and the lock count, where e now reaches the sequencer one edge later and ρ is lower. The margin is recorded here rather than bought with the damping that the band hops need. The noise budget and tracking tables of the model notes (sections 6.4 and 6.5) were run again with the new gains and delay at 771c52f.

Every patch in tests/faults applies with `git apply --check` to a scratch copy of the tree at e2214d6.

## 6. Failures met

### 6.1 Logic bench decode with every output one edge later

The first version registered the decoded phase and moved PHV and PHR with the error, so that all four outputs were registered at edge k+2. The logic bench at tt failed its eight decode cases (259 of 259 samples off in each), because its harness reads PHV at the fall after edge k+1 as the phase of sample k. Fix: PHV and PHR are the stage register themselves and keep edge k+1, and only e and the tuning word move to k+2. The decode cases then passed.

### 6.2 Band hop onto an unlearned step loses lock

With PHV on its old edge and the gains of the delay of 3.85 cycles at ζ = 1.2, the logic bench's temperature ramp at tt failed: the hop from band 13 to 12 (the band step from the calibration, not yet learned) went through |e| ≤ 1 after the hop's settling wait, returned to tracking and then rang back past |e| = 9, so loss of lock started a new search (2 lock drops, largest excursion 3063 steps). The same ramp on the previous kfc_core passed with 9.9 steps, and the gain word at the tt count is the same for the delays of 3.3 and 3.85, so the cause is the cycle of delay added to a loop whose damping was already low after quantization. The ramp was run alone (`benches/logic.py --groups ramp --fits tt`) with gain tables of other targets, listed in the following table.

| gain table | ramp at tt |
| --- | --- |
| 3.5 MHz, ζ 1.2, delay 3.3 (previous table) | fails, excursion 3063 steps |
| 3.5 MHz, ζ 1.2, delay 3.85 | fails, excursion 3063 steps |
| 3.0 MHz, ζ 1.2, delay 3.85 | fails, excursion 3064 steps |
| 3.5 MHz, ζ 1.5, delay 3.85 | passes, largest excursion 8.89 steps |
| 3.5 MHz, ζ 1.8, delay 3.85 | passes, largest excursion 9.38 steps |

Fix: ζ = 1.5, the lowest damping tried that passes, which keeps the most integral gain for the bandwidth rows.

### 6.3 Transistor run at fast stops at the aligned edge

The fast corner's transistor run (benches/loop.sp, gear, 668 devices) stopped with "Timestep too small; time = 1.50436e-08, timestep = 2.49875e-24" at the third REF edge, the aligned one, while REF crossed mid-rail and ph7 and ph3 crossed each other, that is with the sampler on that pair clocked close to its threshold, where the lock point puts it. Before that edge the logic drives nothing that differs from the previous kfc_core, since the first closed word reaches the bank about 3.9 cycles after it. The same deck was run again by hand up to 15.6 ns with these changes, listed in the following table.

| deck | result |
| --- | --- |
| as the bench wrote it | stops at 15.0436 ns, 34021 iterations |
| logic of the previous kfc_core (commit 3e21c51) in d_cosim | stops at 15.0436 ns, 34021 iterations |
| preset word 64822 in place of 64828 (the preset of the previous, shorter preset window) | stops at 15.0436 ns, 34021 iterations |
| every REF corner 10 fs later | stops at 15.0436 ns, 34017 iterations |
| first REF edge 5 fs earlier (7.020575 ns, as the previous tree's bench placed it) | runs through 15.6 ns |

The stop therefore does not come from the registered error but is a solver accident that the first REF edge's placement decides at the level of femtoseconds. The previous tree's own fast bench run (commit 3e21c51, in a scratch copy, `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner fast`) placed that edge 5 fs earlier, because its preset window ended one edge sooner and gave a preset 0.0014 codes lower. Its transistor run went through and met every loop row (settling 6 cycles, count 0, sign 0, model_agreement 1.31%, tdc_load 21.2 ppm). A run of the same deck saving every node showed, at the last accepted point (15.0436 ns), the fastest change on the Q pad output of kfc_iqbuf (xa.xiq.xq.pad, 0.70 to 0.26 V in 1.6 ps) and on the tail nodes of the TDC samplers that REF had just clocked, so the pad driver switches in the same picoseconds as the samplers decide. Which of them stops the solver was not found.

The deck of this tree with only the first REF edge moved those 5 fs was then run by hand to its end, and its log and waveforms were put through the bench's own code (loop.main_two_runs with the transistor run and the sweep taken from the files, and the settling run made afresh). That deck carried the previous bench's REF source, which lacks the last of the short edges that print the last cycle's e and tw, so 21 cycles were compared instead of 22 (16 after the move). The figures, from the schematic but not from a bench run, are listed in the following table.

| figure | hand run at fast | limit |
| --- | --- | --- |
| settling, cycles (to a quarter step) | 7 (22) | 40 |
| count errors | 0 | 0 |
| sign errors | 0 | 0 |
| model_agreement | 1.22% | 20% |
| tdc_load | 29.3 ppm | 50 ppm |
| ring at the preset word, off the fit | -1.9 ppm | ±40 ppm |
| loop_delay_cycles | 3.987 | |

### 6.4 Margins that shrank

At tt the step twin's gap (model_agreement) rose from 12.90% (CI run at de00bd7) to 19.20% against 20%, and tdc_load rose from 19.5 to 30.8 ppm at tt and from 17.3 to 42.0 ppm at slow against 50 ppm. Both rows are met. The causes were not traced. A likely one, not checked, is that with the extra cycle the loop's answer to the REF move is larger and rings longer, so the same error of the twin's ring or gain shows more.

## 7. Open points

The comment on the co-simulation wrapper's log line (tb/kfc_cosim.sv) still says that e and tw come from the sample of edge k-2, where they now come from that of edge k-3. The sequencer's note on the count's settling (PHV two edges after its sample) stays true. The settling waits planned for the lock time should allow for e coming one edge after PHV. The lock time at slow has 1.6 ns of margin.
