# kfc_tdc: outputs precharged while REF is low

The 14 samplers of kfc_tdc were StrongARM stages without an output latch. Their outputs held a decision only while REF was high and precharged to ones while it was low. The logic registers tdc_q on the falling edge of its reference clock, which is the edge that starts the precharge, so the capture raced the precharge (doc/notes/loop-tdc-capture-edge.md).

Each sampler is now a sense-amplifier flip-flop. The StrongARM stage drives the nodes sense and sense_b, and a latch of two NAND gates (eight devices) drives q and holds the last decision while both sense nodes are precharged. The latch output qb carries a 0.5 fF copy of the logic input on q, so both sense nodes see the same load. The latch adds 112 devices. The inputs later gained one inverter each (doc/notes/kfc_tdc-phase-load.md), which brings kfc_tdc from 126 to 266 devices and kfc_analog from 493 to 633.

The timing comes from hand runs of benches/tdc_dev.sp on the schematic. In that deck the previous reference edge comes half a DCO period late, so every output flips at the measured edge, and the search moves the reference across the ph3 crossing to 0.125 ps. The results are listed in the following table, for the latch alone at tt and for the present block with its input inverters at the three corners.

| figure | latch only, tt | tt | slow | fast |
| --- | --- | --- | --- | --- |
| q valid, REF rise at 50% to the last output past 50% | 60.3 ps | 47.5 ps | 66.8 ps | 33.0 ps |
| q within 10% of the supply | 68.6 ps | 60.5 ps | 86.6 ps | 41.9 ps |
| largest output drift in the preceding precharge | 1.6 mV | 1.3 mV | 0.9 mV | 2.0 mV |
| StrongARM resolve time, mid-slot | 50.1 ps | 50.2 ps | 68.0 ps | 36.4 ps |
| slowest resolve time in the search | 136.6 ps | 237.0 ps | 239.5 ps | 125.3 ps |
| decisions left open 1 ns after the edge | 0 | 0 | 0 | 0 |
| decision errors | 0 | 0 | 0 | 0 |
| threshold, REF edge against the ph3 and ph7 crossing | -11.73 ps | -4.09 ps | -5.93 ps | -3.05 ps |
| power at 250 MHz | 15.8 µW | 23.0 µW | 20.3 µW | 27.7 µW |

q is therefore valid from REF rise plus the figure above until the same point of the next cycle, and the logic can capture on either edge of REF. The lead of the logic's reference clock over the samplers is no longer needed, although it does no harm. A TDC stand-in or model that still precharges its outputs while REF is low no longer matches the block.
