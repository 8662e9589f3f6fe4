# Loop bench: TDC outputs are valid only while REF is high

The samplers of kfc_tdc are StrongARM latches without an output latch, so q holds the decision only until REF falls and then precharges to ones. The logic registers q on the falling edge of its reference clock. Clocked from the samplers' own REF node, that edge and the start of the precharge coincide, and the logic can capture a precharged word.

Fix: the logic's reference clock is taken from the REF input ahead of the samplers' driver (two inverters, about 15 ps), so its falling edge comes before the samplers start to precharge. An output latch in kfc_tdc would remove the race at its root and is the intended change once the device budget allows it.

kfc_tdc now has an output latch in each sampler. The loop bench's threshold sweep at tt found every decided word held through REF low (doc/notes/loop-tdc-sweep-metastable.md), so the race above is gone from the TDC side. The logic still takes its reference clock ahead of the driver.
