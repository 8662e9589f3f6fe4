# Model bench: TDC fit deck stopped with too small a time step

The first run of benches/model_tdc.sp in the model bench at tt ended at 3.99 ns with "Timestep too small ... trouble with node vsr0#branch", and ngspice printed "run simulation(s) aborted". A probe run of the same deck with another sweep start had passed.

The divider-state inputs that the sweep does not use were held by voltage sources tied straight to the sampler gates. Their branch currents are near zero, and the step control failed on one of them when a sampler regenerated. The DCO bench met the same effect on its control bits.

Each held input is now driven through 100 ohm. The next run stopped at the same instant, 3.9882 ns, on vst0#branch, which is the end of the sixth reference edge's ramp, and did so again with gear and with rshunt=1e9. With the maximum step raised from 1 ps to 2 ps, as in the TDC's development deck, the run passed that point. The deck now runs trap with a 2 ps maximum step.
