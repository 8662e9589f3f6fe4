# DCO bench: CPU time of the drift and dither runs

The DCO bench (benches/dco.py) runs its ngspice decks in up to four processes, one thread each, at a 2 ps maximum step. In the CI run at 1c5b59a it took 1199 to 1652 CPU seconds a corner and wire load, against the 8 CPU minutes (480 s) that the plan gives it. Its TDC stand-in load was also out of date, because kfc_tdc now takes every phase through one inverter (doc/notes/kfc_tdc-phase-load.md).

## 1. Cause

Every ngspice run of the bench was timed with /usr/bin/time in the run "signoff sim, dco bench, slow corner, wire 1, schematic" (-j 4). The following table lists the runs. A time point costs about 3.4 Newton iterations, and nine tenths of the time goes into evaluating the 252 transistors of the DCO and its loads, so the CPU time follows the simulated time at a given step. The three drift and dither runs held 197 of the 247 ns and 79% of the CPU time.

| run | simulated | CPU, before |
|-----|-----------|-------------|
| search | 12.8 ns | 72 s |
| startup_high | 2.6 ns | 12 s |
| startup_low | 7.8 ns | 41 s |
| bands00, bands01, bands02 | 26.7 ns | 158 s |
| drift_ramp | 60.2 ns | 315 s |
| drift_msb (32 ns lead, then 60.2 ns) | 92.2 ns | 474 s |
| dither (16 ns lead after .ic) | 44.5 ns | 254 s |
| total | 246.8 ns | 1326 s |

## 2. Time step

A coarser step was tried first, on hand runs of the decks at slow, coarse 9, wire 1, with the new stand-in load. The following table gives the drift deck's figures, signed. The 1 ps run took 1934 CPU seconds, the 2 ps run 1094 s and the 4 ps run 664 s, because the Newton iterations a point rise from 3.1 to 4.2 as the step grows.

| maximum step | ramp drift | MSB drift | kfine_static | kfine_dither |
|--------------|------------|-----------|--------------|--------------|
| 1 ps | -17.04 ppm | +2.36 ppm | 6.988 MHz | 6.978 MHz |
| 2 ps | -17.28 ppm | +1.83 ppm | 6.981 MHz | 6.969 MHz |
| 4 ps | -29.59 ppm | -8.35 ppm | 6.961 MHz | 6.969 MHz |

At 4 ps the ramp drift moved by 12 ppm. Most of it comes from the linear interpolation of the crossings between samples 4 ps apart (up to 47 fs, against 13 fs at 2 ps), since each window frequency rests on two crossings.

The band figures were taken the same way. The following table gives them, with a run whose segments were 3.0 guessed periods long in place of 2.9 as a measure of their noise.

| run | f_max | overlap_min | step_max | kfine |
|-----|-------|-------------|----------|-------|
| 2 ps | 5.06725 GHz | 43.32% | 13.602 codes | 6.975 MHz |
| 2 ps, 3.0-period segments | 5.06725 GHz | 43.22% | 13.628 codes | 6.984 MHz |
| 3 ps | 5.06166 GHz | 42.93% | 13.696 codes | 6.970 MHz |
| 4 ps | 5.05418 GHz | 43.76% | 13.497 codes | 6.925 MHz |

At 3 ps and 4 ps the overlap and the coarse step move by three to four times their noise, and at 3 ps the start-up spacing reached 0.018 of its 0.03 tolerance. Every run therefore keeps the 2 ps step.

## 3. One transient, tried and undone

The ramp start, the MSB step and the dithered fine segments were put into one 173 ns transient (c6 inverted 60.2 ns after the ramp and stepped back 20 ns later, the four fine segments after the MSB windows), against 197 ns in the three runs. On a quiet machine at slow, wire 1, the bench then took 965 CPU seconds against 1175 s, with the same figures within their noise (ramp drift 17.28 ppm with the new load). In the CI run at ef5441b, beside the other benches, the same bench took 1499 s at slow and 1655 s at tt, more than the three-run bench had taken in CI, and at fast the single run passed the 30-minute guard of benches/spice.py at both wire loads, so the bench gave no figure there. The CPU time of a run grows with the load on the machine, and one serial run is the longest pole of the bench. The three runs are therefore back, with the stand-in load below, and the bench stays over its 8 minutes (signoff/pending).

## 4. Stand-in load

The bench's decks and its deck writer load each phase with one inverter (pmos_lvt and nmos_lvt, 2 fins, l = 20 nm), whose output drives two sampler input gates and 0.15 fF of wire, as kfc_tdc does. The same change was made to benches/model_dco.sp and benches/dco_isf.sp. At slow, wire 1, the ramp drift moved from 19.13 to 17.28 ppm with the new load, and the band figures moved by less than their noise.
