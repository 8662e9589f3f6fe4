# kfc_dcd: decision lost at the start of precharge

## 1. Design

Each lane of kfc_dcd ends in a StrongARM stage whose two sense nodes, latch_plus and latch_minus, are precharged to vdd while cmp_clk is low. A latch of two NAND gates (eight devices a lane, as in kfc_tdc) drives cmp from these nodes. cmp is set high as latch_plus falls and low as latch_minus falls, and it keeps the last decision while both nodes are precharged. The latch output cmp_b carries a 0.5 fF copy of the logic input on cmp, so the two sense nodes see equal loads. cmp therefore changes only in the evaluation phase and is valid from a few tens of picoseconds after the rise of cmp_clk until the next rise.

## 2. Failing case

kfc_duty_trim samples cmp_i and cmp_q on the clock edge that lowers cmp_clk. In the previous netlist cmp was itself the StrongARM's sense node, so it was pulled back to vdd as soon as cmp_clk fell (the present stage, with precharge devices of the same size, is back at 90% of the supply 23 ps after the fall at slow). A low decision was then read correctly only because the d_cosim bridge delays the fall of cmp_clk against the logic's sampling edge. The previous development testbench looked at cmp only during evaluation (at 29.9 ns and 39.9 ns), so it could not show the loss.

## 3. Fix

The NAND latch was added after the StrongARM stage, and the former sense node cmp was renamed latch_minus. The dummy capacitor that balanced cmp's logic load on latch_plus was moved to cmp_b. benches/dcd_dev.sp now checks that cmp_i and cmp_q stay within 10% of their rail from 1 ns after each decision to the next rising edge of cmp_clk and, for the last decision, to the end of the run (20 ns of precharge). It also measures the decision time (cmp_clk at half supply to the falling sense node at half supply) and the precharge time (cmp_clk falling at half supply to the lower sense node back at 90% of the supply).

## 4. Results

The figures come from the schematic, running ngspice -b on benches/dcd_dev.sp at commit c43e17e, with the corner header of benches/corners included in place of the tt header and .param centre set as listed. Both lanes then sit 0.2% of duty either side of the flip point (dcd.straddle = 1). They are listed in the following table.

| figure | tt | slow | fast |
| --- | --- | --- | --- |
| centre (source duty) | 0.4957 | 0.4917 | 0.4979 |
| lane duties at clk_i and clk_q | 49.68%, 50.08% | 49.57%, 49.96% | 49.73%, 50.13% |
| decisions correct in both chop states | 4 of 4 | 4 of 4 | 4 of 4 |
| decisions held through precharge | 4 of 4 | 4 of 4 | 4 of 4 |
| decision time | 27 ps | 35 ps | 21 ps |
| precharge time | 16 ps | 23 ps | 12 ps |

The previous netlist was not run through the new hold check. A copy of the present testbench with the probes moved to the previous node names stopped at slow with a failed operating point (timestep too small), and it was not pursued, so this note gives no measured before figure for the hold. The loss follows from the previous netlist itself, in which the precharge devices drove cmp directly.

The netlist comments had said that the comparator decided in under 0.1 ns and took 5 ns to precharge. They now give the slow-corner figures of the table.

## 5. Top level

The loop deck holds cmp_clk low, so the latch of each lane never evaluates there and powers up in whichever state the operating point gives. The duty trim does not read cmp in those runs. A stand-in or model of kfc_dcd whose outputs return high while cmp_clk is low no longer matches the block.

## Taken out after the CI run

The output latch left the design with the rest of this detector at 818a613, after the four-fin chopper switches of the same block stopped the loop's transistor run at its first time point in the CI run at 8c7f52b (doc/notes/kfc_dcd-input-offset.md, section 11). The race of the trim logic's sampling edge is open again in signoff/pending.
