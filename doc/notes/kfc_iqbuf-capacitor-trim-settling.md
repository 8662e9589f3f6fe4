# kfc_iqbuf: skew node held back by the trim capacitors

A PMOS switch passes the high part of the swing, so its capacitor loads the fall of the skew node before mid-rail and its rise after it. In the first one-sided candidate (4-fin skew stage, 0.5 fF units) the skew node of the I chain at code 0, tt and 4.5 GHz rose quickly to 0.33 V and then took about 100 ps to reach 0.65 V. It never reached the 0.70 V rail before the next fall, which then started early, so the steps shrank towards code 0 (0.13% against 0.4% near the middle). The same candidate at 2.25 GHz, where the node settles, gave 0.65 to 0.89 ps a code in that half against 0.28 to 0.86 ps a code at 4.5 GHz.

Helpers that are enabled by the top trim bit (a strong pull-down for the upper half and a strong pull-up for the lower half) made each half linear but moved the duty cycle by 5.3% between codes 31 and 32. The helpers now act on every edge but only after the output has switched. The pull-up helper is two PMOS devices in series, gated by the first stage and by the output, and the pull-down helper is its NMOS mirror, so the helper starts after the crossing and stops as soon as the input changes. With 8-fin helpers the candidate gave steps of 0.265% to 0.351% at tt and 4.5 GHz.

These runs used scratch netlists that were not kept in the repository, so they cannot be repeated from it. The helpers are part of both candidates that benches/iqbuf_candidates.py writes.
