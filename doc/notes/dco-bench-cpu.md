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

## 3. Changes

The ramp start, the MSB step and the dithered fine segments share one transient in benches/dco_drift.sp, and benches/dco_dither.sp is gone. The ring starts from the supply ramp at the drift code and fine code 16 and is timed from 0 as before. At 60.2 ns c6 inverts, and 20 ns later it steps back, from which the MSB drift is timed. The four fine segments follow the MSB windows, each settling for one dither period. The run is 173 ns long, against 197 ns for the three runs that it replaces. It saves only ph0, because all node voltages of its 86,000 time points would take about 0.7 GB.

The MSB lead and the first segment's settling were chosen on hand runs of that deck (slow, coarse 9, wire 1). The following table lists them.

| variant | MSB drift | static 12 | kfine_static | kfine_dither |
|---------|-----------|-----------|--------------|--------------|
| 12 ns lead, 8 ns first settle | +1.604 ppm | 4.0153666 GHz | 6.9856 MHz | 6.9722 MHz |
| 20 ns lead, 4 ns first settle (bench) | +1.829 ppm | 4.0153562 GHz | 6.9812 MHz | 6.9693 MHz |
| 20 ns lead, 16 ns first settle | +1.829 ppm | 4.0153617 GHz | 6.9832 MHz | 6.9708 MHz |
| 32 ns lead, 4 ns first settle | +1.852 ppm | 4.0153545 GHz | 6.9811 MHz | 6.9690 MHz |
| separate dither deck, 16 ns after .ic | | 4.0150670 GHz | 6.9467 MHz | 6.9657 MHz |

The separate dither deck read fine code 12 from 16 to 20 ns after its .ic start, while the ring was still 72 ppm slow. In the shared run the ring has run for 140 ns, so kfine_static rose by 0.5% to the settled value. The other figures of the bench keep their definitions.

Each phase now drives one inverter (pmos_lvt and nmos_lvt, two fins, l=20n) whose output carries two nmos_lvt nfin=2 sampler gates and a 0.15 fF wire load, as in kfc_tdc. The deck writer in benches/dco.py and benches/dco_drift.sp carry the same load. This adds 16 transistors, about 6% of the CPU time a point. The ramp drift at slow fell from 19.13 to 17.28 ppm with this load alone, since the first 60 ns of the shared run are those of the former ramp run.

## 4. Results

The old bench ran twice at slow, wire 1, on the schematic. The first run, through signoff sim, shared the machine with other simulations. The second was started by hand with the same header and netlist while the machine was otherwise idle. The new bench ran once through signoff sim ("signoff sim, dco bench, slow corner, wire 1, schematic") on an idle machine. The following table gives their CPU time, user and system. The simulated time fell by 10% and the work a point rose by 6%, so most of the measured gain comes from running three fewer processes side by side. The aim of 600 s at slow is not met, because the drift's two 60 ns spans alone take about 120 ns at the 2 ps step that its figure needs.

| run | before, loaded | before, quiet | after, quiet |
|-----|----------------|---------------|--------------|
| search | 72 s | 44 s | 66 s |
| startup_high | 12 s | 13 s | 18 s |
| startup_low | 41 s | 37 s | 28 s |
| bands (three runs) | 158 s | 163 s | 128 s |
| drift_ramp, drift_msb, dither | 1043 s | 918 s | |
| drift (shared run) | | | 724 s |
| cpu_s | 1326 s | 1175 s | 965 s |
| simulated time | 246.8 ns | 246.8 ns | 222.8 ns |

The following table compares the printed figures of the quiet run before with the run after.

| figure | before | after |
|--------|--------|-------|
| f_min_ghz | 1.10604 | 1.10604 |
| f_max_ghz | 5.06723 | 5.06725 |
| overlap_min_pct | 43.3489 | 43.3232 |
| step_max_codes | 13.5963 | 13.6024 |
| kfine_mhz | 6.98008 | 6.9752 |
| startup_ok | 1 | 1 |
| drift_ppm | 19.1335 | 17.2783 |
| drift_ramp_ppm | 19.1335 | 17.2783 |
| drift_msb_ppm | 1.87569 | 1.8293 |
| kfine_static_mhz | 6.94679 | 6.9812 |
| kfine_dither_mhz | 6.9654 | 6.9693 |
| cpu_s | 1174.54 | 964.94 |

The band figures moved with the load alone, by less than their noise. The tt and fast corners and wire 2 were not run.
