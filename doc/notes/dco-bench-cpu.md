# DCO bench: CPU time of the drift and dither runs

The DCO bench (benches/dco.py) runs its ngspice decks one after another on the cores that signoff gives it (OMP_NUM_THREADS through spice.workers(), one in CI), most time points first, after the coarse search that every other run needs. The drift runs take a 4 ps maximum step and time each window with a least-squares line through every ring edge, and the dithered fine step has left the bench for `make dco-dither` (doc/notes/kfc_dco-dither-kfine.md). At slow the bench took 742 and 783 CPU seconds in two runs at wire 1 and 830 s at wire 2 (section 7), against the 8 CPU minutes (480 s) that the architecture's budget gives it, so it is still over its budget. Sections 1 to 4 record the earlier bench, which ran up to four processes at once at a 2 ps step and took 1199 to 1652 CPU seconds a corner and wire load in the CI run at 1c5b59a and 1611 to 2160 s in the CI run at f9c3455.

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

## 5. Drift from a line through every edge

Each drift window is now timed by a least-squares line through the times of every rising edge of ph0 inside it, so that the interpolation error of the single edges averages out, in place of the two edges at its ends. Each edge is placed on the cubic through the two time points either side of its crossing, which halves the scatter that a straight line between points 4 ps apart leaves. The fit fails on fewer than 10 edges in a window, on a garbled edge list, and on any edge more than a tenth of a period off the line (a lost or doubled edge).

The drift deck was run at slow, coarse 9, fine 16, wire 1, supply ramp, at several steps (benches/corners/slow.sp, which holds the same lines as signoff's slow header, and analog/kfc_dco.sp, deck of commit d8f9ced with step set, schematic). The following table gives the signed ramp drift from each estimator. The CPU times were taken beside other bench runs, and the 3 ps and 4 ps runs ran side by side at the same time (3.9 and 4.2 Newton iterations a point).

| maximum step | points | CPU s | line, cubic edges | line, linear edges | two edges, linear | two edges, cubic |
|--------------|--------|-------|-------------------|--------------------|-------------------|------------------|
| 1 ps | 60217 | 375 | -15.90 ppm | -15.89 ppm | -16.57 ppm | -16.67 ppm |
| 3 ps | 20084 | 169 | -15.99 ppm | -16.00 ppm | -17.86 ppm | -16.89 ppm |
| 4 ps | 15067 | 120 | -16.45 ppm | -16.64 ppm | -23.31 ppm | -19.77 ppm |
| 5 ps | 12057 | 101 | -16.68 ppm | -17.74 ppm | -36.59 ppm | -22.54 ppm |

At 4 ps the line with cubic edges reads 0.55 ppm above the 1 ps run, while the earlier bench's two-edge estimate would read 7.4 ppm above it at that step. A 1 ps run of the bench's own deck (header.spice and cells.spice of the signoff run in section 7, which lists the same devices in another order) gave -15.90 ppm in 703 CPU seconds on a loaded machine, and the bench's 4 ps run gave -15.89 ppm. The 4 ps figure thus moves by about 0.6 ppm with the device order alone. At wire 2 (coarse 8) a 1 ps run of the bench's deck gave -7.84 ppm in 653 CPU seconds, against -8.27 ppm from the bench at 4 ps, where the two-edge estimate would read -14.34 ppm. The slow corner's margin to the 20 ppm limit is 4.1 ppm.

Frequencies from 10 ns windows every 2.5 ns, each against the window from 50 ns, show where the error lies. The following table gives them for the supply ramp at slow (line through cubic edges). At 1 ps they fall smoothly with a time constant of about 5.4 ns. At 4 ps they follow the same curve within 1 ppm once the ring has settled, where both device orders give the same figures, but while it settles they leave it by up to 3.3 ppm (hand run, 22.5 ns), and the window from 20 ns, which sets the figure, was 0.5 ppm off in the hand run and 0.0 ppm in the bench's.

| run | 20 ns | 22.5 ns | 25 ns | 27.5 ns | 30 ns | 35 ns | 40 ns | 45 ns |
|-----|-------|---------|-------|---------|-------|-------|-------|-------|
| 1 ps, bench deck | +15.9 | +10.1 | +6.4 | +4.1 | +2.6 | +1.1 | +0.4 | +0.1 |
| 3 ps, hand | +16.0 | +10.4 | +7.2 | +5.0 | +3.4 | +1.3 | +0.5 | +0.1 |
| 4 ps, hand | +16.4 | +13.4 | +8.6 | +5.1 | +2.1 | +0.2 | +0.5 | -0.9 |
| 4 ps, bench | +15.9 | +10.5 | +5.8 | +3.3 | +2.5 | +0.2 | +0.5 | -0.9 |
| 5 ps, hand | +16.7 | +11.8 | +12.7 | +11.3 | +6.9 | +0.7 | +0.3 | +0.3 |

The bench keeps 4 ps, the step that the figure was checked at. A corner whose drift comes within about 3 ppm of the limit must be checked at 3 ps, which holds every window within 0.9 ppm of the 1 ps run at 1.4 times the CPU time of 4 ps. The 5 ps step leaves the settling windows up to 7 ppm off.

## 6. Coarse MSB lead

The MSB run starts from a supply ramp with c6 inverted and steps c6 back to the drift code after a lead. The lead was 32 ns and is now 20 ns. The following table gives the hand runs at slow, coarse 9, wire 1, 4 ps (signed MSB drift, line through cubic edges) and the bench's own run.

| lead | run | CPU s | MSB drift |
|------|-----|-------|-----------|
| 32 ns | hand | 171 | +2.45 ppm |
| 20 ns | bench, section 7 | 304 (loaded) | +2.42 ppm |
| 16 ns | hand | 137 | +1.59 ppm |
| 10 ns | hand | 127 | -0.98 ppm |
| 20 ns, 1 ps step | hand | 883 | +1.35 ppm |

The ramp start leaves 1.1 ppm at 35 ns and 0.4 ppm at 40 ns after the ramp (section 5, 1 ps run), and its tail raises the early window of the MSB run more than the late one, which lowers the MSB drift. A 10 ns lead flips the sign of the figure, a 16 ns lead lowers it by 0.9 ppm, and a 20 ns lead holds the 32 ns figure. The 1 ps run at the 20 ns lead reads 1.1 ppm below the bench's 4 ps figure, within the scatter of section 5, and the MSB drift stays far below the ramp drift, which sets dco_drift.

## 7. Serial bench at slow

The bench was run with `OMP_NUM_THREADS=1 signoff sim signoff/kelforwardclock.toml dco --corner slow --at wire=1 --out build/sim-dco-slow` and the same with `--at wire=2` at commit d8f9ced (schematic), each beside other bench runs (load average 5 to 6 on 8 cores). The following table gives every run's time (runs.txt of the run folder), which with one worker is the run's own CPU time, against the earlier bench's runs from section 1.

| run | simulated | step | CPU before (wire 1, four at once) | CPU, wire 1 | CPU, wire 2 |
|-----|-----------|------|-----------------------------------|-------------|-------------|
| search | 12.8 ns | 2 ps | 72 s | 52 s | 78 s |
| drift_msb | 92.2 ns, now 80.2 ns | 2 ps, now 4 ps | 474 s | 304 s | 271 s |
| drift_ramp | 60.2 ns | 2 ps, now 4 ps | 315 s | 219 s | 242 s |
| bands | 26.7 ns in three runs, now 25.1 ns in one | 2 ps | 158 s | 146 s | 186 s |
| startup_low | 7.8 ns | 2 ps | 41 s | 44 s | 47 s |
| startup_high | 2.6 ns | 2 ps | 12 s | 19 s | 19 s |
| dither | 44.5 ns | 2 ps | 254 s | off the bench | off the bench |
| whole bench (dco.cpu_s) | | | 1326 s | 783 s | 830 s |

A repeat of the wire 1 run at commit 8bc3167, which only changes how a missed band is retimed, gave the same figures in 742 CPU seconds (search 74 s, drift_msb 312 s, drift_ramp 212 s, bands 110 s, start-up runs 37 s). The same drift runs took 120 and 137 s by hand with fewer runs beside them, against 219 and 304 s in the bench, so the CPU time of a run still grows by up to 80% with the load on the machine. On a quiet machine the bench would take about 450 s at slow. The following table gives the figures of both runs against the CI run at f9c3455.

| figure | limit | slow, f9c3455 | slow, d8f9ced | slow wire 2, f9c3455 | slow wire 2, d8f9ced |
|--------|-------|---------------|---------------|----------------------|----------------------|
| range_low, GHz | ≤ 3.5 | 1.106 | 1.106 | 1.103 | 1.103 |
| range_high, GHz | ≥ 4.5 | 5.067 | 5.067 | 4.927 | 4.927 |
| band_overlap, % | ≥ 25 | 43.3 | 46.3 | 35.2 | 35.6 |
| coarse_step, codes | ≤ 18 | 13.6 | 12.9 | 15.6 | 15.5 |
| dco_drift, ppm | ≤ 20 | 16.7 | 15.9 | 10.1 | 8.3 |
| drift after a coarse MSB step, ppm | | 1.8 | 2.4 | 1.6 | 1.5 |
| KFINE near 4 GHz, MHz | | 6.98 | 6.99 | 6.38 | 6.40 |
| dco_startup | 1 | 1 | 1 | 1 | 1 |

Every row is met. The band overlap and coarse step moved because the bands are now timed in one run in place of three (doc/notes/kfc_dco-band-split.md).

## 8. Other corners and the remaining gap

Only slow was run. The drift runs simulate the same time at every corner, but the band run grows with the number of coarse codes over 3.5 to 4.5 GHz. From the CI run's KFINE and coarse steps that is 16 codes at slow and about 23 at tt and 40 at fast, so the band run at fast will hold about 60 ns, and the bench there is expected to take 900 to 1000 CPU seconds under CI's load. Further cuts were weighed and not made, each for the reason given.

| cut | saving at slow | reason it was not made |
|-----|----------------|------------------------|
| drift runs at 5 ps | about a fifth of the drift runs | settling windows up to 7 ppm off the 1 ps run (section 5) |
| 16 ns MSB lead | 5% of the MSB run | lowers the MSB figure by 0.9 ppm (section 6) |
| bands at 3 ps or 4 ps | about a third of the band run | overlap and step move by three to four times their noise (section 2) |
| one transient for both drift starts | none left once the lead is 20 ns | section 3 |
| no TDC stand-in load | 16% of the devices | the load moves the ramp drift by 1.9 ppm (section 4) |

The best figure is therefore 742 CPU seconds at slow, wire 1, under load, and the bench stays over its 8 minutes.

## 9. Stall at fast with the 4 ps step

In the CI run at ccd79f8 the bench failed at fast, wire 1: the MSB drift run stopped 0.49 ns after its start with too small a step at 4 ps (ngspice named node xdco.enb), so the fast rows had no figure. Only slow had been run with the 4 ps step. A drift run that stops this way now runs again at 2 ps, the step of the earlier bench, in its own folder beside the first, and says so on standard error; any other failure still stops the bench. In the CI run at d067d4f both fast drift runs at wire 1 took the 2 ps path and gave dco_drift 1.0 ppm, and the run took 1631 CPU seconds, the most of the six. Wire 2 at fast and every other corner ran at 4 ps.

## 10. Counts with the bank drivers and the crossing

The budget is now held in device-iterations, 48 million a corner at 10 µs each. Every bank bit of the bench's decks now passes through the kit's buffer, which adds 156 devices to the 270 of each ring deck, and at slow the bench also runs its search and both drift starts at the slow-and-cold crossing. `signoff sim signoff/kelforwardclock.toml dco --corner slow` on the tree of bae8001 counted 165.0 million device-iterations at wire 1 and 156.8 million at wire 2 (99,396 and 99,530 time points, 760 and 733 CPU seconds beside other runs). Newton iterations barely moved with the drivers (61,932 against 61,680 on the drift deck), so each ring run costs about 1.58 times as much, and the slow bench without the crossing would take about 60 million. The crossing's search and two drift runs add 70.9 million. Sharing decks saves nothing, because the two drift starts need the same 140.4 ns in one transient and two rings in one deck double the devices, and the low start-up run cannot be shorter, since its phase spacing is still settling at eight cycles. The bench stays over its budget, and the row stays in signoff/pending.
