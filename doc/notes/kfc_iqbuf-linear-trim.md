# kfc_iqbuf: duty trim not linear

## 1. Trim in the block

Each chain of kfc_iqbuf skews one inverter of three. Code c switches c units of pull-down legs and 63 - c units of pull-up legs onto the skew node, beside a 5.5 kOhm base resistor on each side. The trim on this branch is still that design (40 transistors for both chains), because none of the linear trims tried in sections 4 to 7 met both the linearity and the I/Q spacing limit. The block's ports, its binary trim codes and the polarity of clk_i are unchanged.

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

## 4. Attempt 1: switched capacitors

Both candidates load the skew node with binary switched capacitors, because a capacitor adds delay in proportion to its size. An NMOS switch passes the low part of the swing, so its capacitor loads the rise of the skew node before mid-rail, and a PMOS switch loads the fall. Each capacitor is the gate of a MOS device, with its net's wire load scaled with the weight so that the weights stay binary. The skew stage drives the node through 2 or 3 kOhm from 6-fin devices, and 16-fin helpers finish each edge once the output has switched (doc/notes/kfc_iqbuf-capacitor-trim-settling.md). The candidates are listed in the following table. benches/iqbuf_candidates.py writes both netlists, and the failures met while building them have their own notes (doc/notes/kfc_iqbuf-decoder-gate-kick.md, doc/notes/kfc_iqbuf-trim-node-operating-point.md).

| candidate | trim | decoder | transistors, both chains |
| --- | --- | --- | --- |
| present block | c pull-down and 63 - c pull-up resistor legs | none | 40 |
| offset binary | c rise units and 63 - c fall units, 1-fin units, 2 kOhm | none, straight from the ports | 72 |
| one-sided | c - 32 rise units above code 32, 32 - c fall units below it, 4-fin units, 3 kOhm | NAND and NOR gates on the trim lines, 60 devices a chain in kfc_iqbuf | 188 |

## 5. Attempt 1: results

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

## 6. Attempt 2: series resistor ladder

The second attempt varies the resistance on each side linearly with the code, so that the edge delays follow R·C and the duty cycle follows the difference of the two resistances. Each side of the skew stage has a base resistor R0 and six binary resistors (Ru to 32 Ru) in series between the skew device and the skew node, each shorted by its own switch. The pull-down switches are NMOS devices and the pull-up switches PMOS devices, both gated by the trim bits, so a 1 shorts a pull-down resistor and opens a pull-up one. The pull-down resistance is then R0 + (63 - c) Ru and the pull-up resistance R0 + c Ru, and the duty cycle rises with the code without a decoder. Ru was 250 Ohm and R0 1 kOhm. The switch fins were scaled against the weights (32 fins across Ru down to 1 fin across 32 Ru), so that each switch's resistance stays in proportion to its resistor. The input, skew, output and pad devices are those of the present block, which gives 40 transistors for both chains, as today. Two orders were swept, one with the largest resistor at the skew node and one with the smallest there.

The sweeps at slow and 4.5 GHz are listed in the following table. They were run on the schematic with `python3 benches/iqbuf_candidates.py series-ladder > build/cand/ladder_a.sp` (adding `--set small_at_node=True` for the second order) and `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner slow --freq 4.5 --netlist build/cand/ladder_a.sp`, with the generator of commit b8395b5. The bit weights are the duty change of each bit alone, taken from the steps from code 2^k - 1 to 2^k. clk_q agreed with clk_i within 0.05%.

| order | duty at code 32 | range from code 32 | steps | mean step, window | linearity, window | bit weights, bit 0 to 5 |
| --- | --- | --- | --- | --- | --- | --- |
| largest resistor at the node | 41.54% | -16.95% to +31.76% | -16.25% to +7.79% | 0.856% | -1415% | 7.8, 5.0, 5.1, 8.0, 14.8, 24.5% |
| smallest resistor at the node | 53.36% | -33.56% to +21.49% | -2.31% to +7.74% | 1.088% | +612% | 3.2, 2.5, 3.5, 7.1, 16.9, 40.9% |

Neither order is close to binary, and the steps change sign. The lowest bit, whose resistor is 250 Ohm, moves the duty cycle by 3.2% to 7.8% where about 0.38% was intended, so its effect comes from the capacitance of its 32-fin switch and of the ladder nodes beside it, not from the resistor. The ladder cannot avoid this. For ±12% the resistance must change by about 0.6 ps over the skew node's capacitance for each code, about 250 Ohm with the output stage and wiring on the node. One fin of nmos_lvt has about 7.4 kOhm on the rail and 19 kOhm at mid-rail at slow (an operating point of single devices in a scratch deck, not kept). The switch across Ru must therefore have tens of fins, whose capacitance on the ladder's internal nodes is of the order of the skew node's own and is charged through the ladder on every edge. The switch resistance also changes by a factor of 2.6 with the voltage of its node, and that voltage differs along the ladder, so no fixed weighting of the resistors makes the steps binary. The ladder was not swept at tt, fast or 3.5 GHz and its seeds were not run, because it fails the linearity by far at slow. Both orders drew 0.056 mW for both chains at code 32, slow and 4.5 GHz.

## 7. Attempt 3: split skew node with transmission-gate capacitors

The third attempt returns to capacitors, whose delay is in proportion to their size, and takes the switch thresholds that failed attempt 1 out of the edge. The skew node is split in two. One node (rise) is the gate of the output NMOS and the other (fall) that of the output PMOS. Each node turns its output device off through a strong 8-fin driver and on through a 6-fin driver and a resistor, so the output devices never conduct together and each output edge follows the slow edge of one node. Each bit has a capacitor on rise and one on fall, each connected by a transmission gate that conducts over the whole swing, and a 1-fin inverter gives the complement gate. Code c connects c units on rise, which delay the fall of the output, and 63 - c units on fall, which delay its rise. The transmission gates' fins equal the weight, and the output stage is built of four parallel 2-fin devices on each side, so that their threshold offsets average. A chain has 52 transistors, 104 for both.

The versions swept at slow and 4.5 GHz are listed in the following table. They were run on the schematic with `python3 benches/iqbuf_candidates.py split-node --set SETTINGS > build/cand/NAME.sp` and `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner slow --freq 4.5 --netlist build/cand/NAME.sp`, with the generator of commit b8395b5. Versions A and B leave out the wire load that is scaled with the weight (`scaled_wire=False`), and version A has gates of weight / 4 fins (`switch_divisor=4`). clk_q agreed with clk_i within 0.1%. The sweep of C was run on a netlist that differed from the generator's only in the order of its lines and in two wire capacitors of zero value.

| version | settings | unit | resistor | duty at code 32 | range from code 32 | steps | mean step, window | linearity, window |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| A | `resistor_k=2.0 unit_f=0.4 switch_divisor=4 scaled_wire=False` | 0.4 fF | 2 kOhm | 54.95% | -23.15% to +25.24% | -1.445% to 1.756% | 0.780% | -285% |
| B | `resistor_k=2.0 unit_f=0.15 scaled_wire=False` | 0.15 fF | 2 kOhm | 50.00% | -18.20% to +20.48% | -1.646% to 1.132% | 0.560% | -394% |
| C | defaults | 0.1 fF | 1 kOhm | 51.87% | -19.86% to +21.54% | -0.110% to 0.826% | 0.618% | -118% |
| D | `unit_f=0.03 resistor_k=0.4` | 0.03 fF | 0.4 kOhm | 50.75% | -15.33% to +16.14% | -0.240% to 0.643% | 0.478% | -150% |

In A and B every bit carried about 0.5% more than its weight, because the 0.15 fF wire load of each capacitor's net is the same for every bit (in A also the 1-fin gates of the three low bits). Scaling that wire load with the weight, as attempt 1 did, made the low bits binary in C. In C the step of the lowest bit still changes from 0.63% near code 30 to 0.71% at code 0 and 0.83% at code 63, and the carries fall short (-0.11% from code 31 to 32, 0.39% from 15 to 16 and 0.37% from 47 to 48, against about 0.64% around them). Bit 5 thus gives about 1.2 units less than its weight. Version D has smaller units and a smaller resistor, which brought the mean step down to 0.48%. Its carries kept about the same shortfall in duty (-0.24% from code 31 to 32 against about 0.49% around it), so its linearity is worse than that of C.

The I/Q spacing of versions C and D at codes 32/32 over seeds 1 to 8 at slow is listed in the following table. It was run on the schematic with `OMP_NUM_THREADS=2 python3 benches/iqbuf_sweep.py --corner slow --freq 4.5 3.5 --seeds 1 2 3 4 5 6 7 8 --netlist build/cand/NAME.sp`, on the netlists written by the generator of commit b8395b5 (split_c2.sp with its defaults), and with mismatch on every device of kfc_iqbuf_chain. The figures are the spacing error in picoseconds.

| version | frequency | seed 1 | seed 2 | seed 3 | seed 4 | seed 5 | seed 6 | seed 7 | seed 8 | worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| C | 4.5 GHz | 0.965 | 0.646 | 2.887 | 3.861 | 1.731 | 2.854 | 1.970 | 4.138 | +4.138 ps (seed 8) |
| C | 3.5 GHz | 1.046 | 0.641 | 3.064 | 3.877 | 1.612 | 2.762 | 1.878 | 4.061 | +4.061 ps (seed 8) |
| D | 4.5 GHz | 1.211 | 0.258 | 2.854 | 3.051 | 1.641 | 2.242 | 1.529 | 3.367 | +3.367 ps (seed 8) |
| D | 3.5 GHz | 1.218 | 0.232 | 2.935 | 3.070 | 1.602 | 2.233 | 1.500 | 3.334 | +3.334 ps (seed 8) |

Both versions fail the 3 ps limit at both frequencies, like both candidates of attempt 1, although their output devices average four threshold draws each. D, whose nodes are faster, comes closer (3.37 ps against 4.14 ps), but it still fails on two seeds and its steps are still above 0.4%. The duty cycle of C at code 32 spreads from 49.86% to 54.24% over the seeds, so mismatch moves the edges of the slow nodes by several picoseconds. The cause is the one met in attempt 1 and in the second version of the block (doc/notes/kfc_iqbuf-mismatch.md). A range of ±12% at 4.5 GHz is 27 ps of high time, and a node whose slow edge can be moved by that much by a linear capacitor has a time constant of the same order. By that time constant the output device slices an edge of roughly 10 to 15 mV a picosecond (an estimate, not a measurement), so a threshold offset of one sigma (15 mV) moves the edge by about a picosecond. No version was swept at tt, fast or 3.5 GHz, because none met both the linearity and the spacing at slow. At code 32, slow and 4.5 GHz, both chains drew 0.114 mW (A), 0.097 mW (B), 0.119 mW (C) and 0.106 mW (D), and the power at tt was not run.

## 8. Status

The linear trim is not in the block, which is unchanged. The linearity within 20% of the mean step and the steps under 0.4% remain unmet at every corner with the present block, as in section 2, and its untrimmed I/Q spacing holds the 3 ps limit (2.34 ps worst). Of the linear trims tried, the series resistor ladder fails the linearity by far, because the switches' capacitance sets the bit weights. The capacitor trims come closest to linear (attempt 1's offset-binary trim within 8%, attempt 3 within 118% at best, from its carries), but every one of them fails the untrimmed spacing over eight seeds at slow, with 3.37 ps to 18.5 ps. The trim that a transmission gate connects only during its own edge, proposed after attempt 1, would slow the same node by the same amount and was not built.

## 9. CPU time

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
| sweep, 64 codes, 4.5 GHz, slow | series ladder, both orders | 64 | 218.4 s, 228.4 s | 3.4 s, 3.6 s |
| sweep, 64 codes, 4.5 GHz, slow | split node A, B, C, D | 64 | 499.2 s, 480.7 s, 543.9 s, 529.0 s | 7.5 s to 8.5 s |
| seeds, 32/32, slow | split node C | 8 | 70.2 s (4.5 GHz), 84.5 s (3.5 GHz) | 8.8 s, 10.6 s |
| seeds, 32/32, slow | split node D | 8 | 54.5 s (4.5 GHz), 80.1 s (3.5 GHz) | 6.8 s, 10.0 s |
