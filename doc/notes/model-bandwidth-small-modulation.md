# Model bench: bandwidth under 2 MHz with 0.3-step modulation

The model bench at tt (hand run, schematic fit in tests/cases/fit_tt.txt) gave a jitter-transfer bandwidth of 1.67 to 1.91 MHz over FCW 14 to 18 with 0.3 TDC steps of reference phase modulation, against the specification's 2 MHz. With 3 steps it gave 3.18 to 3.83 MHz, and the peaking was 1.49 dB at most.

The gains at lock were those that calibration set (GAIN read at the lock flag), and LOCKCFG kept its reset weight, a right shift of 2 for e = +1 or -1. A tone of 0.3 steps moves the reference by less than one step, so the decoded error should seldom leave +1 and -1 and the loop should run mostly on the reduced weight, while a 3-step tone reaches the acquisition gains. The model has no ring jitter, so nothing else sets the sign detector's gain. This cause is inferred from the two amplitudes and has not been confirmed by a run with another weight.

No fix has been made. The weight after lock is set by the logic from the quantized loop's ratio, and the row stays unmet at tt until it is revised there.
