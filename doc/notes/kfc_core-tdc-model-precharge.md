# kfc_core: TDC stand-in precharged at the capturing edge

The first testbench run failed the decode case at every start state, with 255 to 257 of 259 samples off and every sample counted as a bubble (kfc_core_tb, /work/runs/rtl/tb). The closed-loop cases failed too, because the decoded phase was wrong.

The TDC stand-in set its outputs to all ones at the falling edge of ref_clk, the same edge on which kfc_core registers tdc_q. In a zero-delay simulation the order of the two processes decides which value is captured, and the precharge won.

The stand-in now precharges 20 ps after the falling edge, as the sense amplifiers do, and all 22 runs pass. The same ordering holds in the transistor loop only if the samplers' outputs cross the bridge threshold after ref_clk does, which the sampler's precharge delay provides.
