# kelforwardclock datasheet

## 1. Description

kelforwardclock is an integer-N phase-domain ADPLL that makes the 3.5 to
4.5 GHz I/Q forwarded clock of a die-to-die link from a 250 MHz reference
with an FCW of 14 to 18. It is built on the ASAP7 predictive FinFET kit with
low-threshold devices and runs from 0.7 V ±5% over −40 to 110 °C. The design
is pre-layout. Every figure below says which run made it and whether it comes
from the schematic or from the model. No figure comes from a layout.

## 2. Operation

A four-stage pseudo-differential ring (kfc_dco) gives eight phases, one TDC
step apart. At each reference edge, kfc_tdc samples the phases and the state
of the divide-by-8 (kfc_div8), and the logic decodes the DCO phase
PHV = 64·W + 8·S + P in TDC steps. The reference accumulator adds 8·FCW a
cycle, and the phase error is taken in half steps, e = 2·(PHR − PHV) − 1, so
the loop locks to a slot edge, where e alternates between −1 and +1. A P+I
filter sets the tuning word TW in fine-bank codes with 12 fractional bits,
held between 3.0 and 28.0 codes. The decoded phase is registered on the
rising reference edge after the TDC capture, and the error and the filter take
the following whole cycle, so the loop delay from a sample to the fine bank is
about 3.85 reference cycles. The gains are designed on the discrete-time loop
with that delay for 4 MHz at ζ = 1.5. TW crosses into the divided domain through a
four-entry Gray-pointer FIFO, and a MASH 1-1-1 clocked by div_clk (fRF/8)
dithers the 32-cell fine bank with its fraction. More fine cells lower the
frequency, so a positive e lowers TW.

After reset the sequencer of kfc_top starts the DCO at coarse code 64, rejects
an FCW outside 14 to 18, finds the band by a binary search of frequency counts
at fine code 16 and keeps the nearer of the chosen band and its neighbour. It
then measures KFINE from 32-cycle counts at fine codes 4 and 28 and the band
steps of the transitions on both sides of the chosen band, sets the gains from
a table made on the discrete-time loop model, and presets the integrator by
interpolating the two counts in period. The loop closes six cycles later,
once the preset has reached the bank. Lock is asserted after 32 cycles with
|e| ≤ 1. A KFINE count under 16 TDC steps, or a third acquisition time-out of
256 cycles in a row, ends in the failed state with ERROR bit 4 set. The loop
keeps the acquisition gains in lock. LOCKCFG can lower the weight of e = ±1,
but a weight of one half drops the bandwidth under 2 MHz at 0.6 step of
phase modulation (model, section 6.5 of model/README.md). When
the fine code stays beyond 6 or 26 for 16 cycles, the coarse code steps toward
the middle and the integrator is preloaded by that transition's band step,
both through the FIFO in one word, and both bank codes leave the divided
domain on the same div_clk edge. A transition not yet crossed takes the
calibrated step of its own parity, and each step is learned after its first
crossing for the 24 transitions on either side of the calibrated band. A reference watchdog on div_clk clears lock and flags the
reference lost after 64 divided cycles without a reference toggle. The duty
trim runs two interleaved 6-bit searches for each output, one with the
comparator straight and one swapped, and programs their mean.

## 3. Interfaces

The analog top level kfc_analog has the ports listed in the following table.

| port | direction | function |
|------|-----------|----------|
| vdd, vss | supply | 0.7 V supply |
| en | in | DCO enable |
| ref | in | reference clock at the samplers |
| c[6:0] | in | coarse bank, binary |
| f[31:0] | in | fine bank, thermometer |
| ti[5:0], tq[5:0] | in | duty trim of I and Q, code 32 untrimmed |
| cmp_clk, chop | in | detector comparator clock and input swap |
| q[13:0] | out | samples: phases (0 to 7), st (8 to 10), sr (11 to 13) |
| div_clk | out | divided clock, fRF/8 |
| clk_i, clk_q | out | forwarded clocks |
| cmp_i, cmp_q | out | detector decisions |

The IP's supply must meet the requirement listed in the following table.
Every bench that runs the loop, the TDC or the power feeds the blocks through
this network, so that the kickback of the samplers and the REF buffer on each
REF edge reaches the ring as it will on the die. The DCO bench feeds its ring
from an ideal source.

| item | requirement | network in the benches |
|------|-------------|------------------------|
| source resistance from the board to vdd, grid and bumps included | at most 1 Ω | 1 Ω × rspread |
| decoupling on vdd at the blocks | at least 50 pF | 50 pF × cspread |
| bank controls c[6:0], f[31:0] | each from the flow's buffer (BUFx2_ASAP7_75t_R) over at most 0.15 fF × wire | the kit's BUFx2 from its netlist, on the logic's supply |

The logic top kfc_top has the ports listed in the following table.

| port | width | function |
|------|-------|----------|
| ref_clk, div_clk, rst_n | 1 | clocks and asynchronous reset |
| tdc_q | 14 | sampler outputs, registered on the falling edge of ref_clk |
| cmp_i, cmp_q | 1 | duty detector decisions |
| bus_write, bus_addr, bus_wdata | 1, 4, 16 | register writes on ref_clk |
| bus_rdata | 16 | register read, combinational from bus_addr |
| coarse, fine | 7, 32 | bank controls |
| trim_i, trim_q | 6, 6 | duty trim codes |
| cmp_clk, chop | 1 | detector comparator clock and input swap |
| lock, loss_of_lock, ref_lost | 1 | status |

The registers take writes only after the reference domain leaves reset, two
div_clk edges and then two ref_clk edges after rst_n rises, so only with the
DCO running; a write on the ref_clk edge of that release or before it is lost
without a flag, and the sequencer then starts by itself with the reset values,
CTRL enabled and FCW 16. The registers are listed in the following table.

| address | name | contents | reset |
|---------|------|----------|-------|
| 0 | CTRL | 0 enable, 1 start (reads 0), 2 manual, 3 trim enable, 4 hold gains, 5 hop enable | 0x29 |
| 1 | FCW | 5:0 frequency control word | 16 |
| 2 | STATUS | 0 lock, 1 loss of lock, 2 reference lost, 3 trim done, 7:4 sequencer state | |
| 3 | ERROR | sticky, cleared by writing 1: 0 band above, 1 band below, 2 trim failed, 3 reference lost, 4 calibration failed | 0 |
| 4 | COARSE | 6:0 band in use, written in manual mode | |
| 5 | TUNE | tuning word bits 17:2, written as the manual preset | |
| 6 | GAIN | 2:0 α mantissa, 6:3 α shift, 9:7 ρ mantissa, 13:10 ρ shift | 0x29AF |
| 7 | KFINE | count difference between fine codes 4 and 28 over 32 cycles, TDC steps | |
| 8 | TRIM | 5:0 I code, 11:6 Q code | 32, 32 |
| 9 | LOCKCFG | 3:0 lock window, 9:4 lock count, 13:10 right shift of the gains for e = ±1 | 1, 32, 0 |
| 10 | PHSTEP | 7:0 signed one-time reference phase step, TDC steps | |

The sequencer states read in STATUS are listed in the following table.

| code | state | code | state |
|------|-------|------|-------|
| 0 | off | 7 | loop closed, acquiring |
| 1 | start, 16 cycles at coarse 64 | 8 | locked |
| 2 | FCW check and binary search | 9 | band hop |
| 3 | nearer-band count | 10 | manual codes |
| 4 | reach check at the range ends | 11 | failed |
| 5 | KFINE counts | 12 | reference lost |
| 6 | preset, band step and gains | | |

The C bring-up code (sw/kfc_bringup.c) drives these registers. It returns 0
on lock, −1 for band above, −2 for band below, −3 for a failed trim, −4 for
reference lost, −5 when STATUS shows no result within 12 µs, −6 for a bus
fault and −7 for calibration failed.

## 4. Performance

The figures of this section are listed with their runs in the README,
section 2. They come from the schematic or from the model fitted to schematic
runs, as each sentence says, and none from a layout.

The DCO covers 3.5 to 4.5 GHz at all three corners with wire loads single and
doubled, with adjacent bands overlapping by at least 33.3% and a coarse step
of at most 16.0 fine codes. At fixed codes its frequency holds within 5.5 ppm
between 20 and 60 ns after a start (slow corner, wire 2, supply ramp), and
within 6.1 ppm at the slow-and-cold crossing (ss, 0.665 V, −40 °C, passives
+15%, wire 2). The fine step KFINE near 4 GHz is 3.97 MHz at tt, 7.00 MHz at
slow and 2.13 MHz at fast. Every bank bit is driven by the kit's buffer in
these runs (DCO bench, schematic, CI run at 4561bd2). The divider counts cleanly down to
0.75 GHz, the bottom of the bench's list, at every corner and wire load, and
at ff, 110 °C and 0.665 V by hand. With the bank dithered at 500 MHz the
step at slow is 6.965 MHz against 6.946 MHz static (`make dco-dither`,
schematic, commit d8f9ced).

On the model fitted at each corner, the sequencer raises the lock flag 1.22 to
1.31 µs after reset release (worst of FCW 14 to 18 over noise seeds 1 to 20,
1.29 µs at the slow corner), within the 2 µs of the specification and over
the plan's 1.0 µs budget. The
loop keeps its acquisition gains in lock. With the DCO's estimated phase noise
in the model, phase modulation of the reference by 0.3, 0.6, 1, 1.5, 2 and 3
TDC steps over noise seeds 1 to 3, and the KFINE count of the calibration also
forced 2 steps high and low, the bandwidth lies between 3.14 and 8.25 MHz
over FCW 14 to 18 and the three corners, with 1.69, 2.07 and 1.94 dB of
peaking at tt, slow and fast (model bench, model fitted to schematic runs with
the bank's buffers in the DCO deck, CI run at 4561bd2). The 2.07 dB at slow
is over the specification's 2 dB. It is read from tone windows of four
modulation periods, which the review of the third landing showed to be set by
noise, and it stands in signoff/pending until the longer windows and the
response averaged over the seeds are built. The DCO noise is
estimated at the slow corner only, and tt and fast run with that estimate,
which is 3.5 and 6.9 dB above their own. The bring-up code locks at each
corner and returns its error codes for FCW 13 and 19, a dead fine bank, three
acquisition time-outs, a failed band search and a stopped reference. The
random jitter at the slow corner is estimated at 3.03 ps rms from 10 kHz to
125 MHz, the worst of FCW 14 to 18, at FCW 14 (limit 5 ps, stretch 4 ps; same
run). The estimate rests on the DCO's noise
from transistor .noise and impulse sensitivity (−94.8 dBc/Hz at 1 MHz from
4 GHz) and on the TDC and MASH terms of the multi-rate noise budget, and it
leaves out resistor and supply noise. doc/plots/phase_noise.png shows the
phase noise by source at FCW 14.

The closed loop was run by the loop bench in CI (commit 4561bd2) as the two
runs that the specification allows, at FCW 16, with the decoded phase
registered on the rising reference edge, the bank's bits through the kit's
buffer and the IP behind its supply network. The settling run, on the DCO and
divider models fitted at the corner, settled within one TDC step in 7, 7 and 7
cycles and within a quarter step in 18, 23 and 21 cycles at tt, slow and
fast (model). The transistor run, started in lock with REF moved by one step,
decoded every phase as the waveform at the swept threshold gave it, and the
ring slowed by 927, 836 and 857 kHz after the move, against noise floors of
53, 24 and 44 kHz, so every correction had the right sign. The loop delay from
a sample to the fine bank measured 4.00, 3.58 and 3.98 cycles. The DCO phase
followed the step twin's within 13.32, 1.57 and 0.78% of the step
(schematic against model, the twin at the transistor ring's frequency over
the compared cycles). These are gear figures; a run at tt with trap met the
same rows on an earlier tree (doc/notes/loop-gear-and-trap.md).

The TDC decodes every REF position of its bench without error at every corner
and wire load: REF stepped by 2 ps over ±8 ps about each slot edge in the DCO
period that holds the divider's 7 to 0 carry, the RTL decoder deciding each
sample. Its aperture is at most 2.04 ps, a bound set by the 2 ps step, and
its samplers settle within 0.327 ns of REF. At a static code the ring runs
3.9, 2.2 and 4.3 ppm slower in the REF-high halves than in the REF-low halves
at tt, slow and fast, and at most 3.4 ppm with the wire loads doubled (limit
50 ppm). The review of the third landing measured +18.6 ppm on the loop
deck held in reset with an ideal supply. The TDC bench's deck differs from it
in its supply network and in copies of the I/Q buffer's inputs in place of
kfc_iqbuf and kfc_dcd, and the difference has not been traced. These figures carry the IP's supply network and the
bank's buffers (TDC bench, schematic, CI run at 4561bd2).

With the ring at 4.530 GHz at tt, the analog blocks draw
4.076 mW from the board through the supply network, against the
specification's 32 mW: kfc_dco 3.939 mW, kfc_div8 0.012 mW,
kfc_tdc 0.023 mW, kfc_iqbuf 0.060 mW for both chains and
kfc_dcd 0.008 mW with the detector clocked as in the trim (power bench,
schematic, same run). The logic's power is not included, because the flow is
not built yet.

## 5. Block figures

The block figures in the following table come from the development decks in
benches/ on the schematic, as run while the blocks were designed. They are
not sign-off benches and are not rerun by CI. The phase duty comes from
benches/dco_duty_dev.sp at 4b22208 on the phase buffers of this design, the
divider's ripple from `benches/div8_check.py --run --freq 4.5` at fc1a143 with
the keepers (slow only; tt and fast are the divider of 8c7f52b without them),
its lowest working frequency from the DCO bench's divider sweep at fc1a143,
the detector figures from benches/dcd_dev.sp at 565a1b5 with the output latch,
and the other rows from the runs that designed the earlier blocks.

| block | figure | tt | slow | fast | deck |
|-------|--------|----|------|------|------|
| kfc_dco | duty of ph0 to ph7 near 4.3 GHz | 53.2% | 53.1% | 53.0% | dco_duty_dev.sp |
| kfc_div8 | carry ripple at 4.5 GHz, wire 1 / 2 | 31.7 / 36.9 ps (no keepers) | 45.5 / 55.3 ps | 24.2 / 26.5 ps (no keepers) | div8_dev.sp |
| kfc_div8 | retime delay at 4.5 GHz, wire 1, no keepers | 18.9 ps | 27.2 ps | 13.6 ps | div8_dev.sp |
| kfc_div8 | lowest working frequency of the sweep's list, also at ff, 110 °C, 0.665 V | 0.75 GHz | 0.75 GHz | 0.75 GHz | div8_low.sp |
| kfc_tdc | q valid after the REF edge | 47.5 ps | 66.8 ps | 33.0 ps | tdc_dev.sp |
| kfc_tdc | slowest resolve time in the threshold search | 237 ps | 240 ps | 125 ps | tdc_dev.sp |
| kfc_tdc | REF-high against REF-low ring frequency | +0.2 ppm | +2.5 ppm | −0.5 ppm | tdc_load.sp |
| kfc_iqbuf | duty at code 32, 4.5 GHz | 49.7% | 50.0% | 49.6% | iqbuf_dev.sp |
| kfc_iqbuf | duty at codes 0 / 63, 4.5 GHz | 36.5 / 61.3% | 36.2 / 62.2% | 36.7 / 60.9% | iqbuf_dev.sp |
| kfc_iqbuf | untrimmed I/Q spacing, worst of seeds 1 to 8, 3.5 / 4.5 GHz | | 2.34 / 2.34 ps | | iqbuf_sweep.py |
| kfc_dcd | error after chopping without mismatch, from the filter | −0.13% | −0.22% | −0.07% | dcd_dev.sp |
| kfc_dcd | settling after a 0.4% step | 6.8 ns | 8.6 ns | 5.1 ns | dcd_dev.sp |
| kfc_dcd | decision / precharge time, decision held through precharge | 44 / 13 ps, 4 of 4 | 60 / 18 ps, 4 of 4 | 30 / 10 ps, 4 of 4 | dcd_dev.sp |

The phase outputs keep 3% of duty error from the ring's starved rail, and the
detector's comparator is a single 2-fin pair. A latch on the phase outputs
left the loop's transistor deck without an operating point at slow on the
tree of that time, and a comparator of parallel instances stopped it at
slow and fast, so both stand in signoff/pending with their figures. The review
of the third landing ran the loop's transistor deck at slow with the latch on
the present divider with keepers and found its operating point by source
stepping; the
latch is not restored yet. The untrimmed I/Q spacing above drives ph0 and ph2
from ideal sources; with the ring, its phase buffers and kfc_iqbuf all drawn
the review measured up to 5.17 ps at slow (signoff/pending). The divider
carries keepers and counts
down to 0.75 GHz at ff, 110 °C and 0.665 V, and the detector holds its
decision in an output latch.

## 6. Verification status

Every row of the specification is judged by `signoff run` on
signoff/kelforwardclock.toml. The rows that are not met or not built yet are
listed with their reasons in signoff/pending, which CI prints. The duty cycle
after trim and the I/Q spacing over mismatch on transistors and the flow are
not built yet. Of the findings of the review of the third landing, the TDC's
load measured through the dither correction, the fit deck's TDC stand-in, the
ideal bank drivers and supply and the drift at the slow-and-cold crossing
(W2, W3, W5, W18) are fixed, and the others stand in signoff/pending. The
DCO, loop, TDC and power benches are over their budgets in device-iterations,
and those counts stand in signoff/pending too.

The duty trim has run on transistors only in its development deck (`make
duty-dev CORNER=slow`, schematic, trim logic in d_cosim, every device of
kfc_iqbuf and kfc_dcd with a 15 mV sigma threshold draw). With the detector's
output latch, over seeds 1 to 8, it left −0.921% at worst at a native duty of
50% and −2.370% at the phases' own 53%, beyond the specification's 1%,
because the 3% of native error pushes the wider seeds into the trim's
non-linear upper end (doc/notes/duty-dev-deck.md, section 3.4).
