==================================
kelforwardclock design review
==================================

1. Scope
========

The architecture was reviewed before any design work by reviewers who had
only the requirements and the plan. They worked concrete cases through it and
reported faults that they could show. A second reading of the plan added the
cases C1 to C4. The first loop on transistors was then reviewed from its
netlists, its bench and its lock waveform (L1 to L6), and the plan's changes
after it were read with a discrete-time model of the quantized loop (P1 to
P4). The second landing was reviewed from its netlists, benches and clean-clone
runs (V1 to V19), and the plan's second changes with the quantized loop and
the Verilator cold start (F1 to F5). Of these, V1 to V11, V14 to V19, F1,
F4, F5 and the CI time are fixed, V12, V13 and F2 are in part, and F3 is not
fixed yet. The flow's parts of V9 and V10 (setup slack and the SDC) come with
the flow. The third landing was then reviewed from its netlists, benches and
clean-clone runs (W1 to W18), and the plan's third changes with the gain
design and scaled CPU figures (G1 to G5). Of these, W2, W3, W5 and W18 are
fixed and in the table below; the others are not fixed yet and stand in
signoff/pending. Each fault
below names its failing case, its severity, the fix and the
run or test that covers it. A test that is not built yet says so, and its row
stands in signoff/pending.

2. Findings
===========

The findings of the review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - With e = PHR - PHV the loop reads zero across a whole 36 ps step, so
       the ring wanders inside it (6.4 to 8.8 ps rms in two loop models).
     - blocks jitter
     - The error is taken in half steps, e = 2(PHR - PHV) - 1, so the loop
       locks to a slot edge and the TDC acts as a bang-bang detector.
     - The logic computes e this way and the loop bench checks every logged e
       against 2(PHR - PHV) - 1. The noise budget's quantized loop
       (model/noise_budget.py) gives the jitter estimate at slow, and its
       test with the half step removed reports 7.66 ps against 2.29 ps with
       it at FCW 14 (model).
   * - R2
     - Chopped comparator decisions that must agree stall the duty trim 2 to
       3% from 50% when the offset exceeds the residual error.
     - blocks duty
     - Two interleaved 6-bit searches, one straight and one swapped, and the
       mean code is programmed. Trim range of +/-12%.
     - The trim logic (rtl/kfc_duty_trim.sv) runs the two interleaved searches. The
       logic bench case with comparator offsets of +30 and -30 mV ends within
       49.88 to 50.12% (model). The duty bench on transistors is not built
       yet (pending).
   * - R3
     - A stopped reference freezes lock, loss of lock and the bus, so the
       alarm never reaches a status read.
     - blocks the stopped-reference case
     - The watchdog clears lock and sets the flags directly, and register
       reads are combinational.
     - The watchdog (rtl/kfc_watchdog.sv) clears lock and sets the flags without a
       reference edge, and reads are combinational. The logic bench stops REF
       for 1 us: lock falls 130 ns after the stop, ERROR reads reference lost
       after the return and the loop relocks in 1236 ns. The bring-up code's
       stopped-reference case returns the reference-lost code (model).
   * - R4
     - A toggle-synchronised TW load tears a word that REF rewrites every
       4 ns, moving the fine bank by up to 16 codes.
     - breaks lock in silicon
     - A four-entry FIFO with Gray pointers carries TW into the divided
       domain.
     - The FIFO is in the logic. Its read-age assertion runs in the logic bench on
       every read of every closed-loop case, at FCW 14 to 18 on the fits of
       the three corners with random phases between REF and div_clk (ages 3.2
       to 6.9 ns in lock).
   * - R5
     - An FCW outside 14 to 18 locks, and 20 to 28 run the divided domain
       above its 600 MHz timing.
     - blocks the out-of-range case
     - The sequencer rejects such an FCW at once.
     - The sequencer rejects an FCW outside 14 to 18 at once. Logic bench cases and
       bring-up cases with FCW 13 and 19 at the fits of every corner end in
       band below and band above and the C codes -2 and -1.
   * - R6
     - The band search judges at fine code 16 and can keep a band a whole
       coarse step away, so the fine code pegs.
     - blocks lock at the range ends
     - The chosen band and its neighbour are counted and the nearer kept.
       Band above is judged at code 0, fine 4 and band below at code 127,
       fine 28.
     - Logic bench cases with a model DCO whose coarse step is 18 codes (0.75 of the
       usable span, tuning word 24.6 after lock) and with f(0, 16) < 4.5 GHz
       < f(0, 4) at FCW 18 (locks on code 0).
   * - R7
     - 650 devices for 48 cycles at 1 ps take 31 minutes a corner.
     - cuts the CI margin
     - The loop deck stays under 500 devices and the bench fits only what
       the presets need.
     - The loop bench prints loop.devices (637 with the TDC's output latches and
       input inverters) and its CPU time. The 48-cycle transistor run is kept
       as make lock-full, outside CI, and the lock rows use the two runs
       (section 3).
   * - R8
     - The benches' CPU budgets were too low for the TDC sweep and the trim.
     - cuts the CI margin
     - Budgets restated, seeds run in parallel, times recorded.
     - Each built bench prints its CPU time, and the README tables them. The tdc,
       iq, duty and power benches are not built yet (pending).
   * - R9
     - A 16-cycle KFINE count with a 2-bit mantissa leaves the bandwidth
       between 3.5 and 7.1 MHz.
     - cuts the peaking margin
     - 32-cycle counts at fine codes 4 and 28, 3-bit mantissas, gains set
       on the discrete-time model with the measured delay.
     - Calibration counts 32 cycles at fine codes 4 and 28 and sets the gains from a
       table generated on the discrete-time model (model/gain_table.py). The
       model bench measures bandwidth and peaking at FCW 14 to 18 at every
       corner, with the calibrated count and with the count forced 2 steps
       high and low in the model's testbench. Runs at slow and tt: 2.92 to
       3.89 MHz and at most 1.70 dB at slow, 2.94 to 3.85 MHz and at most
       1.75 dB at tt, forced runs included (doc/notes/model-kfine-forced-
       counts.md). Fast was not run outside CI.
   * - R10
     - A 45 degree start decodes inside one step, so settling reads zero even
       for a loop whose tuning word never reaches the fine bank.
     - lock rows cannot fail
     - The run starts 56 degrees behind the lock point, settling is taken
       from the waveform phase at the samplers' instant, and the decoded
       error must take both signs. Every logged tuning word must follow the
       filter exactly and the DCO frequency must follow large errors.
     - The settling run starts 56 degrees behind the lock point and takes its
       settling figure from the waveform phase, with e required to take both
       signs. The transistor run checks every logged tuning word against the
       filter and the ring's frequency against the applied bank code. The
       fine-bank fault was run on the earlier whole-transistor route (section
       3).
   * - R11
     - Unequal loads on ph0 and ph2 lag I against Q by 1.5 to 5 ps.
     - blocks I/Q spacing
     - Every phase buffer carries the same clocked load, with dummy clock
       inputs in the DCO.
     - The DCO's dummies are in kfc_dco. The iq bench is not built yet
       (pending).
   * - C1
     - A locked band absorbs only a few degrees of drift before the fine
       code saturates and the search sweeps the forwarded clock.
     - blocks the temperature range
     - Band hopping with the integrator preload, and temperature and supply
       ramps in the logic bench that must hold lock.
     - Band hopping with learned steps (rtl/kfc_sequencer.sv). The logic bench ramps
       -40 to 110 degC and back at -0.09 %/degC with band steps alternating
       between 10 and 13 codes: 13 hops, no loss of lock. The first crossing
       of a transition whose step differs from the calibrated one moves the
       phase by 9.0 steps (pending, hop-first-crossing).
   * - C2
     - Locked bandwidth and peaking follow the bang-bang gain, about four
       times the linear one, so a linear model underestimates both.
     - bandwidth and peaking rows
     - Measure bandwidth and peaking with small phase modulation on the
       quantized loop, and lower the gains once locked.
     - The weight of e = +/-1 after lock is halved (LOCKCFG). The noise budget's
       quantized loop measures the sign detector's gain at 3.9 to 5.4 times
       the linear one with noise alone and about 2 under 0.3-step modulation,
       and the model bench measures bandwidth and peaking with modulation of
       0.3 and 3 steps on the logic and fitted models, with the DCO's
       estimated phase noise in the model (white frequency noise at the level
       measured at slow, which tt and fast use as well) (doc/notes/model-
       noiseless-dco.md).
   * - C3
     - Two divided-clock counters with no defined alignment disagree by one
       depending on whether div_clk starts high or low.
     - lock fails
     - One rising-edge counter and a copy of it taken on the falling edge.
     - The logic uses one counter and its copy. The logic bench decodes every slot
       and locks with div_clk starting high and starting low.
   * - C4
     - A one-step settling window lets a run that moved only 11 degrees pass.
     - lock rows cannot fail
     - The decoded error must take both signs before the run counts as
       settled, and a project row holds the phase within a quarter step.
     - The loop bench prints loop.settle_quarter_cycles (row lock_quarter_step) from
       the settling run beside loop.settle_cycles (section 3).
   * - L1
     - At fixed codes the ring drifted 750 ppm over 200 ns after a start,
       because the bank's switch nodes returned through a 17.7 kohm divider
       loaded by about 3 pF. The integrator chased the ramp and the loop did
       not settle at tt or slow.
     - breaks lock
     - The bank bias divider is 2.68k/1.32k, which settles in about 2.6 ns.
     - The DCO bench prints dco.drift_ppm after a supply ramp and after a
       coarse MSB step (rows dco_drift and dco_drift_wire2). The loop bench
       at tt settles in 8 cycles (section 3).
   * - L2
     - The pending rows blamed the dithered fine bank for the preset offset,
       but the bank tunes at its static step once the loop delay is taken
       into account.
     - misleading pending rows
     - The rows, the README and the preset-offset note name the measured
       cause (L1).
     - The make target dco-dither prints kfine_dither_mhz beside
       kfine_static_mhz (slow, schematic: 6.965 against 6.946 MHz). The
       run feeds no row, so it left the DCO bench (CI time).
   * - L3
     - The response check took the tuning words and the frequencies over the
       same cycles, so a word step was judged against frequencies that the
       previous word set. A perfect DCO gave 2 errors.
     - breaks correction_sign
     - The frequency windows are moved on by the loop delay (3 cycles).
     - Known-answer tests with a DCO that follows the words 2.85 cycles late (no
       error), a reversed and an unresponsive DCO (errors in both), and the
       same right DCO judged without the delay (errors). Since the MASH
       dither over three cycles can be as large as a small word step, the
       ring is now judged against the bank's applied mean code, with tests
       where the word rises while the applied code falls (doc/notes/loop-
       response-applied-code.md).
   * - L4
     - correction_sign could not catch a wrong sign of e, because e was never
       set against the waveform.
     - row cannot fail
     - Every logged e must equal 2(PHR - PHV) - 1, and a cycle whose e has
       the opposite sign to the waveform phase error beyond 0.1 step counts
       as a sign error. Both add to loop.sign_errors.
     - Measurement tests with e inverted and with a whole-step formula,
       which must fail.
   * - L5
     - The printed fit frequency equalled the target by construction.
     - figure cannot fail
     - The loop bench prints the ring's frequency in the loop run at the
       preset codes (loop.preset_ghz) and its distance from the fit
       (loop.preset_offset_ppm), referred to the preset word through the
       bank's applied mean code, because over 12 ns the MASH wanders a tenth
       of a code off its mean. The preset fit runs the ring with the logic at
       zero gains and the MASH at a fraction of 1/2, over two whole MASH
       repeats from 20 ns, and fails when they differ by more than 40 ppm.
     - A measurement test in which one fine code of offset moves the figure
       by 1010 ppm. Tests of the applied-code reference (a ring at 4 GHz with
       the bank at 21 and the preset at 21.5 reads 0 ppm, and 1000 ppm with
       the bank at 22), of the MASH timing (a dither pattern read over half a
       repeat is 0.5% off, over whole repeats exact) and of the held word.
   * - L6
     - The filter let TW reach the ends of the fine bank, where the MASH mean
       is biased, and the MASH case passed a first-order modulator.
     - minor
     - The integrator and TW are clamped to 3.0 to 28.0 codes.
     - Logic testbench cases 7 (mean code at 3.0, 3.5, 27.5 and 28.0), 8
       (third-order noise shape, with a first-order reference that must be
       rejected) and 9 (the clamp with a preset outside the span).
   * - P1
     - A hop preloaded with one stored band step can be 3 codes wrong and
       loses lock at slow.
     - breaks lock
     - Each transition's step is learned after its first crossing, and hops
       run on the acquisition gains.
     - The logic bench's temperature ramp (C1): 13 hops without loss of lock, the
       largest excursion 9.0 steps on a first crossing.
   * - P2
     - Cutting the gains after lock drops the bandwidth under 2 MHz for any
       disturbance of a step or more.
     - breaks bandwidth and peaking
     - Only the weight of e = +/-1 is reduced.
     - Shift 1 keeps 3.08 to 3.63 MHz at 0.3 steps and at most 1.49 dB at FCW 14 to
       18 in the noise budget's quantized loop, where shift 2 falls to 1.60
       MHz. The model bench prints bandwidth and peaking at every corner.
   * - P3
     - The two runs could not produce a model agreement that can fail.
     - breaks model_agreement
     - The transistor run holds the acquisition gains and moves the
       reference after five cycles; the settling run's DCO sits at the ring's
       measured frequency.
     - The transistor run holds the preset acquisition gains, moves REF by one step
       after five cycles and runs 17 more. The step twin (model/step_twin.py)
       runs the logic's datapath on the fitted real-number models with the
       same gains, start and move, and with its MASH started in the
       transistor run's state, read from the bank's code. At tt the largest gap was 16.8% of the
       step (hand run). A test shows that a twin with half and with twice the
       gain differs from the nominal one by 44.8% and 70.4%.
   * - P4
     - The 15 and 200 CPU-minute caps could not be met.
     - cuts the CI margin
     - Caps restated from the measured rate: 25 CPU minutes for the
       transistor run, 35 for the loop bench, 320 for all of CI.
     - Each bench prints its CPU seconds and the README tables them with CI's wall
       time. At tt the transistor run took 1456 CPU seconds, within 25
       minutes, but the loop bench took 3263, over 35 (pending).
   * - V1
     - With the weight of e = ±1 halved in lock the bandwidth met its
       limit at 0.3 and 3 steps of phase modulation, the only amplitudes
       measured, but fell to 1.66 to 1.89 MHz at 0.6 and 1 step.
     - breaks bandwidth_low
     - The loop keeps the acquisition gains in lock (LOCKCFG shift resets
       to 0). The model bench measures bandwidth and peaking at 0.3, 0.6,
       1, 1.5, 2 and 3 steps, at FCW 14 to 18 over noise seeds 1 to 3,
       with the forced KFINE counts at FCW 14, 16 and 18 and seed 1.
     - Quantized loop at slow (model/noise_budget.py, model): 3.19 to 7.26
       MHz and at most 1.10 dB with shift 0, against 1.66 MHz with shift 1
       (tests/test_noise_tracking.py). Model bench on the fitted models in
       the clean-clone CI run at de00bd7: 2.34 to 7.60, 2.23 to 8.04 and
       2.63 to 7.28 MHz at tt, slow and fast, and at most 1.35 dB of peaking.
       With the registered error and the 4 MHz gains (tree of 2c3c303):
       3.33 to 8.18, 3.21 to 8.15 and 3.40 to 8.01 MHz, and at most 1.91 dB
       (doc/notes/loop-gains-bandwidth.md).
   * - V2
     - The lock time was judged on one noise seed. Over seeds 1 to 3 at
       slow the cold start took up to 1.88 µs, of which 1.20 µs were fixed
       steps.
     - lock_time at risk
     - The first search count needs no wait, the settling waits are 10
       cycles (the first counted sample 36 ns after a code change), the
       preset is interpolated in period and divided four bits a cycle while
       the band step is taken during acquisition, and the loop closes once
       the preset has reached the bank. The model bench takes lock_us as the
       worst of FCW 14 to 18 over noise seeds 1 to 20.
     - Model bench (model, schematic fits, tree of 2c3c303): 1.302, 1.310
       and 1.282 µs at tt, slow and fast, against 1.80, 1.93 and 1.32 µs
       for the old sequencer on the same fits
       (doc/notes/lock-time.md, doc/notes/loop-gains-bandwidth.md).
   * - V3
     - The MASH term lay 8 dB or more under the DCO term in band, so the
       published-example check passed with that term in its LTI form,
       doubled or halved.
     - check cannot fail
     - The example also runs with the DCO silent, so that the MASH dither
       alone is compared with its time-domain run.
     - tests/test_noise_example.py: the dither-only model lies 0.94 dB from
       its run and 213 dB from the LTI shape in band; without its aliasing
       sum it misses by 213 dB, and doubled or halved by more than 2 dB
       (model).
   * - V4
     - The jitter estimate was made at FCW 14 only, while FCW 16 gave more.
     - minor
     - rj_ps is the largest estimate over FCW 14 to 18, each with the gains
       that its own calibration set, and the bench prints the FCW that gave
       it. The DCO noise is measured at the slow corner, the only corner
       whose rj_ps is judged; the other corners print no estimate.
     - Model bench at slow (CI run at de00bd7): 2.25 ps at FCW 16
       with the acquisition gains in lock, an estimate from the model and
       the schematic's DCO noise (-94.8 dBc/Hz at 1 MHz from 4 GHz). With
       the registered error and the 4 MHz gains (tree of 2c3c303): 3.03 ps
       at FCW 14, an estimate.
   * - V5
     - From a start inside (0, 0.5] step, which the bench accepted, the
       move leaves e at -1, and a twin of half the gain then stayed within
       the agreement limit (11 to 14%).
     - check can pass a broken loop
     - The transistor run must start in [-0.5, 0) step, where the move
       takes e to -3, or the bench fails. The twin runs at the transistor
       ring's own frequency over the compared cycles, because after its .ic
       start the ring settles past the preset window (+85.7 ppm over the
       compared cycles at slow), which alone took the agreement to 20.17%
       in the CI run at 4ac553a.
     - tests/test_loop_runs.py: half and twice the gain miss 20% from both
       ends of the accepted start range at the gains of each corner's KFINE
       (bang-bang loop with the bench's delay), and a start at 0 or above
       fails. The slow run of the bench at cd9eef8 (schematic), computed
       again with the fix: start -0.231 step, agreement 3.57%, and 31.15%
       and 57.92% with half and twice the gains
       (doc/notes/loop-twin-ring-settling.md). The CI run at de00bd7 gave
       12.90%, 3.53% and 1.31% at tt, slow and fast, with starts of -5.9,
       -11.1 and -8.8 degrees.
   * - V6
     - The coarse code reached the bank one divided cycle before its fine
       word, which the fine encoder registered once more.
     - hop error
     - kfc_core registers the coarse code beside the fine encoder's
       register, so both codes leave the divided domain on the same div_clk
       edge.
     - Logic bench: coarse 40 to 41 with fine 16 to 10 change on the same
       divided edge; the code before the change moved them on the fourth
       and fifth (doc/notes/band-hops.md).
   * - V7
     - With the fine bank dead the KFINE count was 0, acquisition timed out
       and the sequencer searched again for ever, with ERROR at 0.
     - hangs
     - A KFINE count under 16 TDC steps, and a third acquisition time-out in
       a row, end in the failed state with the sticky ERROR bit 4
       (calibration failed). The minimum is 0.4 of the smallest count of
       the fitted models (39 at fast, FCW 14).
     - Logic bench (model, tt fit): the dead fine bank ends in the failed
       state after 1074 ns with ERROR 0010; the bring-up returns its own
       code, -7, on the tt, slow and fast fits
       (doc/notes/kfc_sequencer-calibration-failed.md).
   * - V8
     - The preset clamp compared a signed word with unsigned limits, so a
       preset under the fine span clamped to 28.0 instead of 3.0.
     - wrong preset
     - The limits are compared signed.
     - Logic bench: presets under and over the span clamp to 3.000 and
       28.000. With the unsigned compare put back in a scratch clone the
       under-span case read 28.
   * - V9
     - The decoder, the error, the gain products and the clamped adds of
       the filter lay in the half reference period between the TDC capture
       on the falling edge and the FIFO write (206 generic levels).
     - breaks setup_slack
     - PHV and PHR are registered on the rising edge after the capture, and
       the error, the filter and the FIFO write start from them over a whole
       period. The loop delay rises by one cycle to 3.85, and the gains are
       designed for it at 4 MHz and ζ = 1.5. The loop decks run at reltol
       5e-4, because the fast transistor deck stopped on a reference edge at
       the default tolerance.
     - Yosys on kfc_core: 57 levels in the half period and 164 in the whole
       period. Loop bench delay 4.00 and 3.58 cycles at tt and slow. The
       flow's setup_slack row is not built (doc/notes/registered-error.md,
       doc/notes/loop-gains-bandwidth.md).
   * - V10
     - The divided counts enter the reference domain without a
       synchroniser, on a 13-step margin that clock skew eats into, and
       nothing tested it.
     - loss of lock
     - The logic bench's fitted harness takes a skew between REF and
       div_clk. The flow's SDC, which will bound the two trees' latency,
       is not written yet.
     - Logic bench (model, tt fit): the decode case with div_clk 300 ps
       early and late at FCW 14 and 18 reads all 64 places of the divided
       period right. A hand sweep misread counts from 340 ps early at FCW
       18, so the early side keeps 20 to 40 ps (doc/notes/one-harness.md).
   * - V11
     - The band-step table held 127 transitions (1,524 of 2,642
       flip-flops), and no bring-up case failed a band search.
     - area
     - Steps are learned for 24 transitions on either side of the
       calibrated band, sized from the 21 that a ramp crosses at fast. The
       calibration also measures the transition on the far side of the
       chosen band, and an unlearned transition takes the calibrated step
       of its parity. A bring-up case runs on a fit whose ring cannot reach
       FCW 14 or 18.
     - Yosys generic synthesis of kfc_top: 1,745 flip-flops against 2,648.
       Logic bench at tt: largest hop excursion 1.44 steps (first crossings
       9.89 before). Bring-up: both unreachable cases end in the band error
       (doc/notes/band-hops.md).
   * - V12
     - At slow the ring runs on the starved rail while the phase buffers
       switch on vdd, so ph0 had 52.98% duty. The trim moved 0.23% a code
       at mid code and about 1% at the ends, the logic takes the mean of
       two codes, and the comparator pair gave an estimated 21 to 25 mV of
       offset, so a 2 sigma offset left -1.63%.
     - breaks duty
     - A comparator of parallel one-fin instances was built and taken out
       again (F3), and the single pair stays. Latching
       each antiphase pair of phase outputs centred every phase, but the
       loop's transistor deck then finds no operating point at slow, so it
       stays out (the fit-deck stop at tt in the CI run at ec9c13c came from
       the divider's keepers of that commit). A linear
       trim was tried three times and not found
       (doc/notes/kfc_iqbuf-linear-trim.md). Open in signoff/pending
       (phase-duty, iq-trim-linear, duty-dev-residual).
     - benches/dco_duty_dev.sp with the latch at c5a91c9: every phase
       between 49.89% and 50.08% at tt, slow and fast, against 52.16% to
       54.69% without it (schematic). With the latch the loop deck ran at
       tt and fast and failed its operating point at slow in twelve variants
       (doc/notes/kfc_dco-phase-buffer-threshold.md, section 8). The duty
       development deck at slow gave -1.277% worst of eight seeds with the
       old detector and -1.671% worst of six seeds with the parallel-instance
       one at a native duty of 50%. With the detector's output latch it gave
       -0.921% at 50% and -2.370% at the phases' own 53% over seeds 1 to 8
       (doc/notes/duty-dev-deck.md, section 3.4).
   * - V13
     - The trim logic samples the comparator on the edge that starts its
       precharge, and only the bridge delay of d_cosim hid the race.
     - race
     - A NAND latch on each lane's StrongARM, as in kfc_tdc, holds the
       decision through precharge, now on the single-pair comparator. The
       review's test, the duty bench with the bridge delays at their
       smallest, comes with the duty bench and is open in signoff/pending.
     - benches/dcd_dev.sp at 565a1b5: 4 of 4 decisions held from 1 ns after
       each decision to the next rise of cmp_clk at tt, slow and fast,
       decision 30 to 60 ps, precharge 10 to 18 ps (schematic). The loop's
       fit decks and transistor deck ran at every corner with the latch,
       and make duty-dev at slow closed the trim within -0.921% on seeds 1
       and 2 (doc/notes/kfc_dcd-output-latch.md, section 6).
   * - V14
     - kfc_analog gave the phases 0.15 fF while the TDC and I/Q decks put
       1 fF on them, so the blocks were measured with loads that the loop
       did not have.
     - figures from different circuits
     - Each ring node keeps its 1 fF tap inside kfc_dco, and each phase
       output carries 1 fF of routing in kfc_analog and in every deck that
       loads the phases (DCO, fit, model, TDC, I/Q, divider and duty decks).
     - A test reads every DCO, fit and model deck that loads the phases and
       fails on a missing, smaller or doubled phase load, and another
       checks that the fit deck mirrors kfc_analog. The DCO bench at slow
       met every row (schematic, doc/notes/kfc_dco-phase-buffer-threshold.md).
       With the latched phase outputs the loop bench at slow placed its
       transistor run a step early, because the sampler delay fell from 8.7
       to 5.5 ps, so the run is now placed 0.2 step past the edge
       (doc/notes/loop-lock-slot-threshold.md).
   * - V15
     - At ff, 110 C and 0.665 V the divider missed counts below 1.5 GHz,
       because st2 and state1 float for 3.5 and 1.5 ph0 periods and a
       floating carry0 let bit 1 creep until bit 2 toggled.
     - breaks the crossings
     - Keepers on state1 and st2, and carry0 restored to the rail. The
       state1 keeper takes its gate from its own inverter and is cut off
       while carry0 is high, so st1 carries no keeper gate and still settles
       ahead of st2 (a first version with the keeper gates on st1 put st1
       after st2, which the divider model's ripple-order assertion stopped
       on in the CI run at ec9c13c). The loop decks hold carry0, state1 and
       st2_bar by .ic for their operating point, which failed at tt without
       it.
     - The DCO bench runs the divider at 2.5, 1.5, 1.0 and 0.75 GHz and
       prints its lowest working frequency beside the ring's lowest (project
       row divider_bottom). With the keepers the divider counted cleanly
       down to 0.75 GHz at tt, slow, fast and the crossing, against 1.5 GHz
       at the crossing without them, and st2 settled 1.42 to 1.94 ps after
       st1 at wire 1 (benches/div8_order.py, hand runs, schematic,
       doc/notes/kfc_div8-keepers.md, section 10).
   * - V16
     - The loop decks integrate with gear, which moves the ring by about
       1100 ppm against trap, while the DCO bench runs trap. A preset fit
       on a deck run with trap would sit far outside the 40 ppm tolerance.
     - figure validity
     - Every loop figure is a gear figure and the bench prints
       integration_gear = 1. The reason stands once beside the method in
       the loop deck. KFC_LOOP_METHOD=trap runs the fit and loop decks with
       trap for a recorded comparison.
     - The bench loop at tt with KFC_LOOP_METHOD=trap (signoff sim, commit
       f9e45a5, schematic) ran through with every row met: settled in 5
       cycles (21 within a quarter step), no count or sign error (the ring
       answered the move by -547 kHz against a floor of 24 kHz), agreement
       1.76%, REF-state split 39.6 ppm, ring 11.5 ppm above its trap fit,
       transistor run 1865 CPU seconds. Trap fitted the preset at coarse 35,
       tune 10.15, where gear fits a band lower.The gear run at tt of
       the CI run at d067d4f gave 6 cycles (22), agreement 11.78%, REF-state
       split 28.9 ppm and ring 20.3 ppm above its fit, so the rows hold under
       either method (README, section 2).
   * - V17
     - The count check fitted the sampling delay over +/-40 ps, more than a
       TDC step, so a decoder one step late was absorbed by a 31 ps delay.
     - count can pass a TDC one step off
     - The decoded phase is counted against the waveform at the threshold
       that the sweep measures. The delay that best fits the decoded phases
       is printed beside it, and one more than a quarter step away adds a
       count error.
     - Known-answer tests with the decoded phase one step late and one step
       early (errors), and with a fitted delay beyond a quarter step of the
       threshold (error). The slow run replayed with the new check gave 0
       errors, a fitted delay of 10.75 ps against a threshold of 8.59 ps
       (schematic, doc/notes/loop-count-and-sign-checks.md).In the CI
       run at d067d4f: 0 errors at every corner, fitted delay 9.12, 11.25
       and 8.38 ps against thresholds of 7.80, 8.73 and 6.64 ps at tt, slow
       and fast.
   * - V18
     - The response part of correction_sign judged no window at slow and
       returned 0 errors, and the phase-sign part repeated the decode check.
     - correction_sign can pass on nothing
     - The ring's frequency over the cycles after the move, with the MASH
       dither taken out at the fitted fine step, is compared with the
       cycles before it against the direction that removes the move's phase
       error. A change under three times the noise floor, a change the wrong
       way, or too few cycles each count as an error. The phase-sign part is
       dropped.
     - Known-answer tests with a dead, a reversed, a tenth and a half of the
       answer (errors) and with the right answer, also delayed (no error).
       Replayed on the slow run: -221.8 kHz against a floor of 65.8 kHz, no
       error.In the CI run at
       d067d4f the ring slowed by 304, 520 and 497 kHz after the move against
       floors of 11, 36 and 78 kHz at tt, slow and fast, with no error.
   * - V19
     - On a fresh machine make unit and make lock failed for want of pytest
       and Matplotlib, make lock and make lock-full shared their run
       folder, and make lock-full ended in an error with the loop locked.
     - newcomer's path
     - One install step of the Makefile (deps) serves make lock, make test
       and CI. make lock-full runs in build/lock-full and ends with
       benches/loop_full.py, which prints the figures and signoff's verdict
       on each row that the whole run feeds.
     - make lock-full at 71a29d1 (schematic, gear) ended with its figures
       once its report read signoff's "met on the schematic" as met
       (doc/notes/loop-full-report.md): settled in 8 cycles, 23 within a
       quarter step, no count or sign error, 3773 CPU seconds for the 48
       cycles. Tests of the report: a missed row, a row without a verdict, a
       log without the run, a missing or garbled file.
   * - F1
     - The counts take only 0.22 µs of the cold start, so a shorter count
       alone could not bring it near 1.2 µs.
     - lock_time at risk
     - Shorter settling waits, the calculation overlapped with the last
       count and a shorter acquisition, as under V2.
     - Steps of the worst run at slow: calculation 0.084 to 0.028 µs,
       acquisition 0.620 to 0.052 µs, search 0.564 to 0.496 µs
       (doc/notes/lock-time.md, before the band-step window added one
       8-cycle count).
   * - F2
     - A trim of 12 decisions with the DCO on transistors would cost 23
       CPU minutes a seed, and the iq bench 72 minutes against 10.
     - cuts the CI margin
     - The duty deck starts from .ic with the detector preset and drives
       the buffer from phase drivers that reproduce the ring's phases, with
       the trim logic in d_cosim. The iq runs take a few cycles each.
     - make duty-dev at slow: 366 to 431 CPU seconds a seed with the old
       detector and 803 to 958 with the parallel-instance one, under load
       (doc/notes/duty-dev-deck.md). At 8 seeds that is over the 15 CPU
       minutes that the plan gives the duty bench, which is not built. An
       untrimmed iq seed run takes 3 to 4 CPU seconds.
   * - F3
     - The 15 mV sigma draw is per instance, so a wider pair keeps its
       offset, and the sharpening inverter sat outside the seeds.
     - breaks duty
     - Every device of kfc_dcd, the sharpening inverter and the reference
       copies included, takes a draw in the seeds (benches/mismatch.py). A
       comparator of 16 one-fin instances a side was built and measured, but
       with four-fin chopper switches it stopped the loop's transistor run
       at its first time point, so the block went back to its 2-fin pair.
       Open in signoff/pending (dcd-chopped-error).
     - benches/dcd_offset.py at slow, seeds 1 to 8, parallel-instance
       comparator: unchopped offset sigma 1.24% of duty, error after
       chopping -1.729% at worst, and -1.204% over seeds 3, 4, 5, 6 and 8
       with four-fin switches, against 0.3%. The CI run at 8c7f52b stopped
       the loop bench at slow and fast on that block
       (doc/notes/kfc_dcd-input-offset.md, section 11).
   * - F4
     - Preset fits on a deck run differently from the loop deck would miss
       the loop by far more than the 40 ppm tolerance.
     - breaks model_agreement
     - The preset and the fine step are fitted on benches/loop_fit.sp, the
       DCO with every load that its phases drive in kfc_analog, the codes
       from the logic in reset through the loop deck's bridges, and the loop
       deck's method, shunt, step and initial conditions. The preset is
       timed in the transistor run's own preset window. The bench fails
       when the ring at the preset word is more than 40 ppm off the fit.
     - At slow the fit deck matched the loop deck within 0.06 ppm at fixed
       codes, and the ring at the preset word sat +0.55 ppm off the fit
       against -38.0 ppm with the old fit (signoff sim of the bench loop,
       schematic, doc/notes/loop-fit-dco-deck.md).In the CI run at
       d067d4f the ring sat +20.3, +22.8 and +8.9 ppm off the fit at tt,
       slow and fast, and the agreement was 11.78%, 12.05% and 1.52%, larger
       than before at tt and slow because the ring still drifts up after the
       preset window (doc/notes/loop-fit-dco-deck.md, section 6).
   * - F5
     - The third acquisition time-out came near 15.7 us, after the C
       bring-up had given up at 8 us with ERROR at 0.
     - hangs
     - The acquisition time-out is 256 cycles, the bring-up polls for 12 us
       and maps bit 4 to its own code.
     - Logic bench and bring-up (model): with every second REF edge 160 ps
       late the count passes and acquisition times out three times; the
       failed state comes after 6.2 us (about 5 us in the plan, since each
       retry repeats the 1.1 us of search and calibration), and the
       bring-up returns -7.
   * - CI time
     - Each bench started parallel ngspice runs on the one core that
       signoff gave it, so CI ran 20 to 30 processes on 8 cores, and the
       DCO bench spent 16% of its time on a run that fed no row.
     - cuts the CI margin
     - Every bench runs its processes one after another on the cores that
       signoff gives it (OMP_NUM_THREADS), longest first. The dithered
       KFINE run is the make target dco-dither. The drift runs fit a line
       through every edge at a 4 ps step. The loop bench fits on the DCO
       deck and drops its KFINE probes, its dithered run and its placement
       run.
     - Every bench prints its CPU seconds and CI prints them in a table with
       its total and wall time. The CI run at d067d4f printed 306 CPU
       minutes for the benches and faults (406 for the benches alone at
       f9c3455) and took 82 minutes of wall time. The DCO bench (816 to
       1631 s) and the loop bench (2406 to 2678 s) stay over their budgets
       (pending). The least-squares drift at 4 ps read -15.89 ppm at slow
       against -15.90 ppm at 1 ps (doc/notes/dco-bench-cpu.md).

   * - W2
     - At FCW 16 each REF half holds one MASH output, so the mean code
       differs by 0.8 codes between the halves (about 1400 ppm), and the
       loop bench's tdc_load was the leftover of that correction, moving
       from +35.7 to -35 and +106 ppm with KFINE at x0.95 and x1.05.
     - wrong row
     - tdc_load is measured by the TDC bench at static codes, the ring's
       frequency in the REF-high halves against the REF-low halves with the
       real kfc_tdc clocked by REF at 250 MHz, the IP behind its supply
       network and the bank bits through the kit's buffer. The loop bench no
       longer prints a REF-state split.
     - TDC bench (benches/tdc.py), row tdc_load at every corner. Its
       analysis takes no fine step, and a test shows the figure unchanged
       on a synthetic ring with a known split when KFINE is scaled by
       +/-5%. Figures in the README, section 2.
   * - W3
     - The fit deck's TDC stand-in (the input inverters with the sampler
       gates lumped) moved the ring by 2 ppm between the REF states,
       against about 20 ppm with kfc_tdc in the loop deck.
     - preset off by about 10 ppm
     - The fit deck holds the real kfc_tdc clocked by REF, its outputs
       loaded as in kfc_analog.
     - Loop bench at slow, `signoff sim` on the tree of 9800a6d (schematic,
       gear): the ring over the compared cycles sits 16.3 ppm off the fit
       against 65.3 ppm in the CI run at 84f2f8d, and the preset word 16.7
       ppm (limit 40). doc/notes/loop-bank-drivers-and-supply.md.
   * - W5
     - The bank's 39 code bits came straight from the d_cosim bridges or
       ideal sources, and one ideal vdd fed the ring, the TDC and the REF
       buffer, so the samplers' kickback could not reach the ring.
     - untested environment
     - Every bank bit passes through the kit's BUFx2_ASAP7_75t_R, read from
       the kit's netlist, with 0.15 fF of wire, in the DCO bench's decks,
       the loop and fit decks, the model bench's DCO deck, the TDC bench
       and the power bench. The IP is fed through 1 ohm with 50 pF of
       decoupling (the supply requirement of the datasheet, section 3) in
       the loop, fit, TDC and power decks.
     - The loop rows at slow with both (table of W3's run): settled in 7
       cycles, 23 within a quarter step, no count or sign error, agreement
       1.57%. The DCO bench at slow moved its band figures by under 0.6%
       and its drift by 0.2 ppm at most. Every corner in the CI run of the
       README, section 2.
   * - W18
     - At ss, 0.665 V, -40 C with passives +15% the ring drifted 31.27 ppm
       (wire 1) and 20.40 ppm (wire 2) after a start, because the faster
       cold ring sits at coarse code 22 and vbias settled too slowly.
     - breaks dco_drift at the crossing
     - The bank bias divider is halved to 1.34k and 0.66k (350 uA, 0.25 mW
       at tt). At the slow corner the DCO bench also runs its search and
       both drift starts at that crossing and prints dco.drift_cold_ppm.
     - Rows dco_drift_cold and dco_drift_cold_wire2 (20 ppm). DCO bench at
       slow, `signoff sim` on the tree of bae8001 (schematic): code 22,
       2.28 ppm at wire 1; code 21, 6.09 ppm at wire 2. The slow corner's
       own ramp drift fell from 16.2 to 2.2 ppm
       (doc/notes/kfc_dco-bias-drift.md).
   * - Reset
     - A bus write before the reference domain left reset was lost, and the
       sequencer locked at the reset FCW of 16.
     - wrong frequency
     - The datasheet, section 3, says when the registers take writes.
     - No test; the logic is unchanged.

3. Loop runs
============

The loop bench (benches/loop.py) makes the two runs that the specification
allows. It fits the preset codes on the whole loop deck at the corner, sweeps
REF across the lock point's slot edge in 0.5 ps steps on transistors, and then
runs the settling run (behavioural DCO and divider fitted at the corner, the
TDC as its fitted model, the logic in d_cosim, 48 cycles from 56 degrees
behind) and the transistor run (every block on transistors, started in lock,
REF moved by one step after five cycles, 17 cycles more). The runs below were
made outside CI, except where the CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - run
     - result
   * - Two runs at tt, hand run of the loop bench with the latched TDC
       (637 devices)
     - Settling run (model): settled in 5 cycles, 22 within a quarter step,
       e took both signs. Transistor run (schematic): no count error, no
       filter, formula or phase-sign error, one response error in the window
       after the move, where the tuning word rose 0.45 codes but the applied
       bank code fell 0.06. Re-measured against the applied code, the
       response part gave no error. Step twin 16.8%, REF-state split
       23.6 ppm, ring 21.9 ppm above the fit. 3263 CPU seconds, of which
       1456 for the transistor run.
   * - Two runs in the CI run at 1c5b59a, tt, slow and fast
     - tt: settled in 5 cycles (16 within a quarter step), no count or sign
       error, agreement 19.4%, REF-state split 26.3 ppm, ring 160 ppm above
       the fit, 3197 CPU seconds. fast: 6 (21), no count or sign error,
       13.0%, 25.9 ppm, -8 ppm, 3348 s. slow: ended in the preset fit, whose
       halves differed by 45 ppm (limit 40).
   * - Slow, hand run with the clocked preset run timed from 20.5 ns (not in
       the tree)
     - Fit passed. Settled in 4 cycles but not within a quarter step in 48
       cycles, no count or sign error, agreement 17.0%, REF-state split
       23.8 ppm, ring 199 ppm above the fit, 3040 CPU seconds.
   * - Two runs in the CI run at f9c3455, tt, slow and fast, with the
       preset fitted on the running loop and the twin's MASH in step
     - tt: settled in 6 cycles (23 within a quarter step), no count or sign
       error, agreement 0.55%, REF-state split 13.8 ppm, ring 1.6 ppm above
       the fit, 3606 CPU seconds. slow: 6 (28), no error, 1.93%, 26.2 ppm,
       -38.0 ppm, 3430 s. fast: 6 (20), no error, 10.45%, 26.6 ppm, +3.5 ppm,
       3783 s.
   * - Slow, signoff sim of the bench loop with the preset fitted on the
       running loop (logic at zero gains, MASH at a half code, two MASH repeats
       from 20 ns) and the preset figure referred through the applied code
     - Fit passed (tune 13.628 against 13.623 from the REF-toggling fit in
       reset). Settled in 6 cycles, 28 within a quarter step, no count or
       sign error, REF-state split 26.2 ppm, ring 38 ppm below the fit at the
       preset word, agreement 20.1% (limit 20), 1.9% with the twin's MASH
       started in the transistor run's state (doc/notes/loop-twin-mash-
       phase.md). 3600 CPU seconds beside two other benches, of which 1878
       for the transistor run. The earlier hand run's 49 cycles to a quarter
       step came from its settling model, which took the ring 199 ppm fast
       from the preset figure before that figure was referred through the
       applied code (doc/notes/loop-preset-offset.md).
   * - Loop deck at slow, fit probes at coarse 0, 20, 40 and 60
     - No operating point since the samplers' input inverters (gmin and
       source stepping fail, every node NaN), so the bench gives no figure
       at slow. The attempts are listed in
       doc/notes/loop-slow-operating-point.md.
   * - Threshold sweep at fast, 2 ps maximum step
     - Stopped 4.04 ns into the run with too small a step. The same deck ran
       to its end at 1 ps, which the sweep now uses.
   * - Fine bank disconnected (tests/faults/fine_bank_open.patch applied to
       a copy), tt, presets of the intact fit (coarse 34, tune 21.69),
       whole 48-cycle transistor loop run by hand with the bank bias of
       section 2 (L1), before the two runs, the latched TDC and the response
       check on the applied code
     - Start 61.3 degrees behind, e = 3 at first. With no fine cell on, the
       ring ran at 4.0889 GHz, 22200 ppm above the fit, whatever the tuning
       word. TW reached its 28.0 clamp by cycle 6, e reached -128 by cycle
       24 and the phase error ended at -132 steps. loop.settle_cycles 49
       (not settled), so lock_tt fails as it must (R10). No count, filter,
       formula or phase-sign error, and one response error (the frequency
       did not answer the tuning word), so correction_sign fails too. The
       48-cycle run took 2002 CPU seconds with the machine otherwise idle.
   * - Fine bank disconnected, the same case with the earlier bank bias
     - Start 57.2 degrees behind, e = 3 at first. The ring ran 84 MHz fast
       with no fine cell on, e reached -128 by cycle 24 and the phase error
       ended at -125 steps. loop.settle_cycles 49 (not settled).
   * - CPU time of the whole 48-cycle transistor run (R7, P4), CI run of
       all three corners at once on 8 cores with the DCO bench, before the
       two runs
     - 497 devices. The 48-cycle run took 2192 s of CPU at tt, 2124 s at
       slow and 2293 s at fast, and the bench with its fits 3300 s,
       3201 s and 3525 s (CI run at cd5a0f1, 67 minutes of wall time). An
       earlier CI run with every core oversubscribed took 2369, 2294 and
       2520 s for the 48 cycles. This is over the 30 minutes a corner that the
       specification allows for one transistor run and over the 25 CPU
       minutes that the plan gives the transistor run, so the corners are
       planned for the two-run route: the settling run on the fitted
       behavioural oscillator and dividers, and a short run on transistors
       started in lock.
   * - Fast, signoff sim of the bench loop at 28dfe26, preset fitted on the
       DCO deck, reset released at 0.2 ns and first REF edge at 4.7 ns
     - Settled in 6 cycles (21 within a quarter step), no count or sign
       error, REF-state split 24.7 ppm, ring 9.5 ppm above the fit. The step
       twin stopped, because the first divided edge came before the slot
       boundaries begin at 0.4 ns and the count after the release missed it.
       Release and first edge went back to 1.0 and 7.0 ns
       (doc/notes/loop-run-cpu-time.md). Transistor run 2062 CPU seconds.
   * - Two runs in the CI run at d067d4f, tt, slow and fast, with the DCO-deck
       fit and the new count and sign checks
     - tt: settled in 6 cycles (22 within a quarter step), no count or sign
       error, agreement 11.78%, REF-state split 28.9 ppm, ring 20.3 ppm
       above the fit, 2559 CPU seconds (transistor run 1815 s). slow: 6
       (30), no error, 12.05%, 21.8 ppm, +22.8 ppm, 2406 s (1707 s). fast: 6
       (20), no error, 1.52%, 26.9 ppm, +8.9 ppm, 2678 s (1880 s).
