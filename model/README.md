# Fitted block models

## 1. Design

The DCO, the divide-by-8 and the TDC of kelforwardclock have real-number SystemVerilog models that Verilator runs with `--timing`. The models are `kfc_dco_model`, `kfc_div8_model` and `kfc_tdc_model` in this folder. They keep the ports of the behavioural stand-ins in tb/, except that the DCO also takes the coarse code. Every parameter is read at time 0 from a fit file named by the plusarg `+fit=PATH`, by the reader class of `kfc_fit_pkg` (kfc_fit.sv), which every build compiles ahead of the models. A missing plusarg, a missing key, a key set twice or a line that is not a name and a number stops the simulation with `$fatal`.

benches/model.py measures the blocks on transistors at a corner and writes the fit file. Example fits for tt, slow and fast are kept in tests/cases/fit_{tt,slow,fast}.txt, and their first lines say which generator and run made them. All three come from runs of the model bench. model/sketch_fits.py sketches a fit from known presets where no run exists.

## 2. Fit file

The fit file is plain text with one `name value` pair a line. A line whose first word starts with `#` is a comment. Times are in picoseconds.

### 2.1 DCO

A band c that was measured at fine codes 4 and 28 has a row in the table, and its period with n fine cells on is

    T = dco_period_scale * (dco_band_ps_c + n * dco_band_fine_ps_c)

Every other code runs on the bit model, in which each coarse bit has its own weight, so the carries of the binary bank are visible in the fit:

    T = dco_period_scale * (dco_t0_ps + sum(c[i] * dco_coarse_ps_i) + n * dco_fine_ps)

The DCO keys are listed in the following table.

| key | meaning |
| --- | --- |
| dco_t0_ps | period of the bit model with every capacitor off |
| dco_coarse_ps_0 to dco_coarse_ps_6 | period added by each coarse bit |
| dco_fine_ps | period added by each fine cell in the bit model, the median of the measured bands' steps |
| dco_band_ps_c | period of band c with no fine cell on, for each measured band |
| dco_band_fine_ps_c | period added by each fine cell in band c |
| dco_period_scale | factor on every period, 1 unless the fit was pinned to one measured frequency |
| dco_period_min_ps, dco_period_max_ps | shortest and longest measured period |

`dco_period_scale` is set by `fit.pin_frequency` when the model must match a ring measured at one code, for example at the preset codes of the loop bench.

The optional key `dco_noise_dbc_1mhz` gives the white part of the DCO's phase noise at 1 MHz from a 4 GHz carrier, in dBc/Hz. With it, each slot of the ring model is lengthened by a Gaussian time whose variance grows with the period, which is white frequency noise, from its own generator (`+dco_noise_seed`, 1 unless given). Without it the ring is noiseless, as the step twin and the logic bench need. The flicker part is not modelled.

### 2.2 Divider

The divider keys are listed in the following table. Each delay is counted from the rising edge named.

| key | meaning |
| --- | --- |
| div_st0_ps | ph0 to st0 |
| div_st1_ps | ph0 to st1, when the count carries into it |
| div_st2_ps | ph0 to st2, the end of the 7 to 0 carry |
| div_sr_ps | ph4 to the retimed state sr |
| div_clk_ps | ph4 to div_clk |

### 2.3 TDC

The TDC keys are listed in the following table. Each sampler decides on its input as it stood a fixed time after the reference edge, so with a positive offset a sampler still sees a phase edge that comes up to that long after the reference edge.

| key | meaning |
| --- | --- |
| tdc_offset_ps_0 to tdc_offset_ps_7 | sampling instant of the sampler on ph[k] against ph[k+4] |
| tdc_state_offset_ps | sampling instant of the six samplers on st and sr |
| tdc_aperture_ps | full width around an input edge in which a decision is flagged |
| tdc_clk_q_ps | reference edge to a valid q |
| tdc_latched | 1 when an output latch holds q until the next decision, 0 when q returns to all ones |
| tdc_precharge_ps | falling reference edge to q returning to all ones, used only when tdc_latched is 0 |

## 3. Checks in the models

The checks made during a run are listed in the following table.

| model | check | action |
| --- | --- | --- |
| kfc_dco_model | every coarse code has a positive period | `$fatal` at time 0 |
| kfc_dco_model | coarse or fine code unknown | `$error` |
| kfc_dco_model | coarse code without a measured row | counted in `untimed_changes` and reported at the end |
| kfc_dco_model | coarse code whose period lies more than 10% outside the measured span | counted in `outside_changes` and reported at the end |
| kfc_div8_model | delays in ripple order | `$fatal` at time 0 |
| kfc_div8_model | ph4 retimes a state that is still rippling | `$error`, counted in `mixed_retimes` |
| kfc_tdc_model | clock to q later than every sampling instant and under 100 ps | `$fatal` at time 0 |
| kfc_tdc_model | reference edge within half the aperture of an input edge | counted in `aperture_hits` |

A loop locked to a slot edge puts the reference inside the aperture on many cycles. The model then decides by the side of the edge on which the sampling instant fell, and the count shows how often that happened.

## 4. Step twin

`step_twin.run_twin` runs kfc_core with preset codes and gains, as in manual mode, on the three models (kfc_twin_tb.sv). It returns the DCO phase error in TDC steps at each reference edge, positive when the DCO is late, starting with the first decoded edge. The first decoded reference edge is placed from the ring's own phase, so the run starts `start_steps` behind the lock point. From edge `move_cycle` on, every reference edge comes earlier by `move_steps` slots of the nominal ring, which raises the reference phase as a write to PHSTEP does. An integer tune word is the 18-bit word with 12 fraction bits, and a float is a count of fine codes.

## 5. Model bench

benches/model.py is the command bench `model`. It measures the three blocks at the corner through the signoff header and netlist, writes `fit.txt` into its run folder and then runs kfc_top on the fitted models in Verilator (kfc_model_tb.sv). Its decks are plain files beside it (model_dco.sp, model_div8.sp, model_tdc.sp), which the script fills only with the header, the netlist and numbers. At most two ngspice processes run at a time.

The runs of the bench are listed in the following table.

| run | content |
| --- | --- |
| dco_search | coarse codes 0, 16, 32, 48, 64 and 96 at fine code 16, 1.8 ns each |
| dco_table0, dco_table1 | for each FCW of 14 to 18, the band nearest its frequency and the next slower band, at fine codes 4 and 28, 1.2 ns each |
| div8 | the divider at 4 GHz from driven phases, 20 cycles |
| tdc_coarse | 17 reference edges in 2 ps steps across the ph0 rise, within 16 ps of the threshold expected for the process |
| tdc_fine | 9 reference edges in 0.5 ps steps within 2 ps of the threshold that tdc_coarse found |
| cold_fcwN | cold start with FCW N written after reset release |
| bringup | the C bring-up runner of sw/ on the same fit file |
| dco_noise | DCO phase noise from model/dco_noise.py, at the slow corner only |
| pm_fcwN_A, pm_fcwN_A_seedS | cold start, then 17 tones of A steps of reference phase modulation from 0.5 to 30 MHz, for A of 0.3, 0.6, 1, 1.5, 2 and 3 and DCO noise seeds 1 (no suffix), 2 and 3 |
| pm_fcwN_A_kfine+2, pm_fcwN_A_kfine-2 | the same at FCW 14, 16 and 18 and seed 1, with the calibration's KFINE count forced 2 steps high or low by the testbench (`+kfine_offset`) |

The figures printed are listed in the following table.

| figure | meaning |
| --- | --- |
| kfine_mhz | fine step of the band nearest 4 GHz, from its measured row |
| fit_residual_ppm | largest gap of the bit model from the measured periods |
| tdc_offset_ps | mean sampling instant of the samplers on ph0 and ph4 |
| tdc_clk_q_ps | slowest change of a state sampler's output after a reference edge |
| tdc_slowest_ps | slowest decision of any sampler, which comes from a phase sampler near its threshold |
| div_ripple_ps | ph0 to st2 in the 7 to 0 carry |
| lock_us | worst lock time over FCW 14 to 18 from reset release, 10 us when a run does not lock |
| bw_min_mhz, bw_max_mhz | lowest and highest -3 dB frequency of the jitter transfer over every modulation run: FCW 14 to 18, six amplitudes and three seeds with the calibrated KFINE count, and the forced runs |
| peaking_db | largest gain of the jitter transfer over the same runs |
| bw_nominal_min_mhz, bw_nominal_max_mhz, peaking_nominal_db | the same over the runs with the calibrated count |
| bw_forced_min_mhz, bw_forced_max_mhz, peaking_forced_db | the same over the runs with the count forced |
| noise_dbc | the DCO noise key that the model ran with |
| bringup_failures, bringup_cases | failed and run cases of the C bring-up runner |
| rj_ps, rj_fcw | largest integrated jitter estimate from model/noise_budget.py over FCW 14 to 18, each with the gains that its calibration set, and the FCW that gave it, slow corner only |
| cpu_s | CPU seconds of the bench and every process it started |

A run that does not lock leaves bw_min_mhz, bw_max_mhz and peaking_db unprinted, so their rows fail, and lock_us is then printed as 10 us. The DCO noise is measured at the slow corner only, because model/dco_noise.py takes 130 to 210 CPU seconds a run. The tt and fast corners run with the slow corner's estimate (-94.9 dBc/Hz), which lies 3.5 and 6.9 dB above their own estimates from hand runs, and the bench prints a line saying so.

The fit's `tdc_aperture_ps` is the gap between the two sweep points on either side of the threshold, the width within which the bench locates it. `tdc_clk_q_ps` comes from the state sampler, whose input is far from its edges, because a phase sampler within a fraction of a picosecond of its threshold regenerates slowly (`tdc_slowest_ps`).

The samplers are identical and equally loaded, so the threshold measured on ph0 and ph4 is given to all eight and to the state samplers. The difference between the two is written as `tdc_offset_split_ps`, which the model does not read.

## 6. Noise budget

### 6.1 Model

The random jitter of kelforwardclock is estimated by `model/noise_budget.py`, and every figure of this section is an estimate from the model. The loop is described at the DCO rate after I. L. Syllaios and P. T. Balsara, "Multi-Clock Domain Analysis and Modeling of All-Digital Frequency Synthesizers" (sections III and IV). The tuning word is held for a reference cycle (HR1), the MASH 1-1-1 output is held for eight DCO cycles (HR2, clock fRF/8), and the DCO integrates both. Sampling at the reference couples every offset with its FCW images at multiples of fREF. Equation (2) of that paper is solved exactly over those images rather than through the approximation of its equation (10). The LTI prediction is the time-invariant part alone, the first term of its equation (9). Two images whose spacing is a multiple of fRF/8 carry the same modulator error and are added coherently. This happens at every even FCW, and at FCW 16 for every second image, because the MASH clock is then exactly twice fREF.

The TDC is not modelled as white quantization noise. The ring drifts well under 1 ps in a reference cycle against a 28 to 36 ps step, so the loop locks to a slot edge and the TDC acts as a bang-bang detector. DCO and TDC are therefore taken together from a time-domain run of the quantized loop in `model/quantized_loop.py`. It decodes e = 2(PHR - PHV) - 1 with the tuning word reaching the bank 3.85 reference cycles after its edge (`loop_gains.DELAY_CYCLES`). The DCO drifts by a seeded Gaussian walk plus flicker shaped in frequency, and the MASH 1-1-1 moves its phase between reference edges as the multi-rate model has it, so the TDC sees the modulator noise too. The run has 262144 reference cycles (seed 1 for the DCO, 2 for the MASH), and its first 8192 are dropped.

The gain of e on the continuous phase error, measured on that run, is the detector gain of the multi-rate model, which gives the DCO term alone and the MASH term. The run holds the MASH only as the reference edges sample it, folded from above 125 MHz. That part is found by running the same loop, made linear with the measured gain, on the MASH alone, and its power is taken out of the run and replaced by the MASH term of the multi-rate model. A quantized run on the MASH alone agrees with its linear twin within 10% at FCW 14 and 16 (tests/test_noise_quantized.py). The TDC term is the part of the remainder above the DCO term, and it is given as zero where the linear DCO term exceeds the remainder. Jitter is integrated from 10 kHz to 125 MHz.

### 6.2 Interface

`budget(params)` takes a dict with the keys in the following table and returns the figures in the next one.

| key | meaning | default |
| --- | --- | --- |
| fref_hz | reference frequency | required |
| fcw | integer FCW | required |
| kfine_hz | fine-bank step | required |
| alpha, rho | filter gains in fine codes a half step (or alpha_mant, alpha_shift, rho_mant, rho_shift) | required |
| dco_dbc_1mhz | white part of the DCO phase noise at 1 MHz at the operating frequency, dBc/Hz | required |
| dco_flicker_hz | flicker corner of the DCO phase noise | required |
| delay_cycles | loop delay in reference cycles | 3.85 |
| mash_divide, or mash_hz | MASH clock as a divisor of fRF, or in Hz | 8 |
| lock_shift | LOCKCFG right shift of both gains for e = ±1 | 0 |
| half_step | decode with the half step | true |
| tdc_step_ps | checked against 1/(8 FCW fREF) when given | derived |
| cycles, seed | length and seed of the quantized run | 262144, 1 |

The returned figures are listed in the following table. All are in ps rms from 10 kHz to 125 MHz, apart from the ratio.

| key | meaning |
| --- | --- |
| rj_ps | root sum of squares of tdc_dco_ps and mash_ps |
| run_ps | quantized loop run, MASH at the reference edges included |
| mash_edges_ps | MASH at the reference edges through the linearized loop |
| tdc_dco_ps | root difference of run_ps and mash_edges_ps, DCO and TDC together |
| dco_ps | DCO alone, multi-rate model with the measured detector gain |
| tdc_ps | root difference of tdc_dco_ps and dco_ps |
| mash_ps | MASH 1-1-1, multi-rate model |
| mash_lti_ps | MASH 1-1-1, LTI prediction |
| bang_bang_ratio | gain of e on the phase error against the linear 2 half steps a step |

A missing key, a non-integer FCW, a MASH clock that is not fRF divided by an integer, a TDC step that does not fit the FCW or a shift outside 0 to 3 raises an error. `tracking_response(params, amplitude_steps, shift, frequencies_hz)` gives the bandwidth and peaking of the quantized, noisy loop under sinusoidal phase modulation of the reference. `quantized_loop.step_response(error, move_steps, move_cycle, fref_hz)` gives them from the DCO phase error of a run after a reference move, for example one from `step_twin.run_twin`. `model/noise_budget.py` run as a script prints the budget at FCW 14 to 18 for given KFINE and DCO noise.

### 6.3 Published example

The model is checked on the example of section V of the same paper: F(z) = 2^-3 + 2^-8/(z - 1), 40 MHz reference, FCW 25, 1 GHz, 10 kHz/LSB, a DCO with a -162 dBc/Hz floor and -130 dBc/Hz at 1 MHz, and the MASH 1-1-1 at fRF/4. Its own time-domain run models the loop at the DCO rate with a linear phase detector and a MASH 1-1-1 on the tuning word, for 262144 reference cycles (seed 7). Spectra are compared as means over bands of a sixth of a decade from 10 kHz to 100 MHz. The results of `noise_budget.example_check()` (tests/test_noise_example.py, and model/plot_noise_example.py, which draws doc/plots/noise_example.png) are listed in the following table.

| case | model against the run | LTI against the run | model against LTI below 20 MHz |
| --- | --- | --- | --- |
| DCO alone | 0.72 dB | 6.52 dB | 5.80 dB |
| DCO and MASH | 0.72 dB | 6.64 dB | 6.45 dB |
| MASH alone, DCO silent | 0.94 dB | 213.3 dB | 212.4 dB |

The model agrees within 2 dB and the LTI prediction does not. With the DCO on, the gap lies below about 30 kHz, where the DCO floor folded from the reference images exceeds the loop-suppressed DCO noise, and the MASH term lies 8 dB or more under the DCO term below half the reference. A MASH term replaced by its LTI form, doubled or halved then still passes within 2 dB, so the MASH alone is compared as well. Its in-band noise is almost all folded from the images, near -154 dBc/Hz from 10 kHz to 600 kHz where the LTI shape gives -240 to -367 dBc/Hz. The same run compared with the model without its aliasing sum misses by 213 dB, and the model doubled or halved misses by more than 2 dB (tests/test_noise_example.py).

### 6.4 Slow corner

The slow-corner figures use KFINE of 6.98 MHz near 4 GHz from the DCO bench, scaled as f², with the gains that `loop_gains.design` sets for that KFINE (4 MHz, ζ = 1.5, delay 3.85 cycles). The DCO noise is the schematic estimate of model/dco_noise.py at the slow corner (coarse 9, fine 14, 4.00 GHz), a white part of -94.9 dBc/Hz at 1 MHz with a 1/f³ corner at 76 kHz (doc/notes/model-dco-noise-estimate.md), scaled as f². The budget with the LOCKCFG shift of section 6.5 (0) is listed in the following table (`model/noise_budget.py --kfine-4ghz 6.98e6 --dco-dbc -94.9 --flicker-hz 76e3 --lock-shift 0 1 --tracking`). doc/plots/phase_noise.png shows the spectra at FCW 14 (`model/plot_phase_noise.py`).

| FCW | rj_ps | run_ps | mash_edges_ps | tdc_dco_ps | dco_ps | tdc_ps | mash_ps |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 14 | 2.97 | 3.34 | 2.11 | 2.59 | 0.95 | 2.41 | 1.44 |
| 15 | 2.68 | 3.08 | 2.10 | 2.26 | 0.90 | 2.07 | 1.44 |
| 16 | 2.38 | 3.38 | 2.95 | 1.65 | 0.78 | 1.46 | 1.72 |
| 17 | 2.47 | 2.94 | 2.16 | 2.00 | 0.85 | 1.81 | 1.45 |
| 18 | 2.29 | 2.81 | 2.17 | 1.79 | 0.83 | 1.59 | 1.43 |

The estimate is largest at FCW 14. With the full weight of e = ±1 the TDC and DCO part grows against the halved weight (1.01 to 1.15 ps with shift 1), because the loop follows the TDC's quantization more closely. At FCW 16 the coherent images of section 6.1 raise the MASH noise that the TDC samples (mash_edges_ps 2.95 ps). The MASH term exceeds its LTI prediction (0.46 to 0.75 ps), because the modulator noise folded from the reference images fills the band up to the loop bandwidth. With the half step removed (e = 2(PHR - PHV)), FCW 14, KFINE 7 MHz and the acquisition gains, the same model gives 7.66 ps against 2.29 ps with it (tests/test_noise_quantized.py).

### 6.5 Bang-bang gain and LOCKCFG shift

In lock e is a sign, so its gain on the phase error rises as the jitter falls. On the quantized loop with the noise of section 6.4 the ratio to the linear gain is 3.73 to 4.41 over FCW 14 to 18 with the acquisition gains. Under phase modulation the error is set by the modulation instead, and the ratio falls to about 2 at 0.3 steps and to its lowest near 0.6 to 1 step, where the error sits on the edges of the ±1 code. A weight shift for e = ±1 taken from the noise-only ratio is therefore too deep. The bandwidth and peaking over FCW 14 to 18 at six amplitudes are listed in the following table (`model/noise_budget.py --kfine-4ghz 6.98e6 --dco-dbc -94.9 --flicker-hz 76e3 --lock-shift 0 1 --tracking`, model, modulation frequencies of 0.3 to 60 MHz and 16384 cycles a point after 2048 to settle).

| amplitude, steps | bandwidth, shift 0 | peaking, shift 0 | bandwidth, shift 1 | peaking, shift 1 |
| --- | --- | --- | --- | --- |
| 0.3 | 6.55 to 7.61 MHz | 0.92 to 1.05 dB | 3.22 to 3.78 MHz | 0.56 to 0.96 dB |
| 0.6 | 3.34 to 3.83 MHz | 0.56 to 0.63 dB | 1.72 to 1.95 MHz | 0.49 to 0.86 dB |
| 1 | 3.97 to 4.88 MHz | 0.37 to 0.62 dB | 2.32 to 3.70 MHz | 0.40 to 0.72 dB |
| 1.5 | 3.55 to 4.07 MHz | 0.29 to 0.51 dB | 3.37 to 3.87 MHz | 0.46 to 1.28 dB |
| 2 | 3.81 to 4.41 MHz | 0.31 to 0.87 dB | 3.75 to 4.33 MHz | 0.87 to 1.57 dB |
| 3 | 3.72 to 4.26 MHz | 0.55 to 0.98 dB | 3.70 to 4.24 MHz | 0.95 to 1.38 dB |

The LOCKCFG weight shift (bits 13:10) resets to 0, so the loop keeps the acquisition gains in lock. Shift 1 meets both limits at 0.3 and 3 steps, which is all that was measured before, but drops the bandwidth under 2 MHz at 0.6 step. The jitter estimate with shift 0 is 2.29 to 2.97 ps over FCW 14 to 18, against 1.37 to 1.59 ps with shift 1 (same command), both within the 4 ps stretch limit. The model bench measures the bandwidth and peaking at the same six amplitudes, at FCW 14 to 18 over noise seeds 1 to 3, and prints the worst (section 7).

### 6.6 Limits of the estimate

Reference and supply noise are not included. The quantized run samples the DCO at the reference edges, so its DCO noise above 125 MHz is folded into the band, and the MASH part that is taken out of it rests on the linearized loop. The filter is taken in floating point, and the loop delay is a fixed 3.85 cycles, while the logic's runs from 3.3 to 4.3 cycles with the FCW and the phase of div_clk. The DCO noise was estimated at one code and corner and is scaled as f² to the other FCWs.
