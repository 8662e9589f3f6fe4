# Model bench: no runs with the KFINE count miscounted

The sequencer counts TDC steps over 32 reference cycles at fine codes 28 and 4, takes the difference as KFINE and reads alpha and rho from kfc_gain_table. The kelforwardclock design review (section 2, finding R9) asks for bandwidth and peaking at every corner with that count forced 2 steps high and low. The model bench ran only the calibrated count.

Fix: kfc_model_tb takes `+kfine_offset=N`. As soon as the sequencer has taken its count at fine code 28, the testbench lowers that count by N with a force and release of `sequencer.slow_count`, so KFINE comes out N steps high. The gains, the preset and the band step then follow from it as they would from a miscounted calibration, and the logic under rtl/ is not changed. Every calibration of a run is changed in the same way. The bench runs each FCW and amplitude with N = +2 and −2 after the nominal runs. It checks that each forced run logged the change and that its KFINE is its nominal run's moved by N, because both runs are identical up to the count. bw_min_mhz, bw_max_mhz and peaking_db are now the worst over the nominal and forced runs, and the two groups are also printed apart (bw_nominal_min_mhz, bw_nominal_max_mhz, peaking_nominal_db, bw_forced_min_mhz, bw_forced_max_mhz, peaking_forced_db). modulation.txt in the run folder lists every run with its KFINE, gains, bandwidth and peaking.

## 1. Results

The bench was run with `signoff sim signoff/kelforwardclock.toml model` at slow and at tt on the schematic, with the DCO noise of doc/notes/model-noiseless-dco.md. The KFINE counts and the gains that calibration set at slow are listed in the following table.

| FCW | KFINE −2, nominal, +2 | alpha, rho at −2 | alpha, rho at nominal | alpha, rho at +2 |
| --- | --- | --- | --- | --- |
| 14 | 133, 135, 137 | 0.156, 0.00195 | 0.156, 0.00195 | 0.156, 0.00195 |
| 15 | 151, 153, 155 | 0.156, 0.00195 | 0.125, 0.00171 | 0.125, 0.00171 |
| 16 | 169, 171, 173 | 0.125, 0.00171 | 0.125, 0.00171 | 0.125, 0.00171 |
| 17 | 191, 193, 195 | 0.109, 0.00146 | 0.109, 0.00146 | 0.109, 0.00146 |
| 18 | 207, 209, 211 | 0.109, 0.00146 | 0.109, 0.00122 | 0.094, 0.00122 |

A change of 2 steps moves the gains only where the count crosses a step of the table (152, 208 and 210 at slow). At tt the counts are 73 to 128, and the gains moved at FCW 14 (+2), 15 (+2) and 18 (+2). The figures of both runs are listed in the following table.

| figure | slow, nominal | slow, forced | tt, nominal | tt, forced | limit |
| --- | --- | --- | --- | --- | --- |
| lowest bandwidth, MHz | 3.118 | 2.915 | 3.106 | 2.936 | at least 2 |
| highest bandwidth, MHz | 3.675 | 3.892 | 3.839 | 3.852 | at most 12 |
| peaking, dB | 1.628 | 1.702 | 1.744 | 1.726 | at most 2 |

Every forced run meets the limits at both corners. At slow the lowest forced bandwidth comes from FCW 18 at +2 (0.3 steps), where alpha drops from 0.109 to 0.094, and the highest from FCW 15 at −2 (3 steps), where alpha rises from 0.125 to 0.156. At tt the extreme forced figures came from runs whose gains equal the nominal ones (FCW 18 and 14 at −2), so they show the scatter of the noise (doc/notes/model-noiseless-dco.md) rather than the miscount. The run at fast was not made.

The bench took 701 and 818 CPU seconds in two runs at slow, which printed the same figures, and 552 s at tt. The CI run at 1c5b59a gave 601 s and 427 s, and a run of the same command at slow just before this change gave 580 s. The run folder's cpu.txt gives the stages, which are listed in the following table.

| stage | slow, first run | slow, second run | tt |
| --- | --- | --- | --- |
| block fits | 409 s | 469 s | 430 s |
| DCO noise (model/dco_noise.py) | 163 s | 213 s | not run |
| build and cold starts | 27 s | 29 s | 26 s |
| bring-up cases | 32 s | 35 s | 32 s |
| jitter estimate | 2 s | 2 s | not run |
| modulation runs, 30 | 69 s | 69 s | 64 s |

The 10 modulation runs took about 17 s before, so the forced runs and the noise add about 50 s. The rest of the rise lies in the ngspice stages, which this change does not touch and whose CPU time moved by 110 s between the two slow runs on the shared machine.
