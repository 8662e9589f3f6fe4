# kfc_dcd: decisions taken on the input pair's kickback

With the kfc_dcd of 16 one-fin input devices a side and the output latch (c43e17e, whose circuit 8878499 keeps), seed 1 of the duty deck at the slow corner and a native duty of 50% ended with clk_i at 48.33% (result code 22). Its straight and swapped codes were 21 and 23, so the comparator's offset was small, and the error passed through the chop.

A copy of that seed's deck that saved the detector nodes for 120 ns (schematic, kfc_iqbuf unchanged, a scratch run outside the project's run folders) showed the cause. The lane's levels around the decisions at code 24, where clk_i was 48.73%, are listed in the following table, with the difference taken as in_plus less in_minus.

| decision | chop | difference before cmp_clk | difference 10 to 30 ps after | cmp |
| --- | --- | --- | --- | --- |
| 4 (code 16, 46.63%) | 1 | +26.8 mV | +7.1 to +27.8 mV | high, right |
| 5 (code 24) | 0 | -12.8 mV | +6.4 to +7.2 mV | high, wrong |
| 6 (code 24) | 1 | +12.1 mV | +0.5 to +2.3 mV | low, wrong |

When cmp_clk rises, in_plus and in_minus fall by 73 to 100 mV within 10 ps, as the tail pulls the sources of the 32 input devices down, and they recover through the one-fin chopper switches over about 100 ps. The tail's comment gives the decision 35 ps after cmp_clk, so the comparator decides while its inputs are still recovering. The recovery differs between the average and reference sides (their levels were 341 mV and 328 mV, so the switches' resistances differ, and each switch has its own threshold draw). The kick moved the decision toward "reference above average" in both chop states, so the swapped search repeats the straight one's error instead of mirroring it. Through the 4 ns of evaluation the filtered difference (avg_slow less ref_slow) stayed within 0.8 mV of its value before cmp_clk, so the filter itself is not the cause.

The block's own offset runs reached kickback as the likely cause from the thresholds alone (kfc_dcd: comparator offset under per-instance mismatch, section 5), and these waveforms show it at work. Their seed numbers do not match this deck's, because the draws follow the order of every device instance in the deck. The trim logic was not changed and the block belongs to its own development. Ways to take the kick out of the decision are capacitance on in_plus and in_minus behind the switches, so that the kick is divided down before it reaches the pair, stronger chopper switches, or a decision taken later after cmp_clk. Each must be checked on benches/dcd_dev.sp and on this deck.
