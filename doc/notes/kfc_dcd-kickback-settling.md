# kfc_dcd: settling hidden by comparator kickback

The first settling figures of kfc_dcd were 9.9 ns and, after the reference path was given the same source impedance as the average, 10.8 ns against the 10 ns budget (tt, 4.5 GHz, benches/dcd_dev.sp with the comparator clocked through the step). The waveforms showed that the RC ladder was not the cause. Every comparator clock edge kicks the 6 fF second-pole capacitors by about 3 mV in common mode, and a few tenths of a millivolt of that remain differential for 2 to 3 ns, which is as large as the 10% band of a 0.4% step (0.28 mV). The sample probe of the testbench also tracked the 0.65 mV ripple while it was open, which added false crossings.

The testbench now stops the comparator clock before the duty step and copies each sample through a second hold stage. The same circuit then settles to 10% of the step in 7.1 ns. The kickback itself is unchanged. It repeats with every comparator cycle, so in steady state it is part of the measured systematic error rather than of the settling figure.
