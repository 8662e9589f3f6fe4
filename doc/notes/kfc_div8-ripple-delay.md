# kfc_div8: ripple too slow with output-clocked stages

The first version clocked each negative-edge TSPC stage from the output of the stage before it, so the 7 to 0 carry passed through the clock input inverter and then two gates in every stage. On benches/div8_dev.sp at tt, 4.5 GHz and wire=1 the ripple (ph0 rise to st2 fall) was 55.2 ps. Upsizing the carry devices brought it to 59.2 ps at the slow corner with wire=2, still above the two-slot limit of 55 ps.

The cause is the gate count of the carry path. The fix clocks bit 1 from the precharged node of bit 0 (carry0), which rises one gate before st0 falls, on a positive-edge stage, and clocks bit 2 from the precharged node of bit 1 (early1) in the same way. The carry path is then five gates instead of seven. The same bench gave 31.3 ps at tt and wire=1, and 50.5 ps at the slow corner with wire=2.
