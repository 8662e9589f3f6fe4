# kfc_div8: mid-rail state clocking the next stage at power-up

In the first version st0 was both a TSPC output and the clock of bit 1. On benches/div8_dev.sp at tt and 4.0 GHz, with a 100 ps supply ramp and ph0 starting 200 ps later, st0 was left floating at 0.29 V while ph0 was still low. Bit 1 then oscillated on its own (st1 swinging between 0.06 V and 0.68 V), and after ph0 started st1 and st2 sat at 0.33 V and 0.40 V until their first active clock edge, up to seven ph0 edges later.

The cause is a dynamic output at mid-rail used as a clock, which leaves both halves of the next TSPC stage partly on. In the second version bits 1 and 2 are clocked by precharged nodes, which are held at a rail by their precharge devices while ph0 is low. In a fast-corner run with a 1 ns ramp and ph0 held low for 2 ns, no state bit of the second version toggled before the first ph0 edge, although st0 and st2 floated at up to 0.24 V. With supply ramps of 20 ps and 1 ns, clocks running through the ramp or held for 2 ns with ph0 low or high, it counted cleanly from at most the fourth ph0 edge at every corner (benches/div8_check.py, 3.0 and 5.0 GHz). The count check skips the first eight ph0 edges, because a bit left at mid-rail by the ramp is only driven at the first active edge of its own clock.
