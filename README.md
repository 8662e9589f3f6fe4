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

The figures in the following tables come from the CI run of `signoff run
signoff/kelforwardclock.toml` on the schematic (configuration
kelforwardclock, kind models). None comes from a layout, and no jitter figure
is given yet. The corners are tt (0.700 V, 25 °C), slow (ss, 0.665 V, 110 °C,
passives +15%) and fast (ff, 0.735 V, −40 °C, passives −15%).

The DCO bench (benches/dco.py, bench dco) gave the following figures.

| figure | limit | tt | slow | fast | tt, wire 2 | slow, wire 2 | fast, wire 2 |
|--------|-------|----|------|------|------------|--------------|--------------|
| lowest frequency, all capacitors on | ≤ 3.5 GHz | 1.863 | 1.106 | 3.175 | 1.858 | 1.102 | 3.168 |
| highest frequency, all off | ≥ 4.5 GHz | 7.003 | 5.065 | 9.301 | 6.853 | 4.925 | 9.161 |
| smallest band overlap | ≥ 25% | 45.1 | 45.2 | 44.9 | 31.9 | 34.9 | 33.9 |
| largest coarse step, fine codes | ≤ 18 | 13.2 | 13.1 | 13.2 | 16.3 | 15.6 | 15.9 |
| KFINE near 4 GHz, MHz | | 4.05 | 6.98 | 2.12 | 3.65 | 6.39 | 1.96 |
| eight-phase start-up | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The loop bench (benches/loop.py, bench loop) runs the whole transistor deck
(497 devices) with the logic in d_cosim for 48 reference cycles at FCW 16. It
gave the following figures in the same CI run.

| figure | limit | tt | slow | fast |
|--------|-------|----|------|------|
| start behind the lock point | planned 63° | 62.6° | 59.1° | 59.8° |
| cycles to settle within one step, e both signs (lock_tt, lock) | ≤ 40 | not settled (49) | not settled (49) | 8 |
| cycles to settle within a quarter step | ≤ 40 | not settled (49) | not settled (49) | 21 |
| decoded phase off the waveform by more than a step (count) | 0 | 0 | 0 | 0 |
| tuning words off the filter / frequency against the tuning word (correction_sign) | 0 | 0 / 2 | 0 / 0 | 0 / 3 |
| preset: coarse code, tune, KFINE | | 34, 21.05, 4.04 MHz | 9, 12.83, 6.95 MHz | 88, 15.61, 2.11 MHz |
| CPU time of the 48-cycle run | | 2723 s | 2662 s | 2934 s |

The loop locks at fast but not yet at tt and slow. Every decoded error and
tuning word is right, but once the MASH dithers the fine bank the ring tunes
at about a third of its static fine step, so it runs off the fitted preset by
more than the proportional step can take up in 48 cycles
(doc/notes/loop-preset-offset.md).
These rows stand in signoff/pending. The CPU time of one whole transistor run
is over the 30 minutes a corner that the specification allows, so the corners
are planned to move to its two-run route. Run by hand at tt with the fine bank
disconnected (tests/faults/fine_bank_open.patch), the loop did not settle
either, as it must. Run by hand at tt with the preset set to 21.4 codes, where
the first run's in-loop frequencies cross 4 GHz, the same bench settled in 11
cycles (27 within a quarter step). The plot doc/plots/lock_tt.png, made by
`make lock`, shows the CI run at tt.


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
