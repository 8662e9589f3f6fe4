# Power bench

The power bench (benches/power.py on benches/power.sp) measures the supply power of the five analog blocks with the ring at 4.5 GHz. Every block runs on transistors and is wired as kfc_analog wires it, with the same phase routes, local nets and logic-input loads. The blocks are instantiated one by one, so that each takes its supply from the IP's vdd through a 0 V source of its own. vdd comes from the board source through kfc_supply (1 Ω times rspread, with 50 pF times cspread of decoupling on vdd). The locked row power judges total_mw at tt against 32 mW.

## 1. Deck

The 39 bank bits come from static sources through kfc_bank_drivers (the kit's BUFx2 and 0.15 fF of wire on each bit), on the logic supply vddl. REF runs at 250 MHz with 20 ps edges through the two-inverter driver of the loop deck, which sits on a supply of its own as a stand-in for the REF input buffer. Neither supply is part of the IP's total, and each is printed on its own. Both trim codes are at mid-scale (32).

The detector runs only during the duty trim. In lock cmp_clk and chop are held low, so the bench clocks the detector as the trim does and its figure is the detector's power during the trim. The trim raises cmp_clk on one REF edge, lowers it on the next and toggles chop at the same edge, then waits two REF cycles, so cmp_clk is high for one REF period in four and chop has a period of eight. In the deck both change 65 ps after the REF edge, the d_cosim delay and bridge edge of the loop deck.

The ring starts as in the loop deck, from .ic on ring0 and ring4, with the divider keepers held for the operating point, guesses on the samplers' input inverters and the detector's output latch, and the loop deck's options (rshunt=1e9, gminsteps=200, gear, reltol=5e-4). The detector's four averaging nodes start at half the supply, so they do not spend the window charging from a rail.

## 2. Code

The ring must run at 4.5 GHz (the architecture, section 5). The bench searches a static code with short probe runs of the same deck. Each probe runs 1 ns from the start and times the ring from 0.4 ns, where it runs within about 0.1% of its settled frequency, and REF's first edge comes after it. A probe from 4.505 to 4.550 GHz ends the search. Otherwise the next code follows from the period, taken as linear in the code, with the slope of the last two probes or, for the first move, a slope from the DCO bench's KFINE at that corner. The search also ends when its next code was probed before, or after five probes, and then takes the probe nearest above 4.5 GHz. The power run times the ring over its whole window, prints that frequency as f_ghz, and fails outside 4.5 to 4.6 GHz. The same search, band and check apply at every corner.

## 3. Averaging

The window holds four REF periods (16 ns) and starts 1 ns after the ring's start, a quarter REF period before a rising REF edge, so that neither end lies near a REF edge. It holds one decision of the detector and one chop edge, which is the trim's rate, and at 4.5 GHz it holds nine divider cycles. The bench fails when the window misses a whole number of divider cycles by more than one ring period, which at 16 ns keeps the ring below about 4.56 GHz, so the search aims at 4.5275 GHz.

By 1 ns the ring runs within 0.1% of its frequency, and the supply network, whose time constant is 50 ps, has long settled. In the run of section 4 the totals of the window's four REF periods lie within 0.035% of each other, and the bench prints that spread at each run.

The total is the board source's current times the board voltage, averaged over the window. Each block's power is its branch current times vdd, averaged over the same window. The difference is the supply network's own power, the loss in the 1 Ω resistor and the change of energy stored in the decoupling. The bench computes both from vdd and the board current, and fails when the blocks' shares and the network's differ from 100% by more than 2%. The window holds chop's rising edge only, so the charge that chop's falling edge draws on the detector's chopb node (a few switch gates and 0.15 fF of wire, under 1 fC) is left out.

## 4. Results at tt

The bench was run with `signoff sim signoff/kelforwardclock.toml power --corner tt` on the schematic netlists of bae8001, in build/signoff/kelforwardclock.sim.power/spec/power/tt. The search took one probe, which read 4.5252 GHz at coarse 24, fine 16. The power run timed the ring at 4.5303 GHz, with vdd at 694.2 mV (5.8 mV below the board), 9.061 divider cycles in the window (0.48 ring periods off a whole number), and the shares adding up within 0.001%. The results are listed in the following table, against each block's budget in the architecture, section 3.

| block | power | share of the total | budget at 4.5 GHz, tt |
|-------|-------|--------------------|-----------------------|
| kfc_dco | 3.939 mW | 96.65% | 4 mW |
| kfc_div8 | 0.0124 mW | 0.30% | 0.5 mW |
| kfc_tdc | 0.0228 mW | 0.56% | 0.3 mW |
| kfc_iqbuf, both chains | 0.0600 mW | 1.47% | 5 mW |
| kfc_dcd, clocked as in the trim | 0.0076 mW | 0.19% | 0.3 mW |
| supply network, resistor and decoupling | 0.0338 mW | 0.83% | |
| total from the board | 4.0755 mW | 100% | 32 mW (row power) |

The bank drivers drew 0.088 µW from vddl, their inputs being static, and the REF driver drew 0.90 µW. Every block is within its budget. kfc_dco takes 98.5% of its 4 mW, of which its bias divider draws about 0.25 mW by its netlist's own figure.

## 5. Step and CPU time

The step was chosen on hand runs of the deck at tt, coarse 24, fine 16, over the same window. The runs are listed in the following table. At 3.5 and 4 ps gear stopped with too small a step within the first nanosecond, so the bench runs at 3 ps and runs a deck again at 2 ps if it stops there. The 3 ps total lies 0.08% below the 1 ps one and every block within 1%. The ring runs 0.33% slower at 3 ps than at 1 ps, and the band and the divider check take the frequency of the power run itself.

| maximum step | ring | total | Newton iterations | time points | CPU |
|--------------|------|-------|-------------------|-------------|-----|
| 1 ps | 4.5454 GHz | 4.0786 mW | 61,691 | 17,120 | 258 s |
| 2 ps | 4.5393 GHz | 4.0775 mW | 36,332 | 8,592 | 157 s |
| 3 ps | 4.5303 GHz | 4.0755 mW | 27,024 | 5,756 | 109 s |

The deck holds 824 devices (664 in the blocks, 156 in the bank drivers, 4 in the REF driver). The bench at tt took 24.24 million device-iterations (1.97 million in the probe and 22.27 million in the power run) over 6,099 time points, and 116, 147 and 142 CPU seconds in three runs of the same deck on this shared machine. At 10 µs a device-iteration that is 4.0 CPU minutes against the 3 minutes of the architecture, section 5, so the bench is 35% over its budget. The power run alone is 24% over it. Its 16 ns window is set by the detector's decision rate and the nine divider cycles, its step cannot exceed 3 ps, and at 3 ps the deck takes about 4.5 Newton iterations a time point, about 1,530 a simulated nanosecond. The budget would hold a window of about 11 ns at this step.

## 6. Slow and fast

The bench starts its search at coarse 12 at slow and 40 at fast, which are guesses, and moves by the DCO bench's KFINE of that corner until a probe lands in the band. Neither corner was run, so their search length, their step and their CPU time are not known.
