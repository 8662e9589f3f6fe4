# kfc_tdc: threshold of a first edge from rest

The first threshold sweep placed a single reference edge about 0.5 ns after the start of the transient. At tt the slot edges read two different thresholds, -14.79 ps for edges 0 to 3 and -14.41 ps for edges 4 to 7. With every phase started at its steady-state level they read -14.94 ps and -15.47 ps, and five more DCO periods of settling did not close the gap (-15.02 ps and -15.47 ps).

The cause is the nine-transistor sampler itself. The tail and the two stack nodes are not precharged, so they float while ref is low and keep a charge set by the operating point and by the phase edges coupled through the input gates. An edge from rest therefore starts from a state that no reference cycle in the loop ever sees.

The benches now precede the measured edge by a full reference cycle (2 ns of evaluation and 2 ns of precharge). Edges 0 and 4 then agree exactly at -14.85 ps (tt, 0.1 ps bisection). Moving the previous edge by half a DCO period, which reverses every earlier phase decision, moves the threshold by 0.04 ps, so the memory of the previous decision is negligible in the loop.
