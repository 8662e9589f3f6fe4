# kfc_sequencer: calibration-failed exit, signed preset clamp and synchronisers

## 1. Calibration failed

The sequencer ends calibration in the failed state (STATUS state 11) and sets the sticky ERROR bit calibration failed in two cases. The first is a KFINE count under 16 TDC steps, which is what a dead fine bank gives. The second is the third acquisition time-out in a row. The acquisition time-out is 256 reference cycles (1.02 µs) after the loop closes, down from 1024, and a lock, a start or a disable clears the count of time-outs. The failed state holds until the next start or disable, as it does after band above and band below. Before this change a dead bank gave a KFINE count of 0, saturated gains and an acquisition that timed out and searched again without end, with ERROR at 0.

The minimum count is taken from the fine step of the fitted models. The fine step in hertz is the fitted step in picoseconds times f², so it is smallest at the fast corner (0.132 ps a code against 0.250 ps at tt and 0.437 ps at slow) and at the lowest FCW. The KFINE counts that the logic bench's lock cases read on the three committed fit files are listed in the following table (model figures, run of section 5).

| fit | FCW 14 | FCW 15 | FCW 16 | FCW 17 | FCW 18 |
| --- | --- | --- | --- | --- | --- |
| tt   | 75  | 87  | 100 | 111 | 125 |
| slow | 135 | 154 | 171 | 194 | 210 |
| fast | 39  | 46  | 52  | 58  | 66  |

The smallest count is 39 (fast, FCW 14, 1.6 MHz a code). The minimum of 16 is 0.4 of it, which leaves room for an extracted ring and for the fit's error, and it is 8 times the largest count of a dead bank (0 in the bench, at most 2 from the quantisation of the two counts). A count from 16 to 31 takes the gain table's first row, as before.

## 2. Preset clamp

The preset is 4 + (count at fine code 4 - target) · 24 / KFINE fine codes, clamped to 3.0 and 28.0. preset_word compared its signed word with unsigned limits, so a word under zero read as a large number and clamped to 28.0 instead of 3.0. The limits are now compared signed.

## 3. Synchronisers

The watchdog alarm sets ref_missing without a reference edge. The sequencer and the sticky ERROR bit now take it through two flip-flops of their own on REF, so an alarm that rises next to a REF edge cannot leave the sequencer's registers split between two states. Lock, loss of lock, the ref_lost pin and the STATUS and ERROR reads keep the direct flag, so a stopped reference still shows within the watchdog's time.

kfc_top had two reset synchronisers of its own beside the two in kfc_core, so each domain had two releases that could fall on different edges. kfc_core now has the parameter OWN_RESETS (default 1). kfc_top clears it and passes in the resets of its own two synchronisers, the divided domain released first as before. The co-simulation wrapper, the core testbench, the loop harness and the step twin keep the default, so the logic that the loop bench co-simulates is unchanged.

## 4. Registers and return codes

ERROR holds the sticky bits in the following table. A bit is cleared by writing a one to it.

| bit | name | set by |
| --- | --- | --- |
| 0 | band above | FCW over 18, or code 0 at fine code 4 still slow |
| 1 | band below | FCW under 14, or code 127 at fine code 28 still fast |
| 2 | trim failed | a duty trim code at the end of its range |
| 3 | reference lost | the watchdog, read directly while it is set |
| 4 | calibration failed | a KFINE count under 16, or a third acquisition time-out in a row |

kfc_bringup returns the codes in the following table. The sticky bits are checked in the order of the table.

| code | meaning |
| --- | --- |
| 0 | lock |
| -1 | band above |
| -2 | band below |
| -7 | calibration failed |
| -4 | reference lost |
| -3 | trim failed |
| -5 | time-out, no lock and no error after 600 polls of 20 ns (12 µs) |
| -6 | bus write not taken |

The third time-out ends calibration 6.2 µs after the start, so the polls run well past it.

## 5. Cases and runs

The new cases of the logic bench are listed in the following table. All of them run on the tt fit file in the cases group.

| case | set-up | result |
| --- | --- | --- |
| calibration fails, dead fine bank | fitted DCO with its fine steps cleared in the testbench, FCW 14 | failed state after 1074 ns, no acquisition, KFINE 0, ERROR 0010 |
| calibration fails, count passes and acquisition times out three times | every second REF edge 160 ps late, FCW 16 | failed state after 6188 ns, 3 acquisitions, KFINE 99, ERROR 0010 |
| preset under the fine span clamps to fine code 3 | band DCO with bands 48 codes apart, fine code 4 eight codes slow | preset 3.000 |
| preset over the fine span clamps to fine code 28 | the same with fine code 4 32 codes fast | preset 28.000 |

The late REF edges put |e| above 1 on every other cycle, so lock never comes, while the counts over 8 and 32 cycles span an even number of cycles and stay exact. The dead bank is a case of the testbench, which clears the fitted model's fine steps after it has read its fit file; the product has no such switch. With the old unsigned compare put back in a scratch clone, the preset-under case read 28.000 and failed (cases group alone, `benches/logic.py --groups cases --fits tt`).

The bring-up runner has the same two calibration cases. Both return -7 on every fit file, after the times in the following table (model).

| fit | dead fine bank | three acquisition time-outs |
| --- | --- | --- |
| tt   | 1104 ns | 6224 ns |
| slow | 1024 ns | 6224 ns |
| fast | 1104 ns | 6224 ns |

The runs in the following table were made at commit 1559685.

| command | result |
| --- | --- |
| `make all` | built |
| `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml logic --corner tt --out build/sim-logic` | failures 0, cases 89, hop_excursion_steps 9, cpu_s 353.2; logic_bench and logic_cases met |
| `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml reset --corner tt --out build/sim-reset` | unknown_outputs 0; reset_unknowns met |
| `/usr/bin/python3 sw/bringup.py tests/cases/fit_{tt,slow,fast}.txt` | 8 cases, 0 failures on each fit file |
| `/usr/bin/python3 -m pytest -q -p no:cacheprovider tests` | 556 passed in 241 s |
| every patch of tests/faults, `git apply --check` in a scratch clone | all four apply |
| sequencer_state_unreset in a scratch clone, reset bench | unknown_outputs 1, reset_unknowns missed as intended |
| band_search_farther in a scratch clone, logic bench | failures 7, logic_bench missed as intended |

The model bench was not run. It runs the bring-up at each corner on its own fits and now counts 8 bring-up cases. Under the fine_cap_tenth fault its cold start should now end in calibration failed rather than in repeated time-outs, and lock_time fails either way.

## 6. Failures met on the way

The first change exported the core's two synchronised resets on two new output ports. `make all` then stopped in vlnggen, whose Verilator run stops on PINMISSING, because the co-simulation wrapper leaves the new outputs unconnected. The core now takes the resets on inputs with defaults instead, as it already does for close to hold, and vlnggen builds.

With the four new cases the logic bench took 387.4 CPU seconds against 324 s before, because the acquisition case runs 6.2 µs and every model of the cases build ran until the last case ended. A finished case now stops its reference and its ring (the fitted model's period is scaled by 1e9, the band model has a stop), and the bench took 353.2 s.

The band_search_farther run also failed the two manual preset cases, which showed that they do not run in manual mode. kfc_top takes CTRL's start bit from the bus write itself, while the sequencer reads the manual bit from the CTRL register, which that same write only updates on the edge that starts the sequencer. A write of start and manual together therefore starts the automatic search, and the manual preset cases lock through it. This is left as it stands here, since it lies outside the calibration exit, and the two cases still pass on the band search.

## 7. Manual start

A write of CTRL with start and manual together started the automatic search. The sequencer samples start on the edge that writes CTRL and read the manual bit from the register, which that write only updates on the same edge, so the two manual preset cases of the logic bench locked through the band search and passed. kfc_top now gives the sequencer the manual bit of the bus write when start is written, and the preset cases fail when the band search runs. With the mode fixed, both cases first dropped two tune words, because the loop closed in the first cycle after start, before the ring and div_clk ran, and the FIFO filled. The manual state now closes the loop after the same 16-cycle start-up wait as the automatic start.

The runs are listed in the following table (`signoff sim signoff/kelforwardclock.toml logic --corner tt`, model).

| tree | manual preset cases |
| --- | --- |
| old kfc_top, new preset check | both fail, "ran the band search" |
| mode from the bus write | both fail the FIFO check, 2 words dropped |
| mode from the bus write, start-up wait | both pass, lock after 206 and 226 ns with no band search, 0 dropped |

The logic bench then gave 0 failures of 89 cases, a hop excursion of 9.89 steps and 333.4 CPU seconds, with the acquisition gains kept in lock.
