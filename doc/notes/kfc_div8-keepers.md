# kfc_div8: dynamic nodes drooping at the bottom of the ring's range

## 1. Design

kfc_div8 counts ph0 in three TSPC toggle stages. Bit 0 is clocked by ph0_bar, bit 1 by carry0 (the precharged node of bit 0) and bit 2 by early1 (the precharged node of bit 1), and three C2MOS flip-flops retime the state on ph4. In this version no node of the divider floats for longer than half a ph0 period. The two outputs that hold for longer carry weak keepers, and carry0 is pulled to the rail while it clocks bit 1.

The added devices are listed in the following table. The keepers are regular-threshold devices of 70 nm length, the only ones in the design that are not low-threshold, because bit 1 and bit 2 must overdrive them on the carry path. The clock inputs on ph0 and ph4 are unchanged (one standard inverter each).

| node | devices | floats without them |
|------|---------|---------------------|
| state1 (bit 1 output) | weak inverter from st1 (NMN5, NP6) | 1.5 ph0 periods in every 2 |
| st2 (bit 2 output) | inverter to st2_bar (NMN6, NP7), weak inverter back (NMN7, NP8) | 3.5 ph0 periods in every 4 |
| carry0 | inverter to carry0_bar (NMN4, NP4), PMOS from bit 0's clocked pull-up (NP5) | half a ph0 period, near 0.8 of the supply |

The divider holds 66 devices, 9 more than before. Its PMOS devices are now named NP1, NP2 and so on in every subcircuit.

## 2. Failing case

In the kelforwardclock design review (finding V15), at ff, 110 °C and 0.665 V, div8_check gave 23 count errors of 30 at 1.1 GHz (st2 floating for 3.5 of every 4 DCO periods and drooping 47%) and none from 1.5 GHz up. The band search visits the lowest codes, so the divider must count at the ring's lowest frequency at every corner and crossing.

The DCO bench's divider sweep (section 5) on the crossing header benches/corners/crossing_ff_hot_low.sp (7nm_FF, 0.665 V, 110 °C, rspread and cspread 1.0) reproduced it before the change. It counted cleanly down to 1.5 GHz and gave 16 count errors of 16 at 1.0 GHz and 10 of 16 at 0.5 GHz. The largest distance of a sampled output from its rail (div8_check's level error) was 6.0% at 2.0 GHz, 10.3% at 1.5 GHz and 45.8% at 1.0 GHz.

## 3. Cause

Two mechanisms were found. The first is the one named in the failing case: st2 and state1 are dynamic for as long as their stage's clock holds, which is 3.5 and 1.5 ph0 periods, so their leakage at ff and 110 °C moves them past the count's thresholds.

The second showed up after keepers were added to state1 and st2 alone, when the crossing still gave 4 count errors of 16 at 1.0 GHz and 8 of 16 at 0.75 GHz. Once st0 falls, bit 0's sense node turns off the carry pull-up, so carry0 stops near 0.81 of the supply and floats there for the rest of the half period. Bit 1's clocked PMOS (NP2, gate carry0) is then partly on. In the 5-to-6 count, with state1 falling, bit 1's sense node crept from 0 to 0.26 of the supply in half a period at 1.0 GHz and turned on the five-fin NMN2, which drained early1 from the supply to 0.43 of it. Bit 2 then evaluated and st2 fell in the middle of the cycle.

## 4. Fix

Keepers were added on state1 and st2, and carry0 is restored to the rail by a PMOS in series with bit 0's clocked pull-up (the subcircuit's pull port), so the restore is cut off in the precharge and never fights it. carry2 clocks nothing and is not restored. Three versions were run.

| version | commit | crossing, lowest working | slow, last state edge at wire 2 |
|---------|--------|--------------------------|---------------------------------|
| low-threshold keepers on state1 and st2 | not committed (working copy on 15aac3c) | 1.5 GHz | not run |
| the same, with the carry restored in both falling-edge stages | 4315cc7 | 0.75 GHz | 59.0 ps |
| regular-threshold keepers, carry0 restored alone | 305615f | 0.75 GHz | 54.3 ps |
| low-threshold keepers of two long devices in series, carry0 restored alone (final) | the commit of this note | 0.75 GHz | 53.7 ps |

The second version counted cleanly at every corner but put the last state edge at slow and wire 2 beyond the two slots (55 ps). Weaker keepers and one restore fewer brought it back within them (section 6). The third version used regular-threshold devices, which the design does not otherwise use, so the keepers were made of two long low-threshold devices in series instead. That version counted cleanly down to 0.75 GHz at tt, slow, fast and the crossing (`benches/dco.py divider`, 64 to 68 CPU seconds a corner), and `benches/div8_check.py --run --corner slow --freq 4.5 --wire 2` gave a ripple of 52.77 ps, a last state edge of 53.65 ps and no count error in 30 cycles.

## 5. Lowest working frequency

The DCO bench runs benches/div8_low.sp at a list of frequencies from the top down, one run after another, with the corner's header and netlist. The deck drives kfc_div8 on ph0 and ph4 through two inverters per phase from 15 ps pulses, loads every output with its TDC gate or logic input and route, and runs 26 ph0 periods under gear with a 4 ps maximum step. A run passes when div8_check's count check finds a clean binary count over 16 ph0 periods after the first eight edges. The lowest working frequency is the lowest of the list at and above which every run passes, and dco.divider_margin_ghz is dco.f_min_ghz less it. A crash, a missing waveform or a run too short to check fails the bench, and so does a miscount at the top of the list. `python3 benches/dco.py divider --corner CORNER --out FOLDER` runs the sweep alone on a hand-run header and analog/kfc_div8.sp.

The results are listed in the following table, from schematic runs of that command. The ring's lowest frequency is dco.f_min_ghz of the CI run at d067d4f, except at the crossing, which CI does not run. There it comes from a hand run of the DCO bench's coarse search (dco.timed_run on the crossing header, kfc_dco of 0cf3daf), whose lowest code (127, 32) ran at 1.938 GHz.

| corner | ring's lowest, GHz | before, GHz | 4315cc7, GHz | 305615f, GHz | margin, GHz |
|--------|--------------------|-------------|--------------|-------------------|-------------|
| tt | 1.863 | 0.5 | 0.75 | 0.75 | 1.113 |
| slow | 1.106 | 0.5 | 0.75 | 0.75 | 0.356 |
| fast | 3.175 | 0.5 | 0.75 | 0.75 | 2.425 |
| crossing ff, 110 °C, 0.665 V | 1.938 | 1.5 | 0.75 | 0.75 | 1.188 |

The runs were made with three frequency lists, so a figure is the lowest of its own list.

| column | commit of the run | kfc_div8 | frequencies, GHz |
|--------|-------------------|----------|------------------|
| before | 1b98291 | as of 0320b2b | 4.5, 2.5, 2.0, 1.5, 1.0, 0.5 |
| 4315cc7 | 4315cc7 | low-threshold keepers, both carries restored | 4.5, 2.5, 1.5, 1.0, 0.75 |
| 305615f | 305615f | regular-threshold keepers | 2.5, 1.5, 1.0, 0.75 |

At 0.75 GHz the bottom of the final list is reached at every corner, so the divider's true limit lies lower and was not searched. The level error of 305615f was at most 6.2% at the crossing and 5.0% at slow, and it fell with frequency, so no output droops. Before the change the crossing's ring (1.938 GHz) stayed above the divider's 1.5 GHz, so the row would have passed there by 0.44 GHz. The divider failed only below the range of that crossing's ring, and it now counts well below the ring's lowest frequency at every corner that was run.

A trap run of the crossing at 0.75 GHz with a 1 ps maximum step, made by hand from the final deck, gave the same clean count (0 errors of 16) and a level error of 4.57% against 4.53% under gear at 4 ps.

## 6. Ripple at slow

The ripple was measured with `python3 benches/div8_check.py --run --corner slow --freq 4.5` (with `--wire 2` for doubled wire loads, and `--netlist` for the divider as of 0320b2b), on the schematic. The results are listed in the following table. The ripple is ph0 rise to st2 fall in the 7-to-0 carry, and the last state edge is the latest crossing of any state bit after its ph0 edge.

| divider | wire | ripple, ps | last state edge, ps | count errors | power, µW |
|---------|------|------------|---------------------|--------------|-----------|
| as of 0320b2b | 1 | 41.88 | 41.9 | 0 of 30 | 9.42 |
| as of 0320b2b | 2 | 50.49 | 50.5 | 0 of 30 | 13.40 |
| 4315cc7 | 1 | 45.99 | 50.4 | 0 of 30 | 10.92 |
| 4315cc7 | 2 | 54.29 | 59.0 | 0 of 30 | 15.28 |
| 305615f | 1 | 44.18 | 46.3 | 0 of 30 | 10.62 |
| 305615f | 2 | 52.76 | 54.3 | 0 of 30 | 14.89 |
| final, series low-threshold keepers | 2 | 52.77 | 53.65 | 0 of 30 | 15.02 |

305615f settles within two slots (55 ps) at slow with both wire loads, with 0.7 ps to spare at wire 2. The same command at tt and fast on 305615f (at ad47c12, schematic) gave the ripple and retiming delay listed in the following table, with no count error in 30 cycles.

| corner | ripple, wire 1 / 2 | retime delay, wire 1 |
|--------|--------------------|----------------------|
| tt | 33.22 / 37.58 ps | 18.58 ps |
| slow | 44.18 / 52.76 ps | 26.47 ps |
| fast | 25.64 / 27.55 ps | 13.52 ps |

## 7. Time step and CPU time

At a 5 ps maximum step both trap and gear stopped with too small a step at fast, on the first driver inverter about 47 ps after a ph0 rise (and at 10 ps under both methods). Gear at 4 ps ran at every corner. The sweep's CPU time follows the sum of the periods of its list, because nearly every time point sits at the maximum step. The list was therefore cut from eight frequencies to four to stay near 60 CPU seconds a corner. With five frequencies down to 0.75 GHz, the sweeps of 4315cc7 took 62.9 to 65.8 s. The CPU seconds of the final sweep (dco.divider_cpu_s, measured while the machine was shared) are listed in the following table.

| corner | CPU, s |
|--------|--------|
| tt | 55.5 |
| slow | 57.5 |
| fast | 59.5 |
| crossing | 58.1 |

In its first form the deck set wire=1 after the corner's header. The last .param of a name wins in ngspice, so the signoff header's wire=2 was overridden and the DCO bench's wire-2 runs would have swept the divider at wire 1. The default now stands ahead of the header (a64fc19). The hand runs of sections 2 and 5 use headers without wire and are not affected.

## 8. DCO bench at tt

`OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml dco --corner tt -j 1 --out build/sim-dco-tt` ran the whole bench on the schematic at a64fc19, with the wire-1 and wire-2 rows one after the other. The row divider_bottom was met, and its figures are listed in the following table.

| wire | dco.f_min_ghz | dco.divider_min_ghz | dco.divider_margin_ghz | dco.divider_cpu_s | dco.cpu_s |
|------|---------------|---------------------|------------------------|-------------------|-----------|
| 1 | 1.86336 | 0.75 | 1.11336 | 52.0 | 1010.9 |
| 2 | 1.85849 | 0.75 | 1.10849 | 43.2 | 768.0 |

Every other row of the bench was met at tt. The bench was not run at slow or fast, where the divider sweep alone was run (section 5).

## 9. Not run

The sweep ran at wire 2 only inside the DCO bench at tt. It was not run with mismatch seeds, and no other crossing was run. The divider's own delays feed the model bench's fits and the logic bench's committed fit files, which were not regenerated here.

## 7. Phase routing in the divider decks

benches/div8_dev.sp and benches/div8_low.sp gave ph0 and ph4 only 0.15 fF, while every other deck that loads the phases carries 1 fF of routing on each phase output, as kfc_analog does. With 1 fF on each phase the slow ripple at wire 2 grew from 52.77 ps to 56.38 ps (last state edge 57.37 ps), because the bench's 4-fin phase driver is weaker than the DCO's 6-fin phase buffer and its output latch. The driver was raised to 6 fins, the size of the phase buffer. The final divider then gave the following figures (`python3 benches/div8_check.py --run --corner slow --freq 4.5 --wire W`, schematic).

| wire | ripple, ps | last state edge, ps | count errors |
|------|------------|---------------------|--------------|
| 1 | 45.00 | 45.81 | 0 of 30 |
| 2 | 54.79 | 55.72 | 0 of 30 |

At wire 2 the last state edge lies 0.1 ps past two slots at 4.5 GHz (55.6 ps). The divider sweep with 1 fF on each phase and the 4-fin driver counted cleanly down to 0.75 GHz at slow and at the crossing.

## 8. Keepers taken out after the CI run

The clean-clone CI run at ec9c13c stopped the model bench at slow. The divider model fitted from benches/model_div8.sp stops on an assertion that the state bits ripple in order, and the keepers had made st1 settle after st2 (st0 29.85 ps, st1 46.93 ps, st2 46.77 ps). The four long keeper gates hang on st1, the output of bit 1's 2-fin inverter, which slowed it by about 11 ps at slow. The keepers and the carry restore were taken out at 8c7f52b, and the divider is that of 0320b2b with its PMOS devices named NP. The finding stands in signoff/pending (divider-crossing). A keeper whose second series device is gated by the supply rail would halve the load on st1, but it has not been run. The divider sweep and its row (divider_bottom) stay, and the old divider counted cleanly down to 0.5 GHz at tt, slow and fast on a longer list (section 5, column "before").

## 10. Keepers restored with st1 unloaded

### 10.1 Circuit

The keepers and the carry0 restore of 4d941a8 are back at fc1a143, with the state1 keeper rebuilt so that st1 carries no keeper gate. The keeper takes its gate from state1_bar, the output of its own 1-fin inverter on state1, in the same way as the st2 keeper takes its gate from st2_bar. The outer device of each half is a 1-fin, 20 nm device gated by carry0 (PMOS) or carry0_bar (NMOS), so the keeper is cut off while carry0 is high. Bit 1 drives state1 itself in that half period, and it no longer fights its keeper when state1 changes. carry0_bar already exists for the restore. Each half holds through one long device and is stronger than the two long devices of 4d941a8 while it is on. The carry0 restore stays, because the creep of section 3 does not depend on the keepers. The st2 keeper, the clock inputs on ph0 and ph4 and the three toggle stages are as in 4d941a8.

The devices added to the divider of 8c7f52b are listed in the following table.

| node | devices | gates |
|------|---------|-------|
| carry0 | inverter to carry0_bar (NMN4, NP4), restore PMOS through bit 0's clocked pull-up (NP5) | carry0, carry0_bar |
| state1 | inverter to state1_bar (NMN5, NP6) | state1 |
| state1 | long keeper devices, 70 nm (NMN6, NP7) | state1_bar |
| state1 | series devices that cut the keeper off (NMN7, NP8) | carry0_bar, carry0 |
| st2 | inverter to st2_bar (NMN8, NP9), two long devices in series on each side (NMN9, NMN10, NP10, NP11) | st2, st2_bar |

The divider holds 72 devices, against 57 at 8c7f52b and 70 at 4d941a8.

### 10.2 Ripple order

The order was judged with the divider fit of the model bench, run alone on the hand-run corner headers, whose process, temperature, supply and spreads are those of signoff's headers. `python3 benches/div8_order.py --corner CORNER --wire W --out FOLDER` fills benches/model_div8.sp, runs it and measures it with the functions of benches/model.py, and prints the slack of st2 after st1. The candidates were run by hand through the same functions. The results at wire 1 are listed in the following table (schematic, delays from the ph0 edge).

| divider | slow st1 / st2, ps | slack, ps | fast st1 / st2, ps | slack, ps |
|---------|--------------------|-----------|--------------------|-----------|
| 8c7f52b, no keepers | 41.42 / 43.84 | 2.42 | 23.29 / 24.62 | 1.33 |
| 4d941a8, keeper gates on st1 | 46.93 / 46.77 | -0.16 | 27.49 / 27.04 | -0.45 |
| state1 keeper on its own inverter, two long devices in series | 45.24 / 46.75 | 1.51 | 26.44 / 26.98 | 0.54 |
| the same with a 3-fin st1 inverter | 44.87 / 46.75 | 1.88 | 26.85 / 26.95 | 0.10 |
| fc1a143, keeper cut off by carry0 | 45.36 / 47.30 | 1.94 | 25.99 / 27.41 | 1.42 |

The divider of 4d941a8 was out of order at fast as well as at slow. At slow the slowest st1 edge is its fall (state1 rising through bit 1's 3-fin PMOS), and at fast it is its rise (state1 falling through bit 1's two 2-fin NMOS in series), which the keeper's PMOS side fought. Moving the keeper's gate to its own inverter left state1 loaded by that inverter and by the keeper's drains, so st1 gained only 1.7 ps at slow and 1.1 ps at fast. A 3-fin st1 inverter sped the fall and slowed the rise, and left 0.1 ps at fast. Gating the outer long devices from the rails instead of from state1_bar changed no delay by more than 0.01 ps, so the gate load on state1_bar was not the cause. Cutting the keeper off with carry0 removed the fight and gave at least 1.4 ps at wire 1. Its two gates on carry0 and carry0_bar delay st0 by 0.4 to 0.6 ps.

The slowest st2 edge is its rise at every corner, which its keeper slows (47.30 ps at slow against 39.10 ps without keepers), while the 7-to-0 carry ends on its fall (46.67 ps).

The final divider gave the figures listed in the following table (`python3 benches/div8_order.py`, at e9ecef3 with kfc_div8 of fc1a143, schematic). The model bench runs at wire 1 only, and wire 2 is given for the margin.

| corner | wire | st0, ps | st1, ps | st2, ps | slack of st2 after st1, ps |
|--------|------|---------|---------|---------|----------------------------|
| tt | 1 | 22.75 | 33.68 | 35.32 | 1.65 |
| slow | 1 | 30.42 | 45.36 | 47.30 | 1.94 |
| fast | 1 | 17.57 | 25.99 | 27.41 | 1.42 |
| tt | 2 | 26.03 | 39.39 | 40.51 | 1.12 |
| slow | 2 | 36.68 | 55.87 | 57.11 | 1.24 |
| fast | 2 | 19.06 | 28.69 | 29.77 | 1.08 |

The same command on the divider of 4d941a8 gave -0.17 ps at slow and -0.45 ps at fast, which reproduces the CI run's figures at slow. The whole model bench was not run.

### 10.3 Lowest working frequency and ripple

`python3 benches/dco.py divider --corner CORNER --out build/div-CORNER` at fc1a143 (schematic, crossing header benches/corners/crossing_ff_hot_low.sp) counted cleanly at 2.5, 1.5, 1.0 and 0.75 GHz at every corner, with 0 count errors of 16 in every run. The results are listed in the following table.

| corner | lowest working, GHz | CPU, s |
|--------|---------------------|--------|
| tt | 0.75 | 64.9 |
| slow | 0.75 | 67.2 |
| fast | 0.75 | 70.0 |
| crossing ff, 110 °C, 0.665 V | 0.75 | 69.9 |

`python3 benches/div8_check.py --run --corner slow --freq 4.5 --wire W` at fc1a143 gave the figures listed in the following table (schematic, 1 fF on each phase and the 6-fin phase driver of section 7). The 8c7f52b and 4d941a8 rows are the same deck run with `--netlist` on those dividers.

| divider | wire | ripple, ps | last state edge, ps | count errors | power, µW | level error, % |
|---------|------|------------|---------------------|--------------|-----------|----------------|
| fc1a143 | 1 | 45.52 | 46.13 | 0 of 30 | 10.87 | 5.1 |
| fc1a143 | 2 | 55.27 | 55.35 | 0 of 30 | 15.25 | 11.3 |
| 8c7f52b | 2 | 52.50 | 52.50 | 0 of 30 | 13.40 | 5.7 |
| 4d941a8 | 2 | 54.79 | 55.72 | 0 of 30 | 15.02 | 11.0 |

The last state edge at wire 2 lies 0.25 ps inside two slots at 4.5 GHz (55.6 ps), and it is the rise of st2. The level error at wire 2 is as large with the keepers of 4d941a8, and it stays within the count's 30% and 70% thresholds.

### 10.4 Operating point of the loop decks

The first gate run at tt (section 10.5) on fc1a143 stopped in its first two fit decks (codes 20 and 60) with "Timestep too small" at the initial time point and every branch current NaN. gmin stepping, source stepping and the transient operating point had all failed. The same decks filled by the bench's own deck functions and stopped at 20 ps reproduced it in seconds. The fit deck and the transistor deck failed at tt and converged at slow and fast, and the divider of 8c7f52b converged at tt by source stepping.

The ring's .ic puts ph0 high at every corner (0.698 V at tt), so bit 0 is in its evaluating half, and bits 1 and 2 hold their outputs. Without help, carry0, state1 and early1 settled between the rails (0.30, 0.31 and 0.43 V at tt with the divider of 8c7f52b), and the keepers turn such nodes into bistable pairs. Parts of the divider were run alone at tt in the fit deck. The carry0 restore alone, the two keepers without the restore, and the restore with the state1 keeper all converged, while the restore with the st2 keeper failed.

Guesses (.nodeset) did not help. Guesses on the three kept pairs, on every bit node of one consistent state, and on carry0 alone (low, or high with st0, bit 0's sense node and carry0_bar) all failed the same way. Holding carry0 low with .ic let source stepping converge, and holding it high did not. The decks therefore hold carry0 low, state1 low and st2_bar low (st2 high) with .ic, under their own label, in benches/loop_fit.sp and benches/loop.sp (2b91c7d). The condition is released at the first time point, and the block is unchanged. Bit 0's sense node is left to the solver, so carry0 may rise as the run starts, which is one count of the divider like any other. With these lines both decks converged by source stepping at tt, slow and fast in the short runs, with carry0, state1, st2 and their complements on the rails.

### 10.5 Loop-deck gate

Each corner was run with `KFC_LOOP_FULL=1 KFC_LOOP_CYCLES=3 OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml loop --corner CORNER --out build/gate-CORNER` on the schematic, after `make all`. The bench runs the fit decks of benches/loop_fit.sp, then the placement run and the 3-cycle transistor run of benches/loop.sp, all under gear with the 1 Gohm shunt. tt ran alone, and slow and fast ran side by side on two cores after it. The runs at a308dda hold the same circuit and decks as 2b91c7d. The results are listed in the following table, with CPU seconds as the bench printed them (fit_cpu_s, transistor_cpu_s for the placement and transistor runs together, run_cpu_s for the transistor run alone, cpu_s).

| corner | commit | outcome | fit, s | placement and transistor, s | transistor run, s | bench, s |
|--------|--------|---------|--------|-----------------------------|-------------------|----------|
| tt | fc1a143 | stopped in fit decks c20 and c60, "Timestep too small" at the first time point (section 10.4) | none printed | not run | not run | none printed |
| tt | 2b91c7d | passed | 513.4 | 971.5 | 710.6 | 1484.9 |
| slow | a308dda | passed | 420.1 | 883.7 | 622.7 | 1303.8 |
| fast | a308dda | passed | 525.5 | 948.2 | 648.5 | 1473.7 |

In every passing run the seven fit decks, the placement run and the transistor run converged at their operating point by source stepping and ran to their stop time, with no "Timestep too small" and no NaN in any log. The transistor run printed eight KFC sample lines at each corner, with count errors 0, settle_cycles 4, first_error 3 and a preset offset of 27.3, 1.7 and -8.7 ppm at tt, slow and fast. The bench's own fit of the divider kept the ripple order (st1 29.9, 41.1 and 22.4 ps against st2 33.0, 45.2 and 25.5 ps at tt, slow and fast). The bench then stopped, as a 3-cycle run must, on "no response of the ring could be judged (4 cycles before, 0 after)". signoff therefore reported correction_sign as missed and model_agreement and tdc_load as not measured, while lock, lock_quarter_step and count were met.

### 10.6 Not run

The whole model bench, the whole DCO bench and the full 48-cycle loop were not run on this divider. The divider sweep ran at wire 1 only, and no mismatch seeds or other crossings were run. The model's committed fit files were not regenerated. The divider-crossing finding in signoff/pending was left as it stands.
