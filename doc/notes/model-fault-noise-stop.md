# Model bench: a DCO whose noise cannot be estimated ended the bench

In the CI run at f9c3455 the planted fault fine_cap_tenth (fine-bank capacitors at a tenth) was not caught. At slow the model bench stopped in its DCO noise estimate, whose linearity check failed on the faulted ring, so no lock_us was printed and the row lock_time had no value to go from pass to fail. Before the DCO noise entered the model, the estimate ran after the cold start, which printed lock_us first.

Fix: when the noise estimate fails, the bench says so, runs the cold start and the bring-up on the noiseless model and prints their figures, and leaves rj_ps, bandwidth and peaking unprinted, so that their rows fail. The fit file names the failed estimate. With a noise estimate nothing changes. A run of the model bench at slow on a copy with the fault applied (signoff sim, model, schematic, after the CI run) printed lock_us 10 us against the limit of 2 us, and 4 failed bring-up cases, so lock_time fails as the fault requires. That run was not part of a CI run.
