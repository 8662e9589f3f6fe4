# Loop bench: the whole transistor loop runs past its CPU allowance

The whole 48-cycle transistor loop locked at tt, slow and fast (settling in 8, 8 and 7 cycles) but took 2124 to 2520 CPU seconds a corner, over the 30 minutes a corner that the specification allows and the 25 CPU minutes that kelforwardclock architecture, section 5, gives the transistor run. The output latches added to kfc_tdc since then bring the deck from 497 to 637 devices.

Cause: one reference cycle of the deck costs close to a CPU minute, because every device is evaluated at an average step near 0.5 ps, and the settling run needs 48 cycles.

Fix: the bench makes the two runs that the specification allows in its place. The settling run (benches/loop_settle.sp) has the logic in d_cosim and the DCO, divider and TDC as behavioural sources fitted in the same bench: the ring at the frequency that the transistor run measures at the preset codes with the fine step of the clocked fit, the divider's delays from the clocked fit, and the sampling threshold from a sweep of the transistor TDC in 0.5 ps steps across the lock point's slot edge. It starts 56 degrees behind the lock point and runs 48 cycles. The transistor run starts in lock, runs five cycles, moves the reference one TDC step later and runs 17 more. The whole transistor loop stays behind `make lock-full` (KFC_LOOP_FULL=1).

The bench run at tt (`signoff sim` of the bench loop, schematic, KFC_LOOP_WORKERS=2) gave the figures in the following table.

| figure | value | run |
|--------|-------|-----|
| loop.settle_cycles | 5 | settling run, model |
| loop.settle_quarter_cycles | 22 | settling run, model |
| loop.settle_start_deg | 56.25 | settling run, model |
| loop.count_errors | 0 | transistor run, schematic |
| loop.sign_errors | 1 (one response error) | transistor run, schematic |
| loop.step_error_pct | 16.8 | transistor run against the step twin |
| loop.tdc_load_ppm | 23.6 | transistor run, schematic |
| loop.preset_offset_ppm | +21.9 | transistor run, schematic |
| loop.tdc_threshold_ps | 8.10 | threshold sweep, schematic |
| loop.transistor_cpu_s | 1456 | transistor run |
| loop.cpu_s | 3263 | whole bench |

The transistor run meets its 25 CPU minutes, but the whole bench does not meet the 35 CPU minutes of the same section. The rest of the bench (the fits, two placement runs, the sweep, the settling run and the twin's Verilator build) took 1807 CPU seconds on the larger deck.

The response error falls in the window after the move, where e = -3 for three cycles raises the tuning word by 0.45 codes. Over the two windows that the check compares (cycles 5 to 7 and 8 to 10), the bank's own mean code, read from the saved bank inputs, was 22.25 and 22.19, because the MASH dither over three reference cycles is as large as the step. A fit of the 22 cycle frequencies to that code gave -4.03 MHz a code with 39 kHz rms left over, so the ring follows the bank the right way. The check compares the ring with the tuning word, not with the bank code, and the miss stays listed.

The cycle frequencies of that run were first taken over one nominal reference period, which put the reference move into cycle 4 as a 31 MHz jump. They are now taken over the measured edge interval. loop.response_errors and the other figures were measured again from the same run's log and waveforms with that change, and none of them moved.

The response check now judges the ring against the bank's applied code (doc/notes/loop-response-applied-code.md). Measured again from the same run, loop.response_errors and loop.sign_errors are 0.
