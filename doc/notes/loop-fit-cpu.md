# Loop bench: the fits take a third of the bench's CPU time

The bench run at tt in doc/notes/loop-two-run-route.md took 3263 CPU seconds, over the 35 CPU minutes (2100 s) that kelforwardclock architecture, section 5, gives the bench at each corner. The fits alone (`benches/loop.py --fit-only`, tt, two workers) took 1204 CPU seconds in thirteen runs of the 637-device deck.

Cause: six coarse probes ran 3 ns each and five walk runs 4 ns each, timed after 2 ns. The fine step at the preset came from a second clocked run of 20.5 ns at the base code plus one. The walk, KFINE and the fine step are all differences between runs at the same time after a start, so the ring's drift after the start cancels in them and needs no long settling. Timed over 1.0 to 2.5 ns, the saved walk runs of that bench gave KFINE 4.0509 MHz against 4.0493 MHz from 2 to 4 ns, with the same band, base code and gains. The ring's period is close to linear in the coarse code. A line through the probes at codes 20 and 60 (3.06 ps a code) met the other probes of that run within 0.32 ps from code 40 to 127 and within 2.0 ps at code 0, and it puts 4 GHz at code 34.4, so two probes place the band.

Fix: the bench probes codes 20 and 60 and takes the band from a straight line through their periods. Every walk run is 2.5 ns long and timed from 1 ns, and fine codes 12 and 20 are run only at the chosen band. The fine step at the preset is the difference between the free run that aims the threshold sweep and a 2.5 ns free run at the base code plus one, over the same window. Its 40 ppm check now applies to the ratio of the two runs' periods between the window's halves, since the step depends on that ratio only.

The clocked preset run is kept as it was, with REF toggling, two reference periods timed from 12.5 ns and the 40 ppm check between its halves. Timed from 8.5 ns or 4.5 ns instead, the saved run read 17.5 and 107 ppm below its 12.5 ns value, because the ring is still drifting there, and loop.preset_offset_ppm would grow by as much.

The fit-only mode was run at tt before and after the change, on the schematic with two workers. The following table gives its results.

| figure | before | after |
|--------|--------|-------|
| runs of the whole deck | 13 | 10 |
| CPU time (s) | 1204 | 890 |
| preset_coarse | 34 | 34 |
| preset_tune | 21.6367 | 21.6356 |
| kfine_mhz | 4.0493 | 4.0509 |
| fine step at the preset (MHz) | 3.9960 | 4.0028 |
| alpha, rho | 0.2188, 0.0029 | 0.2188, 0.0029 |

The preset moved by 0.0011 codes, which is 1.1 ppm of the ring. The first 0.3 ns of a run of this deck take 13 CPU seconds, so a short run saves less than its length suggests. Cutting the fits does not bring the whole bench within 2100 s, because the transistor run (1456 s) and the placement run before it (260 s of wall time in that bench run) take most of the budget.
