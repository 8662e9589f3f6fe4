# Loop bench: the whole deck finds no operating point at the slow corner

Every run of benches/loop.sp at the slow corner stopped before its first time point. Gmin stepping and source stepping both fail, the transient operating point ends with "timestep too small", and every node voltage is NaN. The fit's probe runs at coarse codes 0, 20, 40 and 60 all fail this way, so the loop bench ended in its fit and printed no figure at slow. At tt and fast the same deck started.

Cause: the samplers' input inverters that kfc_tdc gained for the REF-state phase load (doc/notes/kfc_tdc-phase-load.md). The same deck at slow, coarse 0, starts with the previous kfc_tdc, and with the output latches but without the input inverters.

Attempts, each on the failing deck at slow with a 5 ps transient:

| attempt | result |
|---------|--------|
| .nodeset of every latch output (q low, qb high), coarse 0 | fails |
| .ic of every latch output and sense node, coarse 0 | fails |
| gminsteps 2000, srcsteps 200, itl1 and itl6 1000, coarse 0 | fails |
| gmin 1e-10, coarse 20 | fails |
| .ic of the input inverters' outputs on the rails, coarse 0 | fails |
| .nodeset of the input inverters' outputs on 0 and 0.7 V, coarse 20 | fails |
| .nodeset of the input inverters' outputs on 0 and 0.665 V (the slow supply), coarse 0 and 20 | starts |
| output latches without the input inverters, coarse 0 | starts |
| no operating point (uic), coarse 20 | starts, from every node at 0 V |

Fix: benches/loop.sp seeds the operating point with the input inverters'
outputs on the rails of the corner's own supply. The source stepping then
completes. The margin is thin, since a guess 35 mV above the rail still
fails, so a failure at a new code or corner is to be expected and shows as a
failed fit run.

At slow the fit's probe at coarse code 60 runs near 2 GHz, so a 2.5 ns probe
held too few cycles to time. The two probes now run for 4 ns.

The threshold sweep at the fast corner also stopped with too small a step 4.04 ns into its run, where a REF edge came close to the samplers' threshold. With a 1 ps maximum step the same deck ran to its end, so the sweep now runs at 1 ps.

With the operating point found, the slow corner's run stops one step later.
The clocked preset run times the ring from 12.5 to 20.5 ns after its start,
and at slow its two halves differ by 45 ppm against the 40 ppm that the fit
allows, because the ring still settles from its start (the DCO bench's drift
after a supply ramp is 19.1 ppm at slow between its 20 and 50 ns windows).
The next step is to time the clocked run from 20 ns, where the DCO bench
shows the ring settled.

A hand run of the loop bench at slow with the clocked run timed from 20.5 to
28.5 ns (the committed bench times it from 12.5 ns, and that change is not in
the tree) passed the fit and gave: settling run 4 cycles within one step but
not within a quarter step in 48 cycles (49), transistor run with no count or
sign error and no response window taken, agreement 17.0%, REF-state split
23.8 ppm, ring 199 ppm above the fit, 3040 CPU seconds. So the quarter-step
row would still be missed at slow.

The fit now times the ring from 20 ns, over two whole MASH repeats with the
logic running at zero gains (doc/notes/loop-preset-offset.md). A run of the
bench at slow with that fit (signoff sim of the bench loop, slow, schematic)
passed the fit and gave 6 cycles to settle, 28 within a quarter step, no count
or sign error, a REF-state split of 26.2 ppm and an agreement of 20.1%. The
49 cycles of the hand run came from its settling model, which had taken the
ring 199 ppm fast from a preset figure that the MASH's wander had set off.
