# kfc_tdc: phase buffers delayed while REF is high

A run of the loop deck had shown the ring about 500 ppm faster in the halves of each reference period where REF is high than where it is low (doc/notes/loop-preset-offset.md). benches/tdc_load.py measures this on the DCO, divider and TDC at fixed codes, with REF at 250 MHz through two inverters for 30.7 ns (trap, 1 ps step). It times the ring in each REF half, 150 ps clear of both edges, against the mean of the two neighbouring halves, so a linear drift cancels. It also fits a line to the edges of each phase on either side of every REF edge and reports the phase step across the edge.

On the samplers without output latch (tt, coarse 34, fine 21) the halves differed by only 17 ppm, but every phase edge came 0.52 ps later while REF was high. A window that holds one of the two REF edges reads that step as a frequency change of 0.52 ps over 2 ns, 260 ppm in each half and about 500 ppm between them. This is the likely origin of the earlier figure. The same step on ph0 and ph2 reaches the forwarded clock as a 250 MHz phase modulation.

The cause is the StrongARM input pair. During evaluation the tail and stack nodes sit at ground, so each input device presents its full gate capacitance. During precharge the tail floats and the stack nodes are held near vdd minus a threshold, so the channel barely forms. Each phase drove two such gates, one on each of its samplers, and the phase buffers of kfc_dco slowed down when the samplers entered evaluation. The output latch did not change the pattern. Placing an inverter between each phase and its samplers removed it, which confirms the input pair as the source.

Every input of kfc_tdc now enters through one standard inverter (two fins each side, the size of the DCO dummies). The phase samplers compare the delayed phases, and the divider-state samplers take their inputs through the same inverter so that S keeps its timing relative to P. This adds 28 devices. The results are listed in the following table. All come from benches/tdc_load.sp on the schematic, measured with the code of benches/tdc_load.py. The first four rows are hand runs of the deck on the netlists named, the last five are runs of the script on the present block.

| run | codes | split | step at REF rise | step at REF fall | ring |
| --- | --- | --- | --- | --- | --- |
| tt, samplers without latch | 34, 21 | +17.1 ppm | -515 fs | +519 fs | 4.00824 GHz |
| tt, samplers without latch, gear at 2 ps | 34, 21 | +16.4 ppm | -483 fs | +521 fs | 4.00260 GHz |
| tt, loop deck held in reset, samplers without latch, gear at 2 ps | 34, 21 | +16.8 ppm | -493 fs | +511 fs | 4.00247 GHz |
| tt, output latch | 34, 21 | +17.0 ppm | -513 fs | +517 fs | 4.00824 GHz |
| tt, present block | 34, 21 | +0.2 ppm | +68 fs | -65 fs | 4.00829 GHz |
| slow, present block | 34, 21 | +1.4 ppm | +80 fs | -77 fs | 2.56400 GHz |
| slow, present block | 5, 21 | +2.5 ppm | +28 fs | -25 fs | 4.31552 GHz |
| fast, present block | 34, 21 | -0.3 ppm | +32 fs | -32 fs | 6.12550 GHz |
| fast, present block | 77, 21 | -0.5 ppm | +64 fs | -62 fs | 4.29930 GHz |

A positive split means the ring runs faster with REF high, and a positive step means the phases come out of the edge earlier. The limit on the split is 50 ppm. At the same codes the ring runs 12 ppm faster than before at tt, because one inverter input is slightly lighter than two sampler gates.

The inverters delay the phases as the samplers see them, so the threshold of the TDC moves. On benches/tdc_dev.sp it moved by +10.8 ps at tt against the samplers without latch (-14.86 ps on the previous version of that deck), 3.0 ps from the latch and 7.6 ps from the inverters, by +15.3 ps at slow (from -21.24 ps) and by +7.3 ps at fast (from -10.38 ps). The kickback on a phase fell from 29.7 mV to 4.2 mV at tt, and its effect on the phase edge from 0.76 ps to zero within the deck's resolution.
