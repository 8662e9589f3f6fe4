# kfc_iqbuf: operating point lost on floating trim nodes

Every switched capacitor of the capacitor trim candidates sits on a net that only an off switch connects while its weight is unused. At tt and 4.5 GHz the first candidate failed its operating point in the run with codes 31 and 63 ("Transient op failed, timestep too small" after gmin and source stepping failed). With a resistor from each such net to the rail that its switch passes, the runs converged. The resistor is 40 MOhm for the unit weight and scales down with the weight, so the time constant against the capacitor stays the same for every bit and the weights stay binary.

At the fast corner the runs still failed at codes 0, 8, 48 and 63, and the solver's last node voltages were NaN throughout the deck, the trim sources included. Those codes leave the middle node of a NAND or NOR stack of the decoder between two off devices, and the helper stacks of the skew stage do the same at the start of every run. A 10 MOhm tie from each stacked node to the rail of its stack removed every failure at fast, at a static cost of at most 0.05 uW a tie.

These runs used scratch netlists that were not kept in the repository, so they cannot be repeated from it. Both ties are part of the candidates that benches/iqbuf_candidates.py writes.
