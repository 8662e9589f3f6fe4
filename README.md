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
| kfc_div8  | analog/kfc_div8.sp   | three TSPC toggle stages from ph0, state retimed on ph4             |
| kfc_tdc   | analog/kfc_tdc.sp    | 14 sense-amplifier flip-flops on REF behind input inverters: eight phases and the divider state |
| kfc_iqbuf | analog/kfc_iqbuf.sp  | two inverter chains with 6-bit duty trim, pad-driver input copies   |
| kfc_dcd   | analog/kfc_dcd.sp    | RC duty detector into a chopped StrongARM comparator                |
| kfc_top   | rtl/                 | loop logic, sequencer, watchdog, duty trim and register block (kfc_core is its loop datapath) |
| models    | model/               | real-number SystemVerilog models of kfc_dco, kfc_div8 and kfc_tdc, the noise budget |
| bring-up  | sw/                  | C bring-up code on the registers                                    |

## 2. Results

The corners are tt (0.700 V, 25 °C), slow (ss, 0.665 V, 110 °C, passives
+15%) and fast (ff, 0.735 V, −40 °C, passives −15%). No figure comes from a
layout. Each table names the run that made it.

The DCO bench (benches/dco.py, bench dco) gave the following figures in the
run of `.ci/run` on a clean clone at commit f9c3455 (schematic). Each phase is
loaded by the TDC's input inverter, as in kfc_tdc.

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| lowest frequency, all capacitors on, GHz | ≤ 3.5 | 1.863 | 1.106 | 3.175 | 1.858 | 1.103 | 3.168 |
| highest frequency, all off, GHz | ≥ 4.5 | 7.004 | 5.067 | 9.302 | 6.854 | 4.927 | 9.162 |
| smallest band overlap, % | ≥ 25 | 43.2 | 43.3 | 44.5 | 31.8 | 35.2 | 34.4 |
| largest coarse step, fine codes | ≤ 18 | 13.6 | 13.6 | 13.3 | 16.4 | 15.6 | 15.8 |
| drift after a start, ppm (dco_drift) | ≤ 20 | 2.2 | 16.7 | 0.3 | 0.4 | 10.1 | 3.4 |
| drift after a supply ramp, ppm | | 2.2 | 16.7 | 0.1 | 0.0 | 10.1 | 3.4 |
| drift after a coarse MSB step, ppm | | 0.2 | 1.8 | 0.3 | 0.4 | 1.6 | 1.6 |
| KFINE near 4 GHz, MHz | | 3.96 | 6.98 | 2.12 | 3.64 | 6.38 | 1.96 |
| KFINE static / dithered at 500 MHz, MHz | | 3.96 / 3.96 | 6.95 / 6.97 | 2.12 / 2.12 | 3.65 / 3.65 | 6.34 / 6.36 | 1.96 / 1.96 |
| eight-phase start-up | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The slow corner's drift after a supply ramp is the closest margin of the
bench. A 150 ns run of the same deck by hand showed the ring settling with a
time constant of about 5 ns after the ramp, so the 20 to 30 ns window still
holds the tail of the start.

The loop bench (benches/loop.py, bench loop) makes the two runs that stand
in for the whole transistor loop at FCW 16. The settling run has the DCO and
the divider as behavioural models fitted at the corner and the TDC as its
fitted model (model), and starts 56° behind the lock point. The transistor
run has every block on transistors (637 devices, schematic), starts in lock,
and moves REF by one TDC step after five cycles. The logic is in d_cosim in
both. The figures come from the run of `.ci/run` on a clean clone at commit
f9c3455.

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| cycles to settle within one step, e both signs (settling run; lock_tt, lock) | ≤ 40 | 6 | 6 | 6 |
| cycles to settle within a quarter step (settling run; lock_quarter_step) | ≤ 40 | 23 | 28 | 20 |
| decoded phase off the waveform by more than a step (transistor run; count) | 0 | 0 | 0 | 0 |
| corrections of the wrong sign (transistor run; correction_sign) | 0 | 0 | 0 | 0 |
| response windows judged in the sign check | | 3 | 0 | 5 |
| largest gap from the step twin, % of the step (model_agreement) | ≤ 20 | 0.55 | 1.93 | 10.45 |
| ring in REF-high against REF-low halves, ppm (tdc_load) | ≤ 50 | 13.8 | 26.2 | 26.6 |
| ring at the preset word, off the fit, ppm | | +1.6 | −38.0 | +3.5 |
| TDC threshold from the sweep, ps | | 7.65 | 8.59 | 6.50 |
| CPU time of the transistor run / whole bench, s | 1500 / 2100 | 1752 / 3606 | 1683 / 3430 | 1858 / 3783 |

The preset fit runs the loop deck with the logic out of reset at zero gains and
the fine word at a half code, and times two whole repeats of the MASH pattern
from 20 ns. The ring's offset at the preset word is referred to the preset
through the bank's applied mean code (doc/notes/loop-preset-offset.md). The
step twin starts its MASH in the transistor run's state, read from the bank's
code, so that both runs carry the same dither. Before that it missed by 19.4%
and 13.0% of the step at tt and fast in the CI run at 1c5b59a, and by 20.1% at
slow in a run of the bench (doc/notes/loop-twin-mash-phase.md). The response
part of the sign check took no window at slow, because with alpha at 0.125 no
three-cycle mean of the tuning word moved by the 0.3 codes that a window needs,
so the sign rests there on the filter, formula and phase checks. The plot
doc/plots/lock_tt.png shows both runs at tt from the CI run.

The model bench (benches/model.py, bench model) measures the blocks at the
corner, writes the fit of the real-number models and runs the logic on them in
Verilator. Bandwidth and peaking are the worst over FCW 14 to 18, modulation
of 0.3 and 3 steps, and the KFINE count as calibrated and forced 2 steps high
and low, with the DCO's estimated phase noise in the model (the slow corner's
estimate at every corner). Its figures come from the model fitted to
schematic runs, in the CI run at commit f9c3455.

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| lock flag after reset release, worst of FCW 14 to 18, µs (lock_time) | ≤ 2 | 1.67 | 1.81 | 1.31 |
| bandwidth, lowest and highest, MHz | 2 to 12 | 3.00 to 3.86 | 2.99 to 3.93 | 2.91 to 3.66 |
| jitter-transfer peaking, dB | < 2 | 1.74 | 1.70 | 1.72 |
| bandwidth and peaking with the calibrated count only | | 3.05 to 3.84, 1.74 | 3.01 to 3.51, 1.68 | 3.06 to 3.51, 1.53 |
| bring-up cases failed of run | 0 | 0 of 6 | 0 of 6 | 0 of 6 |
| KFINE, MHz | | 4.01 | 7.01 | 2.12 |
| CPU time, s | | 633 | 837 | 658 |

The random jitter at the slow corner, 10 kHz to 125 MHz, is estimated at
1.41 ps rms at FCW 14 (limit 5 ps, stretch 4 ps). The estimate combines the
DCO's phase noise from transistor .noise at 32 bias points and its impulse
sensitivity from 47 charge kicks (−94.5 dBc/Hz at 1 MHz from 4 GHz, 1/f³
corner 76 kHz), the TDC term from a time-domain run of the quantized loop and
the MASH term of the multi-rate model with its aliasing. It is an estimate, and
it leaves out resistor and supply noise (doc/notes/model-dco-noise-estimate.md).
The budget's check on the published example agrees with its own time-domain
simulation within 0.72 dB and differs from the LTI prediction by 5.8 to 6.5 dB
below 30 kHz (doc/plots/noise_example.png, model).

The logic bench (benches/logic.py, bench logic) closes the loops of kfc_top
around the fitted models of the three corners. In the same CI run it passed all 82
checks, among them lock at FCW 14 to 18 on each fit, FCW 13
and 19 rejected, a calibration that cannot succeed, a duty trim with ±30 mV
comparator offsets, a stopped reference and a temperature ramp from −40 to
110 °C with 13 band hops and no loss of lock. The largest phase excursion in a
hop was 9.0 TDC steps, on the first crossing of a transition whose step differs
from the calibrated one. The Icarus reset test (bench reset) found no unknown
output.

Every bench prints its CPU seconds. The following table lists them for the
CI run at f9c3455, which took about 95 minutes of wall time on 8 cores.

| bench | plan | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|-------|------|----|------|------|------------|--------------|--------------|
| dco | 8 min | 1792 s | 1676 s | 2160 s | 1751 s | 1611 s | 2071 s |
| loop | 35 min | 3606 s | 3430 s | 3783 s | | | |
| model | 15 min | 633 s | 837 s | 658 s | | | |
| logic | | 331 s (one run, no corner) | | | | | |
| reset | | 0.1 s (one run, no corner) | | | | | |

The benches printed 406 CPU minutes before the planted faults, over the plan's
320 minutes for benches and faults together. Each bench takes 20 to 40% more
CPU time in CI, where all of them run at once, than it takes alone (the DCO
bench took 1199 to 1652 s a run at 1c5b59a and 965 s at slow alone with a
quieter machine). The loop bench is over its 35 minutes and the DCO bench over
its 8 at every corner (signoff/pending). The 30-minute aim is missed.


## 3. Use

Two commands serve day to day:

| command          | what it does                                                                       |
|------------------|------------------------------------------------------------------------------------|
| `make lock`      | runs the loop bench's two runs at the typical corner and writes doc/plots/lock_tt.png |
| `make test`      | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/, as CI does |
| `make lock-full` | runs the whole 48-cycle transistor loop at the typical corner (not part of CI)      |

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
