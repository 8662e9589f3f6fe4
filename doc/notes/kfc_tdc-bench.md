# kfc_tdc: the TDC bench

The TDC bench (benches/tdc.py on the deck benches/tdc.sp) runs the real kfc_tdc on the running ring of kfc_dco at a static code near 4 GHz, with kfc_div8 driven by the ring. It decodes every sampled word through the project's phase decoder and compares the result with the ring's phase read from the same waveform. It also gives each phase sampler's threshold, the aperture, the resolve time and the ring's frequency split between the two states of REF. Its figures feed the rows tdc_decode, tdc_decode_wire2, tdc_load, tdc_aperture and tdc_resolve.

## 1. Deck

The deck holds the IP's blocks as the loop deck holds them, without the logic. Its parts are listed in the following table.

| part | in the deck |
| --- | --- |
| kfc_dco, kfc_div8, kfc_tdc | the blocks of $SIGNOFF_NETLIST |
| supply | the blocks and the REF driver on vdd behind kfc_supply (1 Ω·rspread, 50 pF·cspread), board supply at the corner's vdd |
| bank bits | 39 static sources into kfc_bank_drivers (BUFx2 of the kit, 0.15 fF·wire each) on the logic supply vddl |
| REF | ideal PWL source, 20 ps edges, into the 4-fin and 16-fin inverters of the loop deck |
| phase loads | 1 fF·wire·cspread on ph0 to ph7, as in kfc_analog |
| I/Q buffer inputs | the clock input and skew stage of each kfc_iqbuf chain, copied onto ph0 and ph2 |
| other loads | 0.15 fF·wire on st and sr, one cell pin and its wire on each q and on div_clk |
| start and method | the loop deck's .ic on ring0 and ring4, divider keepers and TDC input guesses; gear, rshunt 1 GΩ, reltol 5e-4, 1.999 ps maximum step |

The deck has 736 transistors. The static codes are coarse 34, 8 and 88 at tt, slow and fast, with fine code 16, taken from the fitted band tables. The bench fails when the ring runs outside 3.5 to 4.5 GHz.

## 2. Runs

Every run starts from the same operating point, so the rings of all runs follow one trajectory up to the few femtoseconds that each REF pulse adds. The runs are listed in the following table.

| run | REF | length |
| --- | --- | --- |
| load | 250 MHz, 50% high, first edge at 0.5 ns | 24.6 ns |
| edge0 to edge7 | a 0.4 ns warm-up pulse at 0.5 ns, then one pulse of 1.1 ns in each of nine consecutive carry periods | about 19.5 ns |

A carry period is the DCO period that opens with the divider's 7 to 0 carry, so its slots 0 to 2 hold the ripple of st and slot 4 the change of sr. Stepping run k places REF at slot edge k of nine carry periods, at -8 to +8 ps in steps of 2 ps about the samplers' own decision instant. The REF times are aimed from the slot boundaries of the load run, less the REF driver's delay measured there. The stepped positions landed within 0.05 ps of their aim at slow.

The samplers decide on the phases about 10.7 ps after REF crosses mid-rail at slow (13.6 ps at wire 2), so a window of ±8 ps about the phase crossing itself would never cross a decision. The window is therefore centred on the samplers' instant, which the decisions of the load run's REF edges place to a few picoseconds. A slot edge whose window misses a flip is stepped again about the instant found from every REF edge of the bench, and the bench fails if it misses again. No slot edge needed this at slow.

The stepping REF period is eight DCO periods (1.98 ns at slow), the shortest that keeps every edge in a carry period. The samplers settled within 0.33 ns of REF at slow and 0.20 ns at wire 2, far inside the 1.1 ns of REF high, and precharge during the 0.88 ns of REF low. The high time exceeds the 1 ns resolve limit, so a decision slower than the limit is seen rather than cut off.

## 3. Method of each figure

The true phase of a REF edge is 64·W + 8·S + P plus the fraction of the slot, at the instant that REF crosses mid-rail at the samplers. P and the fraction come from the slot boundaries (ph[k] crossing ph[k+4] upwards). S is the divider state settled in that DCO period, read from st at its slot-5 boundary, and the bench fails if the state does not count by one from period to period. W counts the periods of state 0 that began after the count origin, which lies 50 ps after the first div_clk rise, where the logic's counter would be released.

The word is read from q at the falling edge of the REF source, where the logic captures it, and count_rise and count_fall at the rising edge, counted from the div_clk edges as kfc_cycle_counter counts them. rtl/kfc_phase_decoder.sv decodes every word in Verilator (tb/kfc_tdc_decode_tb.sv). tdc.decode_errors counts the REF edges whose decoded phase lies more than one step from the true phase, over the stepped edges and the load run's edges after the count origin (77 at slow).

A sampler's decision is the rail that q holds, within 10% of the supply, just before REF falls at the samplers. Its settling time is the last moment after REF's rise at which q lay outside that band. tdc.resolve_ns is the longest settling time over every REF edge and all 14 samplers, and a decision still outside both bands when REF falls counts at the whole REF high time.

At each slot edge two samplers flip, k from 0 to 1 and k+4 from 1 to 0. For each, the positions are sorted and the span is taken from the last position up to which every decision is the early one to the first from which every decision is the late one. The threshold is the middle of that span and the aperture its width. The aperture therefore never reads under the step about the flip, so tdc.aperture_ps is a bound set by the 2 ps step. Finer steps near each threshold were left out, because the bench is already over its budget (section 5).

tdc.load_ppm is the split of benches/tdc_load.py on the load run, each settled REF half (from 6 ns, 150 ps clear of both edges) against the mean of its neighbours. Each window enters three comparisons, so the standard error is the spread of the single comparisons times 2/√(1.5·n). The code is static and no tuning gain enters the analysis.

## 4. Figures at slow

The figures of `signoff sim signoff/kelforwardclock.toml tdc --corner slow` on the schematic netlists of kfc_dco, kfc_div8 and kfc_tdc (build/signoff/kelforwardclock.sim.tdc/spec/tdc/slow and slow_wire_2) are listed in the following table.

| figure | wire 1 | wire 2 | limit |
| --- | --- | --- | --- |
| decode errors, of 77 REF edges | 0 | 0 | 0 |
| worst decoded phase against the true phase | -0.634 step | -0.538 step | |
| bubbles | 0 | 0 | |
| thresholds, REF against the phase crossing, 16 samplers | -10.654 to -10.686 ps | -13.588 to -13.619 ps | |
| aperture | 1.998 ps | 2.006 ps | 5 ps |
| resolve time | 0.327 ns | 0.198 ns | 1 ns |
| REF-state split | -2.17 ±3.56 ppm | -0.24 ±3.12 ppm | 50 ppm |
| settled REF halves | 7 | 7 | |
| ring | 4.0386 GHz | 3.9620 GHz | |
| REF driver, rising edge | 15.26 ps | 15.21 ps | |

A negative split means that the ring runs slower while REF is high. The threshold of each sampler is known to ±1 ps, half the step, so the spread of 0.03 ps between the slot edges shows only that the aim placed every window alike. The slowest decision (0.327 ns) came from a load-run edge that fell nearer a threshold than any stepped position.

## 5. CPU

The architecture gives the bench 5 CPU minutes a corner, 30 million device-iterations at 10 µs each. The slow run used the amounts in the following table, with both wire loads running side by side on this machine.

| wire | device-iterations | time points | CPU |
| --- | --- | --- | --- |
| 1 | 248.5 M | 90,651 | 1382 s |
| 2 | 238.1 M | 92,027 | 1344 s |

This is 8.3 times the budget, about 41 CPU minutes a run at 10 µs. The stepping takes 72 REF edges, each in its own carry period of 1.98 ns, so the stepping runs hold about 143 ns of REF edges and 17 ns of start, and the load run adds 24.6 ns. At 1.36 million device-iterations a nanosecond, the 72 stepped edges alone need about 195 million. Gear at a 4 ps step cut the cost by 40% but moved the ring by 3500 ppm, and trap at 4 ps by 1150 ppm against trap at 2 ps, so the step stays at the loop decks' 2 ps.

## 6. Fault

tests/faults/tdc_sampler_swapped.patch swaps the inputs of phase sampler X2. On a patched copy of the tree at slow, wire 1, the bench gave 9 decode errors of 77 (worst -1.634 steps), 77 bubbles and 2 samplers flipping the wrong way, and tdc_decode failed. The errors fall where the samplers see slot 2 or slot 6 (edges 3 and 7 below their thresholds, the last steps past the thresholds of edges 2 and 6, and one load-run edge), where the decoder takes the slot below. Against the unpatched run the thresholds moved by at most 0.014 ps, the resolve time by 0.9 ps and the split by 0.005 ppm.
