# kfc_tdc: outputs precharged while REF is low

The 14 samplers of kfc_tdc were StrongARM stages without an output latch. Their outputs held a decision only while REF was high and precharged to ones while it was low. The logic registers tdc_q on the falling edge of its reference clock, which is the edge that starts the precharge, so the capture raced the precharge (doc/notes/loop-tdc-capture-edge.md).

Each sampler is now a sense-amplifier flip-flop. The StrongARM stage drives the nodes sense and sense_b, and a latch of two NAND gates (eight devices) drives q and holds the last decision while both sense nodes are precharged. The latch output qb carries a 0.5 fF copy of the logic input on q, so both sense nodes see the same load. The phase and state inputs are unchanged, and kfc_tdc grows from 126 to 238 devices (kfc_analog from 493 to 605).

The timing was taken from a hand run of benches/tdc_dev.sp on the schematic at tt. In that deck the previous reference edge comes half a DCO period late, so every output flips at the measured edge. The results are listed in the following table.

| figure | tt |
| --- | --- |
| q valid, REF rise at 50% to the last output past 50% | 60.3 ps |
| q settled within 10% of the supply | 68.6 ps |
| largest output drift during the preceding precharge | 1.6 mV |
| StrongARM resolve time, mid-slot | 50.1 ps |
| StrongARM resolve time, slowest search run near the threshold | 136.6 ps |
| decision errors | 0 |
| power at 250 MHz | 15.8 µW |

q is therefore valid from about REF rise + 60 ps until the same point of the next cycle, and the logic can capture on either edge of REF. The lead of the logic's reference clock over the samplers is no longer needed, although it does no harm. A TDC stand-in or model that still precharges its outputs while REF is low no longer matches the block.
