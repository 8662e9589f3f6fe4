# kelforwardclock

kelforwardclock is an integer-N, phase-domain all-digital PLL on ASAP7
low-threshold FinFETs. It multiplies a 250 MHz reference by an integer
frequency control word (FCW) of 14 to 18 and drives the 3.5 to 4.5 GHz
quadrature forwarded clock of a die-to-die link. The supply is 0.7 V ±5% and
the range −40 to 110 °C. Phase is counted in eighths of a DCO period, and the
fine bank of the ring DCO is dithered by a MASH 1-1-1 clocked at fRF/8. The
design is pre-layout: the analog blocks are hand-written SPICE on the kit's
predictive models, and the logic, from the loop filter to the start-up
sequencer and the register block, is synthesisable SystemVerilog
co-simulated with the transistors through ngspice's d_cosim and Verilator.

## 1. Block diagram

```
             +------------------------------ kfc_analog (transistors) ---------------------------+
 REF ------->| kfc_tdc <-- ph[7:0] -- kfc_dco --> ph0, ph2 --> kfc_iqbuf --> CLK_I, CLK_Q ------->|
 250 MHz     |   ^  |                  ^    ^      |  ph0, ph4          |                         |
             |   |  |    st[2:0], sr[2:0]   |      +--> kfc_div8 --+    +--> kfc_dcd --> cmp_i/q   |
             +---|--|------------------|----|----------------------|-----------------------|-----+
                 |  | q[13:0]          |    | c[6:0], f[31:0]      | div_clk (fRF/8)       |
                 |  v                  |    |                      v                       v
             +--------------------------------- kfc_top (SystemVerilog) ------------------------+
             | reference domain, 250 MHz: phase decoder, reference accumulator, P+I filter,    |
             | sequencer, band search, gain calibration, band hopping, duty trim, registers    |
             | divided domain, fRF/8: FIFO read, MASH 1-1-1, fine-bank encoder, cycle counter, |
             | reference watchdog                                                              |
             +----------------------------------------------------------------------------------+
```

The blocks are listed in the following table.

| block     | file                 | contents                                                            |
|-----------|----------------------|---------------------------------------------------------------------|
| kfc_dco   | analog/kfc_dco.sp    | four-stage pseudo-differential ring, 7-bit coarse and 32-cell fine bank, eight phase buffers |
| kfc_div8  | analog/kfc_div8.sp   | three TSPC toggle stages from ph0 with keepers on the held outputs, state retimed on ph4 |
| kfc_tdc   | analog/kfc_tdc.sp    | 14 sense-amplifier flip-flops on REF behind input inverters: eight phases and the divider state |
| kfc_iqbuf | analog/kfc_iqbuf.sp  | two inverter chains with 6-bit duty trim, pad-driver input copies   |
| kfc_dcd   | analog/kfc_dcd.sp    | RC duty detector into a chopped StrongARM comparator with an output latch |
| kfc_top   | rtl/                 | loop logic, sequencer, watchdog, duty trim and register block (kfc_core is its loop datapath) |
| models    | model/               | real-number SystemVerilog models of kfc_dco, kfc_div8 and kfc_tdc, the noise budget |
| bring-up  | sw/                  | C bring-up code on the registers                                    |

## 2. Results

The corners are tt (0.700 V, 25 °C), slow (ss, 0.665 V, 110 °C, passives
+15%) and fast (ff, 0.735 V, −40 °C, passives −15%). No figure comes from a
layout. The tables of this section hold one run: `.ci/run` on a clean clone of
commit 84f2f8d, with an empty HOME. Runs outside CI are named where they
stand, and older runs are in the notes.

The DCO bench (benches/dco.py, bench dco) gave the following figures
(schematic). Each phase is loaded by 1 fF of routing and the TDC's input
inverter, as in kfc_analog. The bench also runs the divider at a list of
frequencies from the top down and prints the lowest at and above which it
counts cleanly. The drift figures come from a least-squares line through
every ring edge of each 10 ns window, simulated at a 4 ps step (2 ps where a
run stops with too small a step at 4 ps, as both drift runs at fast did).

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| lowest frequency, all capacitors on, GHz | ≤ 3.5 | 1.863 | 1.106 | 3.175 | 1.859 | 1.103 | 3.169 |
| highest frequency, all off, GHz | ≥ 4.5 | 7.005 | 5.069 | 9.303 | 6.857 | 4.930 | 9.166 |
| smallest band overlap, % | ≥ 25 | 46.8 | 46.3 | 46.4 | 32.7 | 35.7 | 35.8 |
| largest coarse step, fine codes | ≤ 18 | 12.8 | 12.9 | 12.9 | 16.2 | 15.4 | 15.4 |
| drift after a start, ppm (dco_drift) | ≤ 20 | 3.0 | 16.2 | 0.2 | 1.7 | 7.9 | 0.6 |
| drift after a supply ramp, ppm |  | 3.0 | 16.2 | 0.2 | 1.7 | 7.9 | 0.6 |
| drift after a coarse MSB step, ppm |  | 0.2 | 1.1 | 0.1 | 0.4 | 1.7 | 0.3 |
| KFINE near 4 GHz, MHz |  | 3.97 | 7.00 | 2.12 | 3.65 | 6.41 | 1.96 |
| eight-phase start-up | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| divider's lowest working frequency, GHz (of 2.5, 1.5, 1.0, 0.75) | | 0.75 | 0.75 | 0.75 | 0.75 | 0.75 | 0.75 |
| ring's lowest less the divider's, GHz (divider_bottom) | ≥ 0 | 1.113 | 0.356 | 2.425 | 1.109 | 0.353 | 2.419 |
| CPU time, s | 480 | 365 | 317 | 601 | 346 | 298 | 442 |

The tuning curves of the three corners are plotted in doc/plots/dco_tuning.png
from the same run. The slow corner's drift after a supply ramp is the closest
margin of the bench. The dithered fine step is measured by `make dco-dither`,
outside CI, and it feeds no row. At slow it gave 6.965 MHz a code with the
bank dithered at 500 MHz against 6.946 MHz static (commit d8f9ced,
doc/notes/kfc_dco-dither-kfine.md).

The loop bench (benches/loop.py, bench loop) makes the two runs that stand in
for the whole transistor loop at FCW 16. It fits the preset codes and the fine
step on benches/loop_fit.sp, the DCO with every load that its phases drive in
kfc_analog and with the loop deck's integration method, shunt and step, and
fails when the ring at the preset word is more than 40 ppm off that fit. The
settling run has the DCO and the divider as behavioural models fitted at the
corner and the TDC as its fitted model (model), and starts 56° behind the lock
point. The transistor run has every block on transistors (668 devices,
schematic), starts in lock 0.2 step past the lock point's slot edge, and moves
REF by one TDC step after five cycles. It must start where that move takes e
to −3, or the bench fails. The logic is in d_cosim in both, with the decoded
phase registered on the rising reference edge, so the loop delay from a sample
to the fine bank is about 3.85 cycles, which the bench measures from the bank's
codes. The loop decks integrate with gear, because trap stopped there on a
small step, so every transistor figure of the loop is a gear figure
(doc/notes/loop-gear-and-trap.md). They run at reltol 5e-4, because at the
default the fast transistor deck stopped on a reference edge
(doc/notes/registered-error.md, doc/notes/loop-gains-bandwidth.md).

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| cycles to settle within one step, e both signs (settling run; lock_tt, lock) | ≤ 40 | 6 | 8 | 7 |
| cycles to settle within a quarter step (settling run; lock_quarter_step) | ≤ 40 | 20 | 36 | 22 |
| decoded phase off the waveform at the swept threshold (transistor run; count) | 0 | 0 | 0 | 0 |
| TDC threshold from the sweep / delay fitted to the decoded phases, ps | within 7.8 | 7.93 / 8.88 | 8.76 / 12.00 | 6.85 / 7.50 |
| corrections of the wrong sign (transistor run; correction_sign) | 0 | 0 | 0 | 0 |
| ring's answer to the REF move / noise floor, kHz |  | −935 / 29 | −1005 / 51 | −957 / 77 |
| loop delay from a sample to the fine bank, cycles |  | 4.00 | 3.58 | 3.99 |
| largest gap from the step twin, % of the step (model_agreement) | ≤ 20 | 12.50 | 2.83 | 2.19 |
| transistor ring over the compared cycles, off the fit, ppm (the twin runs at it) |  | +20.7 | +65.3 | −9.0 |
| ring in REF-high against REF-low halves, ppm (tdc_load) | ≤ 50 | 25.8 | 35.7 | 21.2 |
| ring at the preset word, off the fit, ppm | ±40 | +19.2 | +5.1 | −2.1 |
| CPU time of the transistor run / whole bench, s | 1500 / 2100 | 731 / 1030 | 710 / 981 | 1016 / 1396 |

The step twin runs at the transistor ring's own frequency over the compared
cycles, referred to the preset word, because after its start from .ic the
ring settles past the preset window (doc/notes/loop-twin-ring-settling.md).
The quarter-step figure at slow, 36 of 40 cycles, is the closest margin of the
bench.

The count compares each decoded phase with the waveform sampled at the
threshold that the bench's sweep measures, and the delay that best fits the
decoded phases must lie within a quarter step of it. The sign check judges
the ring's frequency, with the MASH dither taken out at the fitted fine step,
over the cycles after the REF move against those before it. A change smaller
than three times the noise floor or of the wrong sign is an error, so a run
with no judged response fails. Both checks are described in
doc/notes/loop-count-and-sign-checks.md. The plot doc/plots/lock_tt.png shows
both runs at tt of this run.

`make lock-full` runs the whole 48-cycle transistor loop at tt in its own
folder, build/lock-full, and ends with its figures. It is not part of CI and
has not been run on the registered error; its last run, at commit 71a29d1
before the present count and sign checks, settled within one step in 8 cycles
and within a quarter step in 23 (schematic, doc/notes/loop-full-report.md).

The model bench (benches/model.py, bench model) measures the blocks at the
corner, writes the fit of the real-number models and runs the logic on them in
Verilator. Bandwidth and peaking are the worst over FCW 14 to 18, phase
modulation of 0.3, 0.6, 1, 1.5, 2 and 3 steps and DCO noise seeds 1 to 3, with
the KFINE count as calibrated, and with it forced 2 steps high and low at FCW
14, 16 and 18 and seed 1. The lock time is the worst of 100 cold starts, FCW
14 to 18 over noise seeds 1 to 20. The DCO's estimated phase noise is in the
model (the slow corner's estimate at every corner). The loop keeps its
acquisition gains in lock (LOCKCFG shift 0), because a halved weight of e = ±1
dropped the bandwidth to 1.66 MHz at 0.6 step in the quantized loop
(model/README.md, section 6.5). The gains are designed for 4 MHz at ζ = 1.5
with the loop delay of 3.85 cycles, because at 3.5 MHz one lock state at fast
dipped to 1.98 MHz at 1 step (doc/notes/loop-gains-bandwidth.md). The cold
start's fixed steps were shortened (doc/notes/lock-time.md). The figures come
from the model fitted to schematic runs.

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| lock flag after reset release, worst of FCW 14 to 18 and seeds 1 to 20, µs (lock_time) | ≤ 2 | 1.30 | 1.31 | 1.28 |
| bandwidth, lowest and highest, MHz | 2 to 12 | 3.33 to 8.18 | 3.21 to 8.15 | 3.40 to 8.01 |
| jitter-transfer peaking, dB | < 2 | 1.78 | 1.91 | 1.60 |
| bandwidth and peaking with the calibrated count only | | 3.33 to 8.18, 1.52 | 3.33 to 8.15, 1.91 | 3.40 to 8.01, 1.60 |
| bring-up cases failed of run | 0 | 0 of 10 | 0 of 10 | 0 of 10 |
| KFINE, MHz | | 4.01 | 7.02 | 2.13 |
| CPU time, s | 900 | 318 | 405 | 335 |

The peaking at slow, 1.91 dB against the limit of 2, is the closest margin of
the bench, and it comes from a case with the calibrated count, not from the
forced ones.

The random jitter at the slow corner, 10 kHz to 125 MHz, is estimated at
3.03 ps rms, the worst of FCW 14 to 18, at FCW 14 (limit 5 ps, stretch 4 ps),
each FCW with the gains that its own calibration set. The estimate combines
the DCO's phase noise from transistor .noise at 32 bias points and its
impulse sensitivity from 47 charge kicks (−94.8 dBc/Hz at 1 MHz from 4 GHz,
1/f³ corner 76 kHz), the TDC term from a time-domain run of the quantized loop
and the MASH term of the multi-rate model with its aliasing. It is an
estimate, and it leaves out resistor and supply noise
(doc/notes/model-dco-noise-estimate.md). The budget's check on the published
example agrees with its own time-domain simulation within 0.72 dB with the DCO
noise on and 0.94 dB with the MASH dither alone, and the dither alone lies 213
dB from the LTI prediction in band, so a model without its aliasing sum fails
the check (model/plot_noise_example.py and tests/test_noise_example.py, model;
doc/plots/noise_example.png).

The duty trim has run on transistors in its development deck only (`make
duty-dev CORNER=slow SEEDS=8 NATIVE=N`, schematic, slow corner): the trim logic
in d_cosim sets the codes of kfc_iqbuf, whose outputs kfc_dcd judges, with a
threshold offset of 15 mV sigma drawn for every device of both blocks, from
.ic with the detector preset, and with phases of N% duty from a driver. Its
last runs, on the blocks of de00bd7, left −0.921% at worst after trim (seed 2,
clk_i) at a native duty of 50%, and −2.370% (seed 5, clk_q) at the phases' own
53%, beyond the specification's 1%, so the duty row stays missed
(signoff/pending, duty-dev-residual). The 3% of native error pushes the wider
seeds into the trim's upper end, where a code moves the duty by about 1%, and
the mean of the straight and swapped codes then lies under the code of the
mean duty. Every run of the deck is listed in doc/notes/duty-dev-deck.md. The
duty bench of the specification's row is not built.

The logic bench (benches/logic.py, bench logic) closes the loops of kfc_top
around the fitted models of the three corners. It passed all 98 of its checks,
among them lock at FCW 14 to 18 on each fit, FCW 13 and 19 rejected, a dead
fine bank and three acquisition time-outs that end in the calibration-failed
state, presets under and over the fine span, manual presets that lock without
a band search, a duty trim with ±30 mV comparator offsets, a stopped
reference, coarse and fine codes that reach the bank on the same divided edge,
the decode case with div_clk 300 ps early and late against REF, and a
temperature ramp from −40 to 110 °C with band hops and no loss of lock. The
calibration measures the band steps on both sides of the chosen band, so the
largest phase excursion in a hop, first crossings included, is 1.44 TDC steps
(model, doc/notes/band-hops.md). The Icarus reset test (bench reset) found no
unknown output. The three planted faults (tests/faults) were each caught by
the row that they aim at: band_search_farther failed 4 logic bench checks,
sequencer_state_unreset left 1 unknown output, and fine_cap_tenth took the
lock time to 10 µs at every corner.

Every bench runs its ngspice processes one after another on the cores that
signoff gives it, one in CI, longest first, so that CI never runs more
simulations than cores. Every bench prints its CPU seconds, and CI prints them
in a table with its total and its wall time, listed in the following table.

| bench | plan | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|-------|------|----|------|------|------------|--------------|--------------|
| dco | 8 min | 365 s | 317 s | 601 s | 346 s | 298 s | 442 s |
| loop | 35 min | 1030 s | 981 s | 1396 s | | | |
| model | 15 min | 318 s | 405 s | 335 s | | | |
| logic | | 172 s (one run, no corner) | | | | | |
| reset | | 0.1 s (one run, no corner) | | | | | |
| faults | | 972 s (model at three corners, logic, reset) | | | | | |

The benches and faults took 133 CPU minutes, within the plan's 320 and the
aim of 300, and the whole CI run took 135 CPU minutes and 34 minutes (2053 s)
of wall time on 8 cores, so the specification's 30-minute aim is still missed
(signoff/pending, ci-cpu-total). The locked limits of this run list the
closed-loop rows first, so signoff starts the three loop runs before the
others. The DCO bench at fast is over its 8 minutes, because both drift runs
stopped with too small a step at 4 ps and ran again at 2 ps. These seconds
follow the machine: the DCO bench gave the same figures to the last digit in
the CI run at de00bd7 with about twice the seconds (807 s against 365 s at
tt), so the budgets are to be held as device-iterations, which the benches do
not print yet (signoff/pending, review-open-findings).

## 3. Use

Two commands serve day to day. Both install the Debian packages that they need
(the Makefile's deps step, which CI shares) and build the logic first.

| command     | what it does                                                                        |
|-------------|-------------------------------------------------------------------------------------|
| `make lock` | runs the loop bench's two runs at the typical corner and writes doc/plots/lock_tt.png |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/, as CI does |

Runs that feed no row are make targets outside CI, whose results are recorded:
`make lock-full` (the whole transistor loop, section 2),
`make dco-dither CORNER=slow` (the dithered fine step) and
`make duty-dev CORNER=slow SEEDS=8` (the duty trim on transistors over
mismatch seeds, doc/notes/duty-dev-deck.md).

The project needs these tools on the PATH: ngspice 45 with d_cosim and its
vlnggen script, Verilator, Icarus Verilog, gcc and g++, Python 3 with NumPy,
Matplotlib and pytest, GNU make, and `signoff`, the sign-off command of this
machine. `signoff` judges every row of the specification from the project's
benches. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending, which CI prints.

The ASAP7 kit is read from $PDK_ROOT (/opt/pdk/asap7).

## 4. Layout of the repository

| folder    | contents                                                  |
|-----------|-----------------------------------------------------------|
| analog/   | one SPICE subcircuit a block, and kfc_analog.sp above them |
| rtl/      | the logic                                                 |
| tb/       | the co-simulation wrapper, the logic bench and the reset test |
| sw/       | the C bring-up code and its Verilator harness             |
| benches/  | sign-off and development benches and their measurement code |
| model/    | real-number models, fits, the step twin, the noise budget and the loop gain design |
| signoff/  | the configuration, the locked limits and the pending list |
| doc/      | datasheet, design review, failure notes and plots         |
| tests/    | tests of the measurement code, test cases and planted faults |
