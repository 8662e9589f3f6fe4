# kelforwardclock

kelforwardclock is an integer-N, phase-domain all-digital PLL on ASAP7
low-threshold FinFETs. It multiplies a 250 MHz reference by an integer
frequency control word (FCW) of 14 to 18 and drives the 3.5 to 4.5 GHz
quadrature forwarded clock of a die-to-die link. The supply is 0.7 V ±5% and
the range −40 to 110 °C. Phase is counted in eighths of a DCO period, and the
fine bank of the ring DCO is dithered by a MASH 1-1-1 clocked at fRF/8. The
design is pre-layout: the analog blocks are hand-written SPICE on the kit's
predictive models, and the loop logic is synthesisable SystemVerilog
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
             +--------------------------------- kfc_core (SystemVerilog) -----------------------+
             | reference domain, 250 MHz: phase decoder, reference accumulator, P+I filter     |
             | divided domain, fRF/8: FIFO read, MASH 1-1-1, fine-bank encoder, cycle counter   |
             +----------------------------------------------------------------------------------+
```

The blocks are listed in the following table.

| block     | file                 | contents                                                            |
|-----------|----------------------|---------------------------------------------------------------------|
| kfc_dco   | analog/kfc_dco.sp    | four-stage pseudo-differential ring, 7-bit coarse and 32-cell fine bank, eight phase buffers |
| kfc_div8  | analog/kfc_div8.sp   | three TSPC toggle stages from ph0, state retimed on ph4             |
| kfc_tdc   | analog/kfc_tdc.sp    | 14 StrongARM samplers on REF: eight phases and the divider state    |
| kfc_iqbuf | analog/kfc_iqbuf.sp  | two inverter chains with 6-bit duty trim, pad-driver input copies   |
| kfc_dcd   | analog/kfc_dcd.sp    | RC duty detector into a chopped StrongARM comparator                |
| kfc_core  | rtl/                 | loop logic                                                          |

## 2. Results

The figures in the following tables come from a run of `.ci/run` on a clean
clone of this project at commit cd5a0f1 (configuration kelforwardclock, kind
models, `signoff run signoff/kelforwardclock.toml`), on the schematic. An
earlier run at commit f18fbe5 gave the same figures apart from CPU time. None comes from a
layout, and no jitter figure is given yet. The corners are tt (0.700 V,
25 °C), slow (ss, 0.665 V, 110 °C, passives +15%) and fast (ff, 0.735 V,
−40 °C, passives −15%).

The DCO bench (benches/dco.py, bench dco) gave the following figures.

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| lowest frequency, all capacitors on, GHz | ≤ 3.5 | 1.863 | 1.106 | 3.175 | 1.858 | 1.103 | 3.168 |
| highest frequency, all off, GHz | ≥ 4.5 | 7.004 | 5.067 | 9.302 | 6.854 | 4.927 | 9.161 |
| smallest band overlap, % | ≥ 25 | 43.3 | 43.3 | 44.5 | 31.9 | 35.2 | 34.1 |
| largest coarse step, fine codes | ≤ 18 | 13.6 | 13.6 | 13.3 | 16.3 | 15.6 | 15.8 |
| drift after a start, ppm (dco_drift) | ≤ 20 | 3.5 | 19.1 | 0.2 | 1.5 | 7.0 | 3.3 |
| drift after a supply ramp, ppm | | 3.5 | 19.1 | 0.2 | 1.5 | 7.0 | 1.4 |
| drift after a coarse MSB step, ppm | | 0.1 | 1.9 | 0.1 | 0.7 | 1.9 | 3.3 |
| KFINE near 4 GHz, MHz | | 3.95 | 6.98 | 2.12 | 3.64 | 6.37 | 1.95 |
| KFINE static / dithered at 500 MHz, MHz | | 3.96 / 3.96 | 6.95 / 6.97 | 2.12 / 2.12 | 3.65 / 3.65 | 6.35 / 6.36 | 1.96 / 1.96 |
| eight-phase start-up | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The slow corner's drift after a supply ramp is the closest margin of the
bench. A 150 ns run of the same deck by hand showed the ring settling with a
time constant of about 5 ns after the ramp, so the 20 to 30 ns window still
holds the tail of the start.

The loop bench (benches/loop.py, bench loop) runs the whole transistor deck
(497 devices) with the logic in d_cosim for 48 reference cycles at FCW 16. It
gave the following figures in the same run.

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| start behind the lock point | planned 63° | 62.5° | 62.8° | 59.7° |
| cycles to settle within one step, e both signs (lock_tt, lock) | ≤ 40 | 8 | 8 | 7 |
| cycles to settle within a quarter step (lock_quarter_step) | ≤ 40 | 24 | 21 | 24 |
| decoded phase off the waveform by more than a step (count) | 0 | 0 | 0 | 0 |
| sign errors (correction_sign) | 0 | 0 | 0 | 0 |
| of which tuning words off the filter | | 0 | 0 | 0 |
| of which frequency moving with the tuning word, 3 cycles later | | 0 | 0 | 0 |
| of which e not 2(PHR − PHV) − 1 | | 0 | 0 | 0 |
| of which e against the waveform's phase error | | 0 | 0 | 0 |
| preset: coarse code, tune, KFINE | | 34, 21.69, 4.05 MHz | 9, 13.61, 6.96 MHz | 88, 15.80, 2.11 MHz |
| ring at the preset codes in the loop run, off the fit | | +19 ppm | +66 ppm | −16 ppm |
| CPU time of the 48-cycle run | | 2192 s | 2124 s | 2293 s |

The loop settles at every corner, and every decoded phase, error and tuning
word is right. The cause of the first loop's miss at tt and slow was the bank
bias of the DCO, which drifted 750 ppm over 200 ns after a start
(doc/notes/kfc_dco-bias-drift.md and doc/notes/loop-preset-offset.md). The
fine bank tunes at its static step also when it is dithered.

The whole transistor run takes 35 to 42 CPU minutes a corner, over the 30
minutes a corner that the specification allows for it, so the lock rows are
planned to move to its two-run route. Run by hand at tt with the fine bank
disconnected (tests/faults/fine_bank_open.patch applied to a copy, presets of
the intact fit), the loop did not settle and the phase error ended at −132
steps, as it must (doc/design_review.rst, section 3). The plot doc/plots/lock_tt.png, made by `make lock`, shows the tt
run of the same CI run.

Every bench prints its CPU seconds. The following table lists them for the
same run, which took 67 minutes of wall time on 8 cores.

| bench | plan | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|-------|------|----|------|------|------------|--------------|--------------|
| dco | 8 min | 1166 s | 1068 s | 1371 s | 1137 s | 1045 s | 1335 s |
| loop | 35 min | 3300 s | 3201 s | 3525 s | | | |

Both benches run over their plan. Together they took 286 CPU minutes, within
the 320 that the plan gives all of CI, but the run at f18fbe5, with the DCO
bench started first and every core oversubscribed, took 331 (76 minutes of
wall time). On a 2-core machine 286 CPU minutes would take about 143 minutes,
over CI's 120 (signoff/pending).

## 3. Use

Two commands serve day to day:

| command     | what it does                                                                       |
|-------------|------------------------------------------------------------------------------------|
| `make lock` | runs the closed loop on transistors at the typical corner and writes doc/plots/lock_tt.png |
| `make test` | builds everything from source, runs the project's tests, then `signoff run` on each configuration in signoff/, as CI does |

The project needs these tools on the PATH: ngspice 45 with d_cosim and its
vlnggen script, Verilator, Python 3 with NumPy, Matplotlib and pytest, GNU
make, and `signoff`, the sign-off command of this machine. `signoff` judges
every row of the specification from the project's benches. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI
prints.

The ASAP7 kit is read from $PDK_ROOT (/opt/pdk/asap7).

## 4. Layout of the repository

| folder    | contents                                                  |
|-----------|-----------------------------------------------------------|
| analog/   | one SPICE subcircuit a block, and kfc_analog.sp above them |
| rtl/      | the loop logic                                            |
| tb/       | the co-simulation wrapper and the logic's testbench       |
| benches/  | sign-off and development benches and their measurement code |
| model/    | the discrete-time loop model                              |
| signoff/  | the configuration, the locked limits and the pending list |
| doc/      | design review, failure notes and plots                    |
| tests/    | tests of the measurement code                             |
