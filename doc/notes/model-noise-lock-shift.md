# Noise model: a lock weight taken from the lock ratio drops the bandwidth

In lock the decoded error is a sign, and its gain on the phase error rises as the jitter falls. On the quantized loop at the slow corner (KFINE 6.98 MHz near 4 GHz, DCO noise of -94.9 dBc/Hz white at 1 MHz from 4 GHz with a 76 kHz corner from model/dco_noise.py, the MASH 1-1-1 at fRF/8) the gain was 3.85 to 5.39 times the linear one over FCW 14 to 18 with the acquisition gains. A LOCKCFG weight shift set to cancel that ratio would be 2. With shift 2 the bandwidth under phase modulation of 0.3 TDC steps was 1.60 to 1.84 MHz, and with shift 3 it was 0.86 to 1.00 MHz, both under the specification's 2 MHz.

The cause is that the ratio depends on what drives the phase error. In lock with noise alone the error is 0.07 to 0.11 steps rms, and the sign detector's gain is high. A modulation of 0.3 steps sets the error itself, and the ratio falls to about 2, so a weight cut by 4 or 8 leaves the small-signal loop well below its designed 3.5 MHz.

The fix chooses the shift on the judgement that the limits use, the bandwidth and peaking under modulation of 0.3 and 3 steps, rather than on the lock ratio. Shift 1 gave 3.08 to 3.63 MHz and at most 1.03 dB at 0.3 steps, and 3.37 to 3.98 MHz and at most 1.49 dB at 3 steps, and its jitter estimate was lower than with shift 0 (1.24 to 1.55 ps against 1.83 to 2.38 ps). The figures come from the model (`model/noise_budget.py --kfine-4ghz 6.98e6 --dco-dbc -94.9 --flicker-hz 76e3 --lock-shift 0 1 2 3 --tracking`), and tests/test_noise_tracking.py keeps shift 1 inside the limits and shift 3 outside them.
