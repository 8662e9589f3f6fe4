# Loop bench: a sweep edge on the threshold leaves the sampler undecided

The first TDC threshold sweep (tt, 17 REF edges 0.5 ps apart across the lock point's slot edge, 110 ps of REF high each) stopped with "q5 had not resolved 111 ps after a sweep edge". Fifteen edges decided within 31 ps of REF. The edge at -5.13 ps from the slot edge still had q1 at 0.58 V and q5 at 0.52 V when REF fell, and both settled to the new slot only afterwards.

Cause: that edge landed within a fraction of a picosecond of the sampler's threshold, where the StrongARM stage starts from an input of a few millivolts and regenerates slowly. This is ordinary metastability, not a fault of the sampler.

Fix: an edge whose sampler word is still between the rails at the fall is left out and counted (more than two fail the sweep). The decided edges on either side bound the threshold, and the measured gap is written into the fit as the aperture. Measured again from the same run's waveforms, the sweep gave a threshold of 5.13 ps with a gap of 1.2 ps, a clock-to-q of 30.6 ps and words held through REF low (tdc_latched 1). That sweep ran on an intermediate kfc_tdc. With kfc_tdc as it stood for the bench run at tt in doc/notes/loop-two-run-route.md (637 devices in the deck), every edge decided and the threshold was 8.10 ps (gap 0.53 ps, clock-to-q 51 ps).
