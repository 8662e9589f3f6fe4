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
commit c110b3a, with an empty HOME. Its spec check failed 7 of 42 items, all
on the pending list: the flow's three rows, the I/Q spacing at wire 1 and 2,
duty, and the peaking at slow (section on the model bench below). Every
planted fault was caught, and the run ended in SIGNOFF OPEN. Its circuits and
benches are those of the CI run at 4561bd2, and every figure of this section
other than CPU seconds came out the same to the digits printed. Runs outside
CI are named where they stand, and older runs are in the notes.

The DCO bench (benches/dco.py, bench dco) gave the following figures
(schematic). Each phase is loaded by 1 fF of routing and the TDC's input
inverter, as in kfc_analog, and every bank bit is driven by the kit's buffer
(BUFx2_ASAP7_75t_R, read from the kit's netlist) over 0.15 fF of wire, as the
logic drives it. The bench also runs the divider at a list of frequencies
from the top down and prints the lowest at and above which it counts cleanly.
At the slow corner it also runs its search and both drift starts at the
slow-and-cold crossing (ss, 0.665 V, −40 °C, passives +15%), where the
faster ring sits at the highest coarse codes. The drift figures come from a
least-squares line through every ring edge of each 10 ns window, simulated at
a 4 ps step (2 ps where a run stops with too small a step at 4 ps).

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| lowest frequency, all capacitors on, GHz | ≤ 3.5 | 1.864 | 1.106 | 3.176 | 1.859 | 1.103 | 3.169 |
| highest frequency, all off, GHz | ≥ 4.5 | 7.006 | 5.069 | 9.304 | 6.858 | 4.930 | 9.164 |
| smallest band overlap, % | ≥ 25 | 46.8 | 46.1 | 46.3 | 33.3 | 35.9 | 35.7 |
| largest coarse step, fine codes | ≤ 18 | 12.8 | 12.9 | 12.9 | 16.0 | 15.4 | 15.4 |
| drift after a start, ppm (dco_drift) | ≤ 20 | 0.8 | 2.2 | 0.0 | 0.7 | 5.5 | 0.3 |
| drift after a supply ramp, ppm |  | 0.8 | 2.2 | 0.0 | 0.7 | 5.5 | 0.1 |
| drift after a coarse MSB step, ppm |  | 0.2 | 0.2 | 0.0 | 0.0 | 0.4 | 0.3 |
| drift at the slow-and-cold crossing, ppm (dco_drift_cold) | ≤ 20 | | 2.28 | | | 6.09 | |
| coarse code of that drift run | | | 22 | | | 21 | |
| KFINE near 4 GHz, MHz |  | 3.97 | 7.00 | 2.13 | 3.66 | 6.43 | 1.96 |
| eight-phase start-up | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| ring's lowest less the divider's, GHz (divider_bottom) | ≥ 0 | 1.114 | 0.356 | 2.426 | 1.109 | 0.353 | 2.419 |
| device-iterations, millions | 48 | 116.9 | 170.5 | 192.6 | 110.2 | 162.4 | 139.6 |
| CPU time, s | | 540 | 818 | 937 | 499 | 780 | 711 |

The divider counted cleanly down to 0.75 GHz, the bottom of the bench's list,
at every corner and wire load. The bank bias divider was halved to 1.34k and
0.66k for the crossing, whose drift read 31.27 ppm with the earlier divider
(design review, W18), and the slow corner's own drift fell from 16.2 to
2.2 ppm with it (doc/notes/kfc_dco-bias-drift.md). The buffers add 156
devices to each ring deck, so the bench is now over its budget in
device-iterations at every corner (signoff/pending, dco-bench-cpu).

The tuning curves of the three corners are plotted in doc/plots/dco_tuning.png
from the CI run at 4561bd2. The dithered fine step is measured by `make dco-dither`,
outside CI, and it feeds no row. At slow it gave 6.965 MHz a code with the
bank dithered at 500 MHz against 6.946 MHz static (commit d8f9ced,
doc/notes/kfc_dco-dither-kfine.md).

The loop bench (benches/loop.py, bench loop) makes the two runs that stand in
for the whole transistor loop at FCW 16. It fits the preset codes and the fine
step on benches/loop_fit.sp, the DCO with every load that its phases drive in
kfc_analog, the real kfc_tdc clocked by REF among them, and with the loop
deck's integration method, shunt and step, and fails when the ring at the
preset word is more than 40 ppm off that fit. In the fit and loop decks every
bank bit passes through the kit's buffer, and the blocks and the REF buffer
sit behind the supply network of the datasheet, section 3 (1 Ω, 50 pF), so
that the kickback of the samplers reaches the ring. The
settling run has the DCO and the divider as behavioural models fitted at the
corner and the TDC as its fitted model (model), and starts 56° behind the lock
point. The transistor run has every block on transistors (824 devices with
the bank's buffers, schematic), starts in lock 0.2 step past the lock point's slot edge, and moves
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
| cycles to settle within one step, e both signs (settling run; lock_tt, lock) | ≤ 40 | 7 | 7 | 7 |
| cycles to settle within a quarter step (settling run; lock_quarter_step) | ≤ 40 | 18 | 23 | 21 |
| decoded phase off the waveform at the swept threshold (transistor run; count) | 0 | 0 | 0 | 0 |
| TDC threshold from the sweep / delay fitted to the decoded phases, ps | within 7.8 | 8.19 / 9.00 | 8.93 / 10.88 | 6.85 / 8.12 |
| corrections of the wrong sign (transistor run; correction_sign) | 0 | 0 | 0 | 0 |
| ring's answer to the REF move / noise floor, kHz |  | −927 / 53 | −836 / 24 | −857 / 44 |
| loop delay from a sample to the fine bank, cycles |  | 4.00 | 3.58 | 3.98 |
| largest gap from the step twin, % of the step (model_agreement) | ≤ 20 | 13.32 | 1.57 | 0.78 |
| transistor ring over the compared cycles, off the fit, ppm (the twin runs at it) |  | +4.2 | +16.3 | +4.6 |
| ring at the preset word, off the fit, ppm | ±40 | −6.0 | +16.7 | −10.6 |
| preset coarse code / tuning word |  | 34 / 11.03 | 8 / 21.34 | 86 / 17.05 |
| device-iterations of the whole bench, millions | 210 | 267.3 | 252.2 | 360.3 |
| CPU time of the fit / transistor run / whole bench, s |  | 353 / 973 / 1453 | 324 / 918 / 1371 | 531 / 1256 / 1937 |

The step twin runs at the transistor ring's own frequency over the compared
cycles, referred to the preset word, because after its start from .ic the
ring settles past the preset window (doc/notes/loop-twin-ring-settling.md).
The loop delay and the step twin take the modulator's count from the bank's
codes. At tt the preset word's small fraction held code 11 through the start,
so two counts fitted the first codes, and the codes after the logged words
decide between them. With the bank's buffers, the supply network and the real
TDC in the fit deck, the bench is over its budget in device-iterations at
every corner, and so is its transistor run (signoff/pending,
loop-bench-device-iterations; doc/notes/loop-bank-drivers-and-supply.md).

The count compares each decoded phase with the waveform sampled at the
threshold that the bench's sweep measures, and the delay that best fits the
decoded phases must lie within a quarter step of it. The sign check judges
the ring's frequency, with the MASH dither taken out at the fitted fine step,
over the cycles after the REF move against those before it. A change smaller
than three times the noise floor or of the wrong sign is an error, so a run
with no judged response fails. Both checks are described in
doc/notes/loop-count-and-sign-checks.md. The plot doc/plots/lock_tt.png shows
both runs at tt of the CI run at 4561bd2.

`make lock-full` runs the whole 48-cycle transistor loop at tt in its own
folder, build/lock-full, and ends with its figures. It is not part of CI and
has not been run on the registered error; its last run, at commit 71a29d1
before the present count and sign checks, settled within one step in 8 cycles
and within a quarter step in 23 (schematic, doc/notes/loop-full-report.md).

The TDC bench (benches/tdc.py, bench tdc) runs the real kfc_tdc on kfc_dco at a
static code near 4 GHz with kfc_div8 driven by the ring, the phases loaded as
in kfc_analog, the bank bits through the kit's buffer and the blocks behind the
supply network. REF comes from the loop deck's two-inverter driver. It is
stepped by 2 ps over ±8 ps about each of the eight slot edges, one edge in
each of nine consecutive DCO periods that hold the divider's 7 to 0 carry,
and rtl/kfc_phase_decoder.sv decodes every sampled word in Verilator with the
cycle counts taken from the div_clk edges. The true phase comes from the same
waveform. A REF edge decoded more than one step from it is an error. The
threshold is where a sampler's decision flips, and the aperture the span of
REF positions without a settled common decision, so it cannot read under the
2 ps step. The REF-state load is the ring's frequency in the REF-high halves
against the REF-low halves at 250 MHz at the static code, so no fine step
enters it. The bench gave the following figures (schematic, CI run at
c110b3a; doc/notes/kfc_tdc-bench.md).

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| REF positions decoded more than one step off (tdc_decode, tdc_decode_wire2) | 0 | 0 of 77 | 0 of 77 | 0 of 77 | 0 of 77 | 0 of 77 | 0 of 77 |
| worst decoded phase against the true phase, steps |  | −0.685 | −0.634 | −0.720 | −0.646 | −0.538 | −0.686 |
| samplers' thresholds against the phase crossings, ps |  | −9.43 to −9.41 | −10.69 to −10.65 | −7.91 to −7.89 | −10.27 to −10.26 | −13.62 to −13.59 | −9.03 to −9.01 |
| aperture, ps (tdc_aperture) | ≤ 5 | 1.98 | 2.00 | 2.04 | 2.01 | 2.01 | 1.99 |
| resolve time, ns (tdc_resolve) | ≤ 1 | 0.160 | 0.327 | 0.057 | 0.176 | 0.198 | 0.075 |
| ring in REF-high against REF-low halves, ppm (tdc_load) | ≤ 50 | −3.87 ± 1.45 | −2.17 ± 3.56 | −4.33 ± 0.38 | −2.23 ± 1.25 | −0.24 ± 3.12 | −3.44 ± 0.27 |
| ring at the static code, GHz (coarse code) |  | 3.9803 (34) | 4.0386 (8) | 3.9491 (88) | 3.9409 (34) | 3.9620 (8) | 3.9300 (88) |
| device-iterations, millions | 30 | 270.0 | 248.5 | 281.9 | 255.1 | 238.1 | 271.7 |
| CPU time, s |  | 1419 | 1275 | 1444 | 1280 | 1204 | 1346 |

The samplers decide about 8 to 14 ps after REF crosses mid-rail at their
clock, so the windows are centred on that instant. The 72 stepped edges each
need a carry period of their own, about 2 ns, so the bench is eight to nine
times over its budget in device-iterations (signoff/pending, tdc-bench-cpu).
The planted fault tests/faults/tdc_sampler_swapped.patch swaps the inputs of
one phase sampler, and the bench must report decode errors for it.

The power bench (benches/power.py, bench power) runs every analog block on
transistors at tt, wired as in kfc_analog but each on its own supply branch
behind the supply network, with the ring at a static code found at 4.5 GHz
(4.530 GHz), REF at 250 MHz, the trim at mid-scale and the
detector clocked as the duty trim clocks it. Power is averaged over four REF
periods. The bank buffers (0.09 µW) and the REF
driver (0.90 µW) sit on their own supplies and are
not in the total. It gave the figures in the following table (schematic, CI
run at c110b3a; doc/notes/power-bench.md).

| block | mW | share, % | budget, mW |
|-------|----|----------|------------|
| kfc_dco | 3.939 | 96.65 | 4 |
| kfc_div8 | 0.012 | 0.30 | 0.5 |
| kfc_tdc | 0.023 | 0.56 | 0.3 |
| kfc_iqbuf, both chains | 0.060 | 1.47 | 5 |
| kfc_dcd, clocked as in the trim | 0.008 | 0.19 | 0.3 |
| all analog blocks from the board, supply network included (power) | 4.076 | 100 | limit 32 |

The bench took 24.2 million device-iterations against its
18 million (signoff/pending, power-bench-cpu).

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
| lock flag after reset release, worst of FCW 14 to 18 and seeds 1 to 20, µs (lock_time) | ≤ 2 | 1.31 | 1.29 | 1.22 |
| bandwidth, lowest and highest, MHz | 2 to 12 | 3.36 to 8.18 | 3.26 to 8.25 | 3.14 to 7.89 |
| jitter-transfer peaking, dB | < 2 | 1.69 | 2.07 | 1.94 |
| bandwidth and peaking with the calibrated count only |  | 3.36 to 8.18, 1.69 | 3.33 to 8.25, 2.07 | 3.42 to 7.89, 1.94 |
| bring-up cases failed of run | 0 | 0 of 10 | 0 of 10 | 0 of 10 |
| KFINE, MHz |  | 4.02 | 7.02 | 2.13 |
| CPU time, s | 900 | 371 | 428 | 386 |

The peaking at slow, 2.07 dB, is over the limit of 2 dB, and it comes from a
case with the calibrated count, not from the forced ones. It read 1.91 dB in
the CI run at 84f2f8d, before the DCO's fit deck drove its bank through the
kit's buffers. The review of the third landing showed that a peaking read from
tone windows of four modulation periods is set by the noise seeds (one
setting at slow read 0.90 to 1.91 dB over seeds 1 to 10), so the row stands
in signoff/pending until the longer windows and the averaged response are
built.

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
unknown output. Of the four planted faults (tests/faults) of this run, band_search_farther
failed 4 logic bench checks, sequencer_state_unreset left 1 unknown output,
and fine_cap_tenth took the lock time to 10 µs at every corner. The fourth,
tdc_sampler_swapped, swaps the inputs of one phase sampler, and its TDC bench
gave 10, 9 and 11 decode errors of 77 at tt, slow and fast
(doc/notes/kfc_tdc-bench.md).

Every bench runs its ngspice processes one after another on the cores that
signoff gives it, one in CI, longest first, so that CI never runs more
simulations than cores. Every bench prints its CPU seconds, and the DCO, loop,
TDC and power benches print their device-iterations, against which the
architecture holds their budgets. CI prints the seconds in a table with its
total and its wall time. The benches of this run took the seconds listed in
the following table.

| bench | plan | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|-------|------|----|------|------|------------|--------------|--------------|
| dco | 8 min | 540 s | 818 s | 937 s | 499 s | 780 s | 711 s |
| loop | 35 min | 1453 s | 1371 s | 1937 s | | | |
| tdc | 5 min | 1419 s | 1275 s | 1444 s | 1280 s | 1204 s | 1346 s |
| power | 3 min | 127 s | | | | | |
| model | 15 min | 371 s | 428 s | 386 s | | | |
| logic | | 154 s (one run, no corner) | | | | | |
| reset | | 0.1 s (one run, no corner) | | | | | |

The benches took 308 CPU minutes and the four faults 86 more, 394 in all,
over the plan's 320 for benches and faults together. The benches finished 48
minutes after the run began on 8 cores, so the specification's 30-minute aim
is missed (signoff/pending, ci-cpu-total), and the whole CI run took 5674 s
of wall time. The bank's buffers and the TDC bench, whose 72 stepped REF
edges each need a divider period of their own, make most of the rise from the
133 CPU minutes of the CI run at 84f2f8d. Seconds follow the machine and its
load (the same benches took 365 CPU minutes in the CI run at 4561bd2), so the
budgets are held as device-iterations.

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
