# kfc_dco: bank bias drifts for 200 ns after a start

At fixed codes (tt, coarse 34, fine 21) the DCO alone rose from 3.99985 GHz (2 to 12 ns) to 4.00284 GHz (192 to 202 ns), 750 ppm with a time constant of about 50 ns. In the loop run the integrator chased this ramp, so tuning-word steps of 0.4 codes left the phase slope unchanged, and the preset fit, timed before 21 ns, sat below the ring of the loop run. The loop did not settle at tt or slow.

Cause: every start and every code change couples the ring's mean voltage into the switch nodes of both banks through about 3 pF of bank capacitance. Their bias vbias came from a 53.6k/26.4k divider (17.7 kohm), so it returned with a time constant of about 50 ns and the ring's load moved with it.

Fix: the divider is 2.68k/1.32k (880 ohm, 175 uA at 0.7 V), which settles the same load in about 2.6 ns. The DCO bench now prints dco.drift_ppm, the change between the 10 ns windows from 20 ns and 50 ns after a supply-ramp start and after a step of the coarse MSB, whichever is worse. signoff sim of the bench dco at tt gave 3.5 ppm (ramp) and 0.07 ppm (MSB step) at wire 1, and 1.5 ppm and 0.7 ppm at wire 2. A hand run of the drift deck at slow with wire 2 gave 8.8 ppm and 1.2 ppm. The limit is 20 ppm. The dithered fine bank tunes at its static step (3.959 against 3.957 MHz a code at tt), so the dither was not the cause that the first loop's notes named.
