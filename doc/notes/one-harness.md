# One harness for kfc_top on the fitted models

kfc_top and kfc_core meet the fitted block models in one file, tb/kfc_fitted_harness.sv. Its module kfc_fitted_blocks holds the ring (the fitted kfc_dco_model, or the band stand-in kfc_band_dco_model), kfc_div8_model and kfc_tdc_model, wired together. Its module kfc_fitted_harness holds the blocks, the two kfc_duty_model comparators and kfc_top, with an optional skew between REF and div_clk at the logic. The logic bench, the model bench and the C bring-up instantiate kfc_fitted_harness, and the step twin instantiates kfc_fitted_blocks. A change of kfc_top's ports is therefore made in kfc_fitted_harness alone, unless the testbenches must drive or watch the new pin themselves. kfc_top and every user connect by name (`.*`), so a pin that keeps its name needs no edit.

## 1. Structure

The following table lists the parameters of kfc_fitted_harness.

| parameter | default | meaning |
|-----------|---------|---------|
| START_SLOT | 20 | ring slot at time zero |
| BAND_DCO | 0 | 1 runs the band stand-in in place of the fitted ring |
| F_TOP, KFINE, STEP_EVEN, STEP_ODD, TEMP_START, TEMP_STOP, RAMP_FROM_PS, RAMP_PS, RETURN | as kfc_band_dco_model | settings of the band stand-in |
| COMPARATORS | 1 | 0 feeds chop to cmp_i and cmp_q, so the trim settles at mid-range |
| DUTY_I, DUTY_Q, OFFSET_I_MV, OFFSET_Q_MV | 0 | native duty and offset of the comparator models |
| SKEW_PS | 0 | lead of REF over div_clk at the logic, in ps |

The ports are the pins that a testbench drives or watches: ref_clk, rst_n, bus_write, bus_addr and bus_wdata in, bus_rdata, lock, loss_of_lock and ref_lost out. ref_clk is REF as the TDC receives it. Every other net is read through the instance (for example harness.coarse or harness.dut.core.phase).

A testbench reaches the ring through the controls and functions of kfc_fitted_blocks in the following table.

| name | kind | use |
|------|------|-----|
| parked | bit | stops the ring once a case has ended (the fitted ring by scaling its period by 1e9) |
| fine_dead | bit | clears the fitted fine steps while high and restores them when it falls (fitted ring only) |
| untimed_changes | int | coarse changes that ran on the bit model (0 on the band stand-in) |
| phase_at(t) | function | ring phase in TDC steps at time t |
| edge_time(), slot_time() | function | time of the last ring edge and the present slot |
| sampler_offset() | function | mean sampling instant of the phase samplers after a REF edge |

Verilator 5.046 resolves no hierarchical path from another module into a generate branch of an instance whose parameters differ from the defaults (it reports "Can't find definition"), and a function declared inside a branch cannot reach the branch's own instance. The ring choice is a generate branch, so it is reached only through module-level controls and functions, and the comparator models are always instantiated and switched at kfc_top's inputs by COMPARATORS.

With SKEW_PS positive, div_clk reaches kfc_top SKEW_PS late. With SKEW_PS negative, REF and the TDC word reach kfc_top |SKEW_PS| late, so the word is still valid on the logic's falling REF edge while the samplers keep REF as it arrives. Each delay line has one delayed assignment for each edge. At zero the pins are wired straight through, so no delta cycle is added.

## 2. Users

Each testbench keeps its own stimulus and checks, as the following table lists.

| user | testbench, build list | instance | kept in the testbench |
|------|-----------------------|----------|-----------------------|
| logic bench | tb/kfc_logic_harness.sv, benches/logic.py | kfc_fitted_harness | reference with seeded phase, wobble and stop, bus tasks, every check and limit, all parameters and names |
| model bench | model/kfc_model_tb.sv, benches/model.py | kfc_fitted_harness, COMPARATORS 0 | plusargs, cold-start writes, forced KFINE count, phase-modulated reference, PM and DONE lines |
| C bring-up | sw/kfc_bringup_harness.sv, sw/Makefile | kfc_fitted_harness | DPI bus, reset, reference stop and wobble, DPI names (harness_fine_dead now sets fine_dead) |
| step twin | model/kfc_twin_tb.sv, model/step_twin.py | kfc_fitted_blocks | kfc_core with preset codes and held gains, reference placed from the ring's phase, MASH load, TWIN lines |

The twin runs kfc_core rather than kfc_top, because its codes and gains are held as in manual mode and its reference is placed from the ring's own phase before the first decoded edge. It therefore shares the blocks but not kfc_top. kfc_loop_harness, which serves the core testbench, stays apart. It runs kfc_core on the behavioural stand-ins tb/kfc_dco_model.sv, tb/kfc_div8_model.sv and tb/kfc_tdc_model.sv, whose module names are those of the fitted models, so the two sets cannot be built together, and its cases set the ring by parameters rather than by a fit.

## 3. Figures before and after

Every user was run at commit 3e21c51 (before) and at commit 3d09ccd (after), each in a fresh clone, on the same inputs. The logic bench and the bring-up run on the committed model fits, the model bench on the fit that it makes from the schematic at tt. The following table gives the comparison.

| user | run | before | after |
|------|-----|--------|-------|
| logic bench | `OMP_NUM_THREADS=2 signoff sim signoff/kelforwardclock.toml logic --corner tt --out build/sim-logic` | failures 0, cases 89, hop_excursion_steps 9.89 | the same 89 verdict lines word for word, and 8 lines of the new skew group (cases 97) |
| model bench | `OMP_NUM_THREADS=2 signoff sim signoff/kelforwardclock.toml model --corner tt --out build/sim-model-tt` | lock_us 1.7424, bw_min_mhz 2.338, bw_max_mhz 7.5956, peaking_db 1.3221, bringup_cases 8 | the same figures, and the same output in each of the 131 Verilator run logs |
| C bring-up | `make -C sw BUILD=DIR`, then `DIR/kfc_bringup +fit=FIT` on fit_tt, fit_slow and fit_fast of tests/cases and on the model bench's tt fit | 8 cases, 0 failures on each fit | the same output byte for byte |
| step twin | `step_twin.run_twin` at FCW 16, coarse 34, tune 16.25 codes, alpha 1 >> 3, rho 7 >> 12, phase offset 2, start 1.5 steps, move 1 step at cycle 20, 120 cycles, on the three fits, with and without the MASH state of 37 updates at place 21 | 720 TWIN lines, no decode error or bubble | the same TWIN lines |

The run logs of the model bench differ only in Verilator's closing report (the source line of $finish and the wall time). Both model bench runs end with exit 1, because the jitter rows have no figure at tt (the noise runs are made at slow alone), which this change does not touch. The logic bench took 280 CPU seconds before and 265 s after with the skew group, and the model bench 560 s and 458 s, on a shared machine.

## 4. Count crossing

count_rise and count_fall enter the reference domain without a synchroniser, and the decoder reads the one that is at least 13 TDC steps from its update (361 ps at 4.5 GHz). The decode case must read every count right with REF and div_clk up to 300 ps apart in either direction (design review, V10).

The skew group of kfc_logic_tb (GROUP 3, one build, run on the tt fit) runs check DECODE at FCW 14 and 18 with div_clk 300 ps early and 300 ps late at the logic. Each case locks, then walks REF through all 64 places of the divided period with 64 writes of +1 step to PHSTEP, 16 cycles apart, and holds for 256 cycles. Every decoded phase after the first is compared with the floor of the ring's phase at the samplers' instant, less the offset of the first decoded edge. An offset of 32 steps or more counts as a misread count, a smaller one as a misread slot. A case passes when it is locked with ERROR 0, REF has visited all 64 places, and no count, slot or bubble is wrong. The FIFO of each case is judged on the clocks as the logic receives them. The first build printed the skew of each verdict as two large integers, because Verilator 5.046 took a format string chosen by a conditional (`SKEW_PS > 0.0 ? "+%0d" : "%0d"`) as a number, so the sign is now put in front of the formatted string.

The following table gives the group's verdicts from the logic bench run at commit 3d09ccd (model, tt fit).

| FCW | div_clk | lock after | decoded edges | places | misread counts | misread slots | verdict |
|-----|---------|------------|---------------|--------|----------------|---------------|---------|
| 14 | 300 ps early | 1282 ns | 1666 | 64 | 0 | 0 | pass |
| 14 | 300 ps late | 1294 ns | 1670 | 64 | 0 | 0 | pass |
| 18 | 300 ps early | 1682 ns | 1767 | 64 | 0 | 0 | pass |
| 18 | 300 ps late | 1382 ns | 1692 | 64 | 0 | 0 | pass |

Every count was read right, so no case is listed as a miss. The margin beyond 300 ps was found with the sweep build of tests/cases/kfc_decode_probe_tb.sv (`-GSWEEP=1`), which runs the same cases from 320 to 500 ps in steps of 20 ps. It was built by Verilator from the sources of the logic bench's skew build with the probe in place of tb/kfc_logic_tb.sv (top kfc_decode_probe_tb) and run with `+fit=tests/cases/fit_tt.txt`, a hand run at commit 7354b5b on the model. The following table gives the skews at which counts were misread. No slot was misread at any skew.

| FCW | div_clk early | div_clk late |
|-----|---------------|--------------|
| 18 | misreads from 340 ps on (1 count at 340 ps, 12 at 360 ps), none at 320 ps | misreads at 500 ps (3 counts), none from 320 to 480 ps |
| 14 | misreads at 400 ps and from 440 ps on, none from 320 to 380 ps or at 420 ps | none from 320 to 500 ps |

At FCW 18 the early side therefore holds only 20 to 40 ps beyond the 300 ps, while the late side holds to 480 ps. The window of correct reads is centred near 80 ps of div_clk lateness rather than at zero skew, so the clock trees have more room if div_clk arrives late than early. These figures come from the fitted tt models alone. The slow and fast fits were not run with skew.

tests/test_logic_decode.py gives the check its known answers on the probe build of the same testbench at FCW 18: no misread at zero skew with all 64 places visited, misread counts of exactly 64 steps with div_clk 1 ns early and 1 ns late, and a failed run on a missing or garbled fit.
