# Logic bench: a fast temperature ramp never reached lock

The first temperature ramp of the logic bench ran from -40 to 110 degC in 40 us (3.75 degC/us) from reset release. The sequencer changed the coarse code 57 times and lock was never asserted.

Cause: at -0.09 %/degC the ramp moved the DCO by about 13.5 MHz/us. The loop is of type 2, so a frequency ramp leaves a constant phase lag of roughly 2 pi (df/dt) / wn^2, about 1.2 TDC steps at the designed bandwidth. That is outside the lock window of one half step, and the search itself ran against a moving band.

Fix: the temperature is held for 5 us after reset release, so the loop locks first, and the ramp then runs over 300 us (0.5 degC/us, about 0.16 steps of lag). This is still many orders of magnitude faster than any thermal change on the die.
