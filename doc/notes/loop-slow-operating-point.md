# Loop bench: the whole deck finds no operating point at the slow corner

Every run of benches/loop.sp at the slow corner stops before its first time point. Gmin stepping and source stepping both fail, the transient operating point ends with "timestep too small", and every node voltage is NaN. The fit's probe runs at coarse codes 0, 20, 40 and 60 all fail this way, so the loop bench ends in its fit and prints no figure at slow. At tt and fast the same deck starts.

Cause: the samplers' input inverters that kfc_tdc gained for the REF-state phase load (doc/notes/kfc_tdc-phase-load.md). The same deck at slow, coarse 0, starts with the previous kfc_tdc, and with the output latches but without the input inverters.

Attempts, each on the failing deck at slow, coarse 0 or 20, fine 16, with a 5 ps transient:

| attempt | result |
|---------|--------|
| .nodeset of every latch output (q low, qb high) | fails |
| .ic of every latch output and sense node | fails |
| gminsteps 2000, srcsteps 200, itl1 and itl6 1000 | fails |
| .ic of the input inverters' outputs on the rails | fails |
| .nodeset of the input inverters' outputs on the rails (0.665 V), coarse 0 | starts |
| the same with 0.7 V, coarse 20, inside the loop bench | fails |
| output latches without the input inverters, coarse 0 | starts |

Fix: not found yet. The rows of the loop bench stand in signoff/pending at slow. The next step is to give each inverter a defined operating point that does not depend on the ring's metastable point, or to start the deck from a saved transient state.

The threshold sweep at the fast corner also stopped with too small a step 4.04 ns into its run, where a REF edge came close to the samplers' threshold. With a 1 ps maximum step the same deck ran to its end, so the sweep now runs at 1 ps.
