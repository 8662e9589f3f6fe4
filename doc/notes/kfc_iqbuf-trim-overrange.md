# kfc_iqbuf: trim range far too wide in the first sizing

The first sizing of the skew stage had 288 kOhm unit legs, 13.7 kOhm base resistors and 2 fF on the skew node. In benches/iqbuf_dev.sp at tt and 4.5 GHz the duty cycle of clk_i was 94.5% at code 63, and at code 0 the duty measurement failed because the output no longer completed a cycle.

The base resistors carry the weak side alone at the end codes, and at 13.7 kOhm with 3 fF on the node that side could not swing the skew node within half a period. The base was lowered to 4.8 kOhm and the capacitor to 1.5 fF, which gave 38.2% to 59.9% over the code range in the same bench.
