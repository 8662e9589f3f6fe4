# Loop bench: the MASH dither hides the samplers' REF-state load

The ring's frequency in the REF-high halves of the transistor run, compared with its REF-low halves, read +25 ppm at tt. The samplers' load on the phases was known to move the ring by about 500 ppm between the two states before kfc_tdc had output latches, so a figure this small needed a check.

Cause: the fine bank takes a new code at every divided clock edge, and at FCW 16 the divided clock runs at twice the reference, so each REF half holds about one MASH output. The MASH 1-1-1 puts most of its noise near half its own clock, which alternates the code between the two halves. In that run the bank averaged 21.78 codes in the REF-high halves and 22.15 in the REF-low halves, and 0.37 codes at 4.2 MHz a code is about 370 ppm.

Fix: loop.tdc_load_ppm takes each half's mean bank code from the saved bank inputs and removes its share at the fitted fine step before the two states are compared (loop_metrics.ref_state_split_ppm). The same run then read -340 ppm. A least-squares fit of the half-period frequencies to the code, the REF state and a drift gave -4.21 MHz a code and -357 ppm for the REF state, which confirms both the step and the split.

These figures come from one transistor run of the bench at tt by hand (schematic, an intermediate kfc_tdc with output latches and 609 devices in the deck, 42 REF halves from 21 ns). The row of 50 ppm is not met with that TDC. With kfc_tdc as it stood for the bench run at tt in doc/notes/loop-two-run-route.md (637 devices in the deck), the same measurement gave 23.6 ppm.
