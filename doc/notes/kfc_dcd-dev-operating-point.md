# kfc_dcd: development testbench fails its operating point at fast

## 1. Failing case

With the chopper switches of kfc_dcd widened from one fin to four (commit fe011f5), benches/dcd_dev.sp stopped at the fast corner before the transient began. ngspice reported that the transient operating point failed with the timestep too small at node clk_i_b, after gmin and source stepping had both failed. The same deck with the one-fin switches of commit 2dc1d75 converged, while switches of two, three and eight fins failed in the same way. The slow and tt corners converged with four fins.

## 2. Cause and fix

The testbench held the four averages (avg and avg_slow of each lane) by .ic near their final values. The same deck without the .ic lines converged at fast with the four-fin switches, so the failure comes from the operating point with those nodes held, not from the block itself. The exact mechanism was not found.

The .ic lines were removed from benches/dcd_dev.sp. The averages now start from the operating point, with both clocks low, 25 ns before the first decision that the testbench checks. The offset bench (benches/dcd_offset.sp) keeps its .ic lines, because its runs are at slow only, where the operating point converges.
