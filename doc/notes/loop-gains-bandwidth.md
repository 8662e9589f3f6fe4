# Loop gains: bandwidth under modulation after the registered error

## 1. Failure

With the registered error the gain table was designed for 3.5 MHz at ζ = 1.5 and a delay of 3.85 cycles. After the shorter cold start was merged with it, the model bench at fast (`signoff sim signoff/kelforwardclock.toml model --corner fast`, tree of commit 006c446, model) missed bandwidth_low with 1.978 MHz against 2 MHz. The case was FCW 15, 1 step of modulation, noise seed 3. Its response lay at -3.1 dB at 2 MHz and rose again to -2.1 dB at 2.5 MHz, and seeds 1 and 2 of the same case gave about 3.6 MHz. The first -3 dB crossing is the figure, so the dip decides it.

The cause is the quantized loop, not the cold start. Near 1 step of modulation the error sits on the edges of the ±1 code, and the effective gain of the TDC then depends on the state in which the loop meets the tones. The note on the lock time (section 6) shows the same dip under 2 MHz in 3 of 24 states on the sequencer before its change. The bench samples one state per case, so a change of lock timing or gains can move it onto a low state.

## 2. Study

The modulation runs of the model bench were run on the fit files of the three model-bench runs at 006c446, with noise seeds 1 to 6 in place of the bench's 1 to 3, amplitudes 0.3, 0.6, 1, 1.5 and 3 steps, FCW 14 to 18, and the forced KFINE counts at FCW 14, 16 and 18 (180 runs a corner, model). Each gain table came from model/gain_table.py with the target changed. The seeds include those of the bench, so the choice was not made on separate cases. The worst figures per corner are listed in the following table.

| target | corner | lowest bandwidth, MHz | highest bandwidth, MHz | largest peaking, dB |
| --- | --- | --- | --- | --- |
| 3.5 MHz, ζ 1.5 | slow | 2.895 | 7.587 | 1.721 |
| | tt | 2.698 | 7.555 | 1.921 |
| | fast | 1.978 | 7.610 | 1.477 |
| 4.0 MHz, ζ 1.5 | slow | 3.209 | 8.152 | 1.907 |
| | tt | 3.332 | 8.182 | 1.807 |
| | fast | 3.398 | 8.049 | 1.732 |
| 4.0 MHz, ζ 1.8 | slow | 3.284 | 8.810 | 1.668 |
| | tt | 2.951 | 8.117 | 1.921 |
| | fast | 2.314 | 8.384 | 1.839 |
| 3.75 MHz, ζ 1.8 | slow | 2.376 | 8.355 | 1.696 |
| | tt | 1.950 | 7.790 | 2.006 |
| | fast | 2.314 | 8.203 | 1.572 |

A higher damping did not remove the dips, and 3.75 MHz at ζ 1.8 missed both rows at tt. 4 MHz at ζ 1.5 kept the lowest bandwidth above 3.2 MHz at every corner and is the table now in rtl/kfc_gain_table.sv. ζ stays at 1.5, the lowest damping with which the logic bench's temperature ramp holds lock (note on the registered error, section 6.2).

## 3. Margins

Peaking is the thin row. Every table of the study reached 1.7 to 2.0 dB at 0.3 step, where the error is mostly ±1 and the bang-bang gain is high, and 4 MHz gave 1.907 dB at slow (FCW 17, seed 1). The linear loop gives at most 1.3 dB, so the margin is set by the quantizer, not by the gains' damping. The jitter estimate rises a little with the wider band, because more of the TDC's quantization is followed.

## 4. Runs with the new table

| run | command | tree | figures |
| --- | --- | --- | --- |
| model bench, slow | `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml model --corner slow` | 2c3c303 | lock 1.310 µs, bandwidth 3.21 to 8.15 MHz, peaking 1.91 dB, rj 3.03 ps at FCW 14 (estimate), 807 CPU s |
| model bench, tt | the same with `--corner tt` | 2c3c303 | lock 1.302 µs, bandwidth 3.33 to 8.18 MHz, peaking 1.78 dB |
| model bench, fast | the same with `--corner fast` | 2c3c303 | lock 1.282 µs, bandwidth 3.40 to 8.01 MHz, peaking 1.60 dB |
| logic bench, tt | `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml logic --corner tt` | 2c3c303 | 0 failures of 98 cases, largest hop excursion 1.44 steps |
