# Loop bench: preset fit on a DCO deck

The loop bench fitted the preset codes, the fine step and the divider delays on the whole 637-device loop deck, in ten runs that took about 890 CPU seconds at tt, a third of the bench. The fit now runs benches/loop_fit.sp, a deck of kfc_dco with every load that its phases drive in kfc_analog, so that the ring runs there as it runs in the loop (kelforwardclock design review, F4).

## 1. Fit deck

The following table lists what the fit deck holds against the loop deck.

| part | fit deck | loop deck |
|------|----------|-----------|
| kfc_dco, kfc_div8, kfc_iqbuf (trim at mid-scale) | the blocks | the blocks |
| wire loads of the top level on phases, states, clk_i, clk_q, div_clk | copied | kfc_analog |
| TDC inputs | the 14 input inverters of kfc_tdc, their wire loads, and one gate of the samplers' total fins on each output | kfc_tdc |
| detector inputs | the sharpening inverter of each kfc_dcd lane with its first pole | kfc_dcd |
| reference | the loop deck's driver into one gate of the 14 samplers' clock fins | the driver into kfc_tdc |
| codes | the logic in reset through the loop deck's bridges | the logic |
| method, shunt, step, start | gear, 1 Gohm, 1.999 ps, the same .ic | the same |

The stand-in gates behind the TDC's input inverters carry the evaluation state of the samplers' input pair. The inverters hide that state from the phases, since the ring moves by at most 2.5 ppm between the REF-high and REF-low halves (doc/notes/kfc_tdc-phase-load.md). The deck has 379 transistors against 637.

## 2. Fit

Two coarse probes and a walk of three codes at fine code 16, 2.5 ns each, choose the band as before. An anchor run at a fine code beside the preset, chosen with KFINE from the DCO bench as the first guess, then runs with REF toggling from the transistor run's first REF edge through the window in which its figure loop.preset_offset_ppm is taken (REF edge 1 to edge 4, 8.7 to 20.7 ns in the runs below, with the first edge at 4.7 ns, and 11 to 23 ns since the first edge went back to 7 ns, doc/notes/loop-run-cpu-time.md). A 2.5 ns run at the other fine code beside the preset gives the fine step, which is also KFINE, over 1 to 2.5 ns where the start's drift cancels between the two runs. The preset is the anchor's frequency in that window moved to 4 GHz at that step. The probes of fine codes 12 and 20 and the dithered run of 36.6 ns are gone.

The anchor is timed in the figure's own window because the ring still drifts there. At slow, coarse 9, fine 13, it ran at 4.001412 GHz from 1 to 2.5 ns and at 4.003297, 4.003862 and 4.004126 GHz over 8 ns from 4.7, 8.7 and 12.7 ns. The old fit timed two MASH repeats from 20 ns, where the ring had moved on from the transistor run's window: its dithered run at coarse 9 read 4.000421 GHz over the MASH repeat from 8.7 ns and 4.000899 GHz over the two from 20 ns. This is the likely cause of the −38.0 ppm at slow in the CI run at f9c3455, whose window ran from 11 to 23 ns.

The preset is interpolated between static codes in place of a dithered run. The DCO bench's dithered KFINE is within 0.3% of the static one at every corner. Against the dithered loop-deck run of the old fit at slow (coarse 9, fine word 13.5, whole MASH repeats), the anchor interpolated to 13.5 read 9.2 ppm lower over 8.7 to 16.7 ns and over 12.7 to 20.7 ns, with the step between fine codes 12 and 20. With the fit's own step between 13 and 14 (7.013 MHz against 6.956 MHz from 12 to 20) it read 16 ppm lower, so the step over one code is good to about 1%.

## 3. Agreement with the loop deck

The following table compares the fit deck with the loop deck at slow on the schematic, both at fixed codes. The loop-deck runs are those of a fit-only run of the old bench at f9ee4cc (`signoff sim`, bench loop, slow, KFC_LOOP_FIT_ONLY=1).

| codes | window | loop deck | fit deck | difference |
|-------|--------|-----------|----------|------------|
| coarse 9, fine 16 | 1 to 2.5 ns | 3.980448 GHz | 3.980448 GHz | −0.04 ppm |
| coarse 9, fine 13 | 1 to 2.5 ns | 4.001412 GHz | 4.001412 GHz | −0.06 ppm |
| coarse 9, fine 13 | 2 to 6.8 ns | 4.002236 GHz | 4.002246 GHz | +2.4 ppm (REF toggles from 4.7 ns in the fit deck only) |

## 4. Failures on the way

The first fit deck drove the codes from voltage sources. Its operating point failed at slow (gmin and source stepping both failed) at coarse 9 and fine 13, and so did the same deck with the whole kfc_tdc and kfc_dcd, and the loop deck itself with its bridges replaced by voltage sources. Only the loop deck's own logic and bridges converge there. Those bridges hold every code line low for the logic's first 50 ps, so the operating point has every bank switch open. The fit deck therefore takes the logic in reset and the same bridges, and a run at coarse 9, fine 16 then matched the loop deck within 0.04 ppm. With the codes held from the start (a deck that converged at fine 16), the ring ran 241 ppm slower over its first 2.5 ns, because a closed bank starts with other charge on its switch nodes.

Stand-in gates with drain and source on one node (ground or the supply) left the operating point singular at their internal drain node. Each stand-in drain now goes through 1 ohm.

## 5. Result at slow

The bench was run at slow with `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner slow --out build/sim-loop-slow` at 2b5c5a7 (schematic, gear). The following table sets its figures against the CI run at f9c3455, whose fit ran on the loop deck.

| figure | limit | CI at f9c3455 | this run |
|--------|-------|---------------|----------|
| preset codes (coarse, tune) | | | 9, 13.5758 |
| KFINE, MHz | | | 7.0132 |
| ring at the preset word against the fit, ppm | ±40 | −38.0 | +0.55 |
| cycles to settle within one step (settling run; lock_tt, lock) | ≤ 40 | 6 | 6 |
| cycles to settle within a quarter step (settling run; lock_quarter_step) | ≤ 40 | 28 | 20 |
| count errors (transistor run; count) | 0 | 0 | 0 |
| corrections of the wrong sign (transistor run; correction_sign) | 0 | 0 | 0 |
| response windows judged | | 0 | 0 |
| largest gap from the step twin, % of the step (model_agreement) | ≤ 20 | 1.93 | 12.59 |
| ring in REF-high against REF-low halves, ppm (tdc_load) | ≤ 50 | 26.2 | 25.26 |
| TDC threshold from the sweep, ps | | 8.59 | 8.55 |
| start of the transistor run, degrees | | | −5.27 |

The transistor run started 0.12 steps from the lock point, placed from the anchor run alone. The fit alone, run before through the same command with KFC_LOOP_FIT_ONLY=1 (the script's --fit-only), gave the same codes and took 415 CPU seconds in seven runs, against 890 s in ten runs of the loop deck at tt before (doc/notes/loop-fit-cpu.md). The fit deck's operating point was also checked at tt (coarse 34, fine 21) and fast (coarse 77, fine 16) with the hand-run headers of benches/corners, and converged at both. Neither corner was run through the bench.

## 6. The step twin and the ring's drift

The twin's DCO takes its band from the fit, so it now runs at the ring's frequency in the preset window, 8.7 to 20.7 ns. The transistor ring still drifts up after that. Referred to the preset word through the bank's applied code, it ran at 4.000002 GHz over the preset window and at 4.000429 GHz over the cycles after the move (32.7 to 100.7 ns), 107 ppm above the twin. The gap from the twin grew by about 0.01 step a cycle after the move and peaked at 0.126 steps at cycle 12. The old fit, timed from 20 ns, sat closer to the ring after the move and missed it in the preset window by −38 ppm instead. The row is met with 7.4 points of margin at slow. A twin whose DCO runs at the transistor ring's own frequency over the compared cycles would take the drift out of the comparison. That change belongs with the agreement figure and was not made here. Fast and tt drift far less after a start (0.3 and 2.2 ppm in the DCO bench's dco_drift against 16.7 ppm at slow), and were not run.
