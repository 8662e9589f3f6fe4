# kfc_core: latch in the sequencer's alpha term

The sequencer recovers the integrator from the tuning word as TW + alpha * e when it records a band hop. The first version computed alpha * 1 in an always_comb block whose local rounding variables were assigned only on the branch for shifts above 12. Verilator's default lint stopped with LATCH on both variables.

The term is now a function that assigns every variable on each path, in the same form as the filter's own scaling, and the block lints clean.
