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
