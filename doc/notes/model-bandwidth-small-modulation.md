# Model bench: bandwidth under 2 MHz with 0.3-step modulation

The first full run of the model bench at tt (hand run on the schematic fit) gave a jitter-transfer bandwidth of 1.67 to 1.91 MHz over FCW 14 to 18 with 0.3 TDC steps of reference phase modulation, against the specification's 2 MHz. With 3 steps it gave 3.18 to 3.83 MHz, and the peaking was 1.57 dB at most.

The gains at lock were those that calibration set (GAIN read at the lock flag), and LOCKCFG held a weight of a right shift of 2 for e = +1 or -1. A tone of 0.3 steps moves the reference by less than one step, so the loop runs mostly on that reduced weight, while a 3-step tone reaches the acquisition gains. The model has no ring jitter, so nothing else sets the sign detector's gain.

The logic's reset value of LOCKCFG now holds a shift of 1. The last run at tt, with that value and the logic sources of that time, gave 3.13 to 3.72 MHz at 0.3 steps and 3.20 to 3.88 MHz at 3 steps, with 1.69 dB peaking. Because the logic sources differed between the two runs in more than this field, the weight is the likely cause rather than a proven one.
