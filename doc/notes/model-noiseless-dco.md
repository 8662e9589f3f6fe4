# Model bench: phase modulation on a noiseless DCO

The model bench measures bandwidth and peaking by modulating the reference phase by 0.3 and 3 TDC steps on kfc_top closed around the fitted models. In lock the TDC acts as a sign detector, whose gain depends on everything that moves the phase error. The DCO model had no noise, so only the modulation and the MASH dither of the fine bank set that gain, and the runs did not show the loop with the ring's own jitter.

Fix: kfc_dco_model adds white frequency noise when the fit file holds `dco_noise_dbc_1mhz`, the white part of L(f) at 1 MHz from 4 GHz in dBc/Hz. Each slot of the ring gets a Gaussian term of variance c·T, where T is the nominal slot time and c = L(1 MHz)·(1 MHz / 4 GHz)². The draws come from the model's own generator, seeded by `+dco_noise_seed` (1 unless given), so a run repeats exactly. Because c is held in every band, L(f) follows the square of the ring frequency, as in model/noise_budget.py. A fit without the key gives the noiseless ring as before, so the step twin and the logic bench, which read the committed fits in tests/cases, are unchanged. Flicker FM is not modelled, because below its corner (76 kHz at slow) the loop gain exceeds 30 dB and a modulation run lasts only 28 µs.

The bench writes the key into fit.txt before any logic run, so the cold starts, the bring-up cases and the modulation runs all carry the noise. The source of the level is written in fit.txt and noise.txt, and the level is printed as noise_dbc.

## 1. Noise at each corner

model/dco_noise.py runs only at the slow corner. The tt and fast corners use the slow corner's estimate, −94.9 dBc/Hz white at 1 MHz from 4.00 GHz ("DCO phase noise estimate", section 2), and the bench says so in its output. The reason is CPU time. The script took 129 to 161 s at slow in the runs of that note and 163 and 213 s in the two slow runs below, while hand runs of it at tt and fast took 191 s and 212 s on the shared machine. The forced KFINE runs and the noise already add about 50 s to the modulation runs (doc/notes/model-kfine-forced-counts.md), so the script would take the bench at tt and fast well past 150 s over its earlier figures.

The hand runs at tt and fast used codes near 4 GHz from the committed fits, with the ring period given to the script. Their estimates are listed in the following table.

| corner | codes (coarse, fine) | white at 1 MHz, dBc/Hz | 1/f³ corner | CPU time |
| --- | --- | --- | --- | --- |
| slow (bench runs) | 9, 14 | −94.9 | 76 kHz | 163 and 213 s |
| tt (hand run) | 35, 10 | −98.4 | 129 kHz | 191 s |
| fast (hand run) | 88, 14 | −101.8 | 208 kHz | 212 s |

The tt and fast corners therefore run with 3.5 and 6.9 dB more white FM than their own estimates. The fast hand run read a linearity error of −9.2% on its doubled kick, against +5.5% at slow, so its figure is the less certain one.

## 2. Results

The bench was run with `signoff sim signoff/kelforwardclock.toml model --corner slow` before and after the change, on the schematic. Two runs after the change printed the same figures. The following table compares the runs with the calibrated KFINE count.

| figure | before (no noise) | after (noise) |
| --- | --- | --- |
| bandwidth, 0.3 steps, MHz | 3.155 to 3.700 | 3.134 to 3.422 |
| bandwidth, 3 steps, MHz | 3.089 to 3.618 | 3.118 to 3.675 |
| peaking, 0.3 steps, dB | 0.842 | 0.806 |
| peaking, 3 steps, dB | 1.675 | 1.628 |
| lock_us | 1.862 | 1.830 |
| rj_ps | 1.414 | 1.414 |

Runs whose gains came out equal with and without a forced KFINE count differ only in their noise and dither. At slow and tt they spread by up to 0.17 MHz and 0.30 dB at 0.3 steps and by up to 0.09 MHz and 0.10 dB at 3 steps, which is the scatter of one seed. At slow the noise lowered the 0.3-step bandwidth at FCW 17 and 18 by 0.26 and 0.28 MHz, more than that scatter, as a sign detector with more jitter at its input would. The other bandwidths moved by −0.02 to +0.12 MHz and the peaking by −0.05 to +0.13 dB. With the same DCO noise the noise budget's quantized loop gave 3.08 to 3.63 MHz at 0.3 steps and 3.37 to 3.98 MHz at 3 steps, with at most 1.49 dB (doc/notes/model-noise-lock-shift.md). The bench's nominal runs now give 3.13 to 3.42 MHz and 3.12 to 3.68 MHz, with at most 1.63 dB.

The same command at tt, with the slow corner's noise, gave 3.11 to 3.84 MHz and 1.74 dB in the nominal runs and a lock_us of 1.40. The CI run at 1c5b59a gave 3.13 to 3.88 MHz, 1.69 dB and 1.40 µs there without noise.
