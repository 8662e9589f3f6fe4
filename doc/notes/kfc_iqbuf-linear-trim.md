# kfc_iqbuf: duty trim not linear

## 1. Trim in the block

Each chain of kfc_iqbuf skews one inverter of three. Code c switches c units of pull-down legs and 63 - c units of pull-up legs onto the skew node, beside a 5.5 kOhm base resistor on each side. The trim on this branch is still that design (40 transistors for both chains), because neither linear candidate below met the I/Q spacing limit. The block's ports, its binary trim codes and the polarity of clk_i are unchanged.

## 2. Failing case

Every step of each chain's trim must lie within 20% of the mean step over the native duty error plus three comparator offset sigmas (about ±12% of duty at 4.5 GHz), with steps under 0.4%, at tt, slow and fast. The sweep of the present block is listed in the following table. It was run on the schematic with `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner tt slow fast` at commit 63239b3, whose block is that of 0320b2b. The window columns take the steps whose duty lies within 12% of the duty at code 32, and the linearity is the worst step against their mean. Both chains gave the same figures to 0.001%.

| corner | frequency | range from code 32 | steps, all codes | mean step, window | worst step, window | linearity, window |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 4.5 GHz | -13.40% to +11.71% | 0.141% to 1.072% | 0.377% | 0.882% (code 3 to 4) | +134% |
| tt | 3.5 GHz | -10.33% to +9.01% | 0.112% to 0.825% | 0.307% | 0.825% (code 0 to 1) | +169% |
| slow | 4.5 GHz | -13.90% to +12.34% | 0.107% to 1.089% | 0.387% | 0.919% (code 3 to 4) | +137% |
| slow | 3.5 GHz | -10.64% to +9.48% | 0.061% to 0.838% | 0.319% | 0.838% (code 0 to 1) | +163% |
| fast | 4.5 GHz | -13.09% to +11.37% | 0.192% to 1.072% | 0.367% | 0.855% (code 62 to 63) | +133% |
| fast | 3.5 GHz | -10.12% to +8.80% | 0.149% to 0.819% | 0.300% | 0.819% (code 0 to 1) | +173% |

The range and the mean step hold within a few percent from slow to fast, but no corner meets the linearity, and the steps near the ends exceed 0.4% everywhere.

## 3. Cause

The delay of each edge of the skew node goes with the inverse of the conductance on its side. The two sides are complementary, so the step goes with 1/Gn² + 1/Gp², which is smallest at code 32 and seven to eight times larger at the ends. A complementary trim of this kind stays within 20% only while both conductances stay within about a quarter of their mean. By that relation a range of ±12% (27 ps on one edge at 4.5 GHz) needs a time constant of roughly 75 ps on the skew node at code 32, the slow node of the second version that failed on mismatch (doc/notes/kfc_iqbuf-mismatch.md). The fast skew node at code 32, which keeps the untrimmed spacing within its limit, comes from the same curvature. A linear trim that keeps that node fast must add delay to one edge only, starting from none at code 32, or must add it to both edges with an element whose delay is linear in the code and whose load does not spoil the untrimmed edges.

## 4. Candidates

Both candidates load the skew node with binary switched capacitors, because a capacitor adds delay in proportion to its size. An NMOS switch passes the low part of the swing, so its capacitor loads the rise of the skew node before mid-rail, and a PMOS switch loads the fall. Each capacitor is the gate of a MOS device, with its net's wire load scaled with the weight so that the weights stay binary. The skew stage drives the node through 2 or 3 kOhm from 6-fin devices, and 16-fin helpers finish each edge once the output has switched (doc/notes/kfc_iqbuf-capacitor-trim-settling.md). The candidates are listed in the following table. benches/iqbuf_candidates.py writes both netlists, and the failures met while building them have their own notes (doc/notes/kfc_iqbuf-decoder-gate-kick.md, doc/notes/kfc_iqbuf-trim-node-operating-point.md).

| candidate | trim | decoder | transistors, both chains |
| --- | --- | --- | --- |
| present block | c pull-down and 63 - c pull-up resistor legs | none | 40 |
| offset binary | c rise units and 63 - c fall units, 1-fin units, 2 kOhm | none, straight from the ports | 72 |
| one-sided | c - 32 rise units above code 32, 32 - c fall units below it, 4-fin units, 3 kOhm | NAND and NOR gates on the trim lines, 60 devices a chain in kfc_iqbuf | 188 |

## 5. Results

The candidates' sweeps at 4.5 GHz are listed in the following table. They were run on the schematic with `python3 benches/iqbuf_candidates.py NAME > build/cand/NAME.sp` and `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner tt slow fast --freq 4.5 --netlist build/cand/NAME.sp` at commit f53c59d. Figures are those of clk_i, and clk_q agreed within 0.002%. The candidates were not swept at 3.5 GHz, because both failed the spacing limit below.

| candidate | corner | range from code 32 | steps | mean step | linearity |
| --- | --- | --- | --- | --- | --- |
| offset binary | tt | -9.29% to +9.35% | 0.286% to 0.311% | 0.296% | +5.2% |
| offset binary | slow | -11.79% to +12.01% | 0.362% to 0.402% | 0.378% | +6.3% |
| offset binary | fast | -8.30% to +8.31% | 0.254% to 0.284% | 0.264% | +7.8% |
| one-sided | tt | -12.59% to +10.25% | 0.290% to 0.484% | 0.363% | +33.6% |
| one-sided | slow | -11.20% to +14.76% | 0.319% to 0.743% | 0.390% within ±12% | +44.9% within ±12%, +80.2% over all codes |
| one-sided | fast | no figure, operating point failed at codes 55/8 | | | |

The one-sided sweep at fast stopped when the run with clk_i at code 55 and clk_q at code 8 failed its operating point, despite the ties of doc/notes/kfc_iqbuf-trim-node-operating-point.md, so it gives no figure. The offset-binary trim is linear at every corner, because every code step adds one rise unit and removes one fall unit, so the two kinds of switch always act in the same mix. Its step still follows the corner, from 0.264% at fast to 0.378% at slow, so a step under 0.4% at slow leaves the range short of ±12% at tt and fast. In the one-sided trim the upper half rests on NMOS switches and the lower half on PMOS switches. Their unit steps differ already at tt (mostly 0.29% to 0.36% above code 32 against 0.37% to 0.48% below it) and follow the corners differently, and at slow the steps also grow towards code 63, where the rise of the skew node is loaded most.

The I/Q spacing at codes 32/32 over seeds 1 to 8 at slow is listed in the following table, with benches/mismatch.py applied to every device of the buffer (doc/notes/kfc_iqbuf-mismatch-cells.md). The present block was run at commit 8fe2926 and the candidates at f53c59d, with `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner slow --freq 4.5 3.5 --seeds 1 2 3 4 5 6 7 8`, adding `--cells kfc_iqbuf_chain` for the present block and the offset-binary candidate and `--netlist` for each candidate. The trimmed rows search each chain of each seed to 50% duty (`--trim`) and measure the spacing at the codes found.

| design | codes | frequency | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | seed 6 | seed 7 | seed 8 | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| present block | 32/32 | 4.5 GHz | 1.915 | 1.231 | 1.173 | 0.751 | 1.766 | 0.985 | 2.339 | 1.686 | -2.339 ps (seed 7) |
| present block | 32/32 | 3.5 GHz | 1.908 | 1.247 | 1.191 | 0.749 | 1.755 | 0.954 | 2.343 | 1.703 | -2.343 ps (seed 7) |
| present block | searched | 4.5 GHz | 0.649 | 1.087 | 1.165 | 0.277 | 0.740 | 0.328 | 1.691 | 0.208 | -1.691 ps (seed 7) |
| present block | searched | 3.5 GHz | 0.655 | 1.131 | 1.169 | 0.256 | 0.755 | 0.321 | 1.674 | 0.190 | -1.674 ps (seed 7) |
| offset binary | 32/32 | 4.5 GHz | 2.608 | 6.741 | 4.049 | 2.758 | 5.780 | 1.463 | 18.546 | 4.590 | -18.546 ps (seed 7) |
| offset binary | 32/32 | 3.5 GHz | 2.338 | 5.290 | 3.814 | 3.147 | 6.075 | 0.411 | 16.085 | 3.830 | -16.085 ps (seed 7) |
| one-sided | 32/32 | 4.5 GHz | 2.050 | 0.878 | 2.325 | 0.756 | 2.034 | 3.921 | 1.000 | 2.299 | -3.921 ps (seed 6) |
| one-sided | 32/32 | 3.5 GHz | 2.051 | 0.878 | 2.329 | 0.756 | 2.040 | 3.926 | 0.996 | 2.293 | -3.926 ps (seed 6) |

Against the 3 ps limit the present block passes with 0.66 ps to spare untrimmed, and both candidates fail. With mismatch the offset-binary candidate moves the duty cycle of one chain by up to 10% (seed 7, clk_q at 63.19%). The likely cause lies in the switch thresholds, which at slow put the engagement of the capacitors (vdd - Vtn for an NMOS switch, |Vtp| for a PMOS one) close to mid-rail. In a one-sided development run at slow and code 0 the skew node lingered near 0.30 V for about 100 ps while the output stage sliced it, and there a threshold offset of a switch or of the output stage moves the edge by several picoseconds. The one-sided candidate engages no capacitor at code 32, yet with its skew node driven through 3 kOhm and carrying the drains of 63 fins of off switches, seed 6 still reaches 3.92 ps. The trimmed spacing of the candidates was not run, since both already fail untrimmed.

## 6. Status

The linear trim is not in the block. The linearity within 20% of the mean step and the steps under 0.4% remain unmet at every corner, as in section 2. The untrimmed I/Q spacing holds its limit with the present block and not with either candidate. A trim capacitor that a transmission gate connects only during its own edge, and that is reset during the other one, would remove the switch thresholds from the engagement. It was not built.

## 7. CPU time

The CPU time of each kind of run is listed in the following table, as ngspice child time of one thread a run, summed by the sweep script over its runs.

| run | design | runs | CPU time | per run |
| --- | --- | --- | --- | --- |
| sweep, 64 codes, 4.5 GHz | present block | 64 | 124 s to 159 s | 1.9 s to 2.5 s |
| sweep, 64 codes, 3.5 GHz | present block | 64 | 165 s to 215 s | 2.6 s to 3.4 s |
| seeds, 32/32, slow | present block | 8 | 24.9 s (4.5 GHz), 28.1 s (3.5 GHz) | 3.1 s, 3.5 s |
| seeds, searched, slow | present block | 56 | 182.6 s (4.5 GHz), 250.6 s (3.5 GHz) | 3.3 s, 4.5 s |
| sweep, 64 codes, 4.5 GHz | offset binary | 64 | 272 s to 331 s | 4.3 s to 5.2 s |
| seeds, 32/32, slow | offset binary | 8 | 42.9 s (4.5 GHz), 44.1 s (3.5 GHz) | 5.4 s, 5.5 s |
| sweep, 64 codes, 4.5 GHz | one-sided | 64 | 832 s (tt), 926 s (slow) | 13.0 s, 14.5 s |
| seeds, 32/32, slow | one-sided | 8 | 95.3 s (4.5 GHz), 118.7 s (3.5 GHz) | 11.9 s, 14.8 s |
