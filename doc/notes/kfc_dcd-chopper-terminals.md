# kfc_dcd: chopper switches wired gate to source

The first netlist of kfc_dcd wrote the four chopper switches with the filter node on the gate and chop or its complement on the source. The comparator inputs then sat near 48 mV instead of mid-rail, the input pair never conducted, and both cmp_i and cmp_q stayed high (0.72 V, lifted by clock feedthrough) through every evaluation phase. This was seen at tt and 4.5 GHz on the development testbench (scratch deck t1 in the dcd run folder, 31 ns). The switches were rewritten in drain, gate, source, bulk order, after which both lanes decided correctly for duties of 49.81% and 50.80% in both chop states.
