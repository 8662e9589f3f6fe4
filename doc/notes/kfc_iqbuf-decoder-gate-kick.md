# kfc_iqbuf: decoded switch gates kicked by the skew node

The first one-sided capacitor trim drove each switch gate from a 1-fin NOR gate, with six input inverters ahead of the NOR and NAND gates (52 decoder devices a chain). Its unit capacitors were 0.5 fF explicit capacitors behind 1-fin switches scaled with the weight, on a skew stage of 4 fins. In benches/iqbuf_dev.sp at tt and 2.25 GHz the 16-unit switch gate of the Q chain at code 63 swung between 0.585 V and 0.793 V, because the skew node coupled through the switch's gate capacitance into a line held by two 1-fin devices in series. With the gate 0.1 V low the switch stopped conducting near mid-rail, and the top codes moved the edge by 0.33 ps a code against 1.3 to 1.5 ps a code lower down.

Each decoded line now comes from a NAND or NOR gate followed by an inverter whose fins grow with the weight (1, 1, 1, 2 and 4 fins), so every gate is held by a single device to its rail. The same bench then gave steps of 0.76 to 1.05 ps a code in the upper half at 2.25 GHz.

These runs used scratch netlists of the candidate that were not kept in the repository, so they cannot be repeated from it. They are recorded as attempts and give no figure of the block.
