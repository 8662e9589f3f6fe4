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
of the divide-by-8 (kfc_div8), and the logic (kfc_core) decodes the DCO phase
PHV = 64·W + 8·S + P in TDC steps. The reference accumulator adds 8·FCW a
cycle, and the phase error is taken in half steps, e = 2·(PHR − PHV) − 1, so
the loop locks to a slot edge, where e alternates between −1 and +1. A P+I
filter sets the tuning word TW in fine-bank codes with 12 fractional bits. TW
crosses into the divided domain through a four-entry Gray-pointer FIFO, and a
MASH 1-1-1 clocked by div_clk (fRF/8) dithers the 32-cell fine bank with its
fraction. More fine cells lower the frequency, so a positive e lowers TW.

The loop starts from preset codes. At the first reference edge after reset
the accumulator is aligned to the decoded phase plus a preset offset of two
steps, so a start between one and two steps behind the lock point decodes as
e = 3.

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

The logic kfc_core has the ports listed in the following table.

| port | width | function |
|------|-------|----------|
| ref_clk, div_clk, rst_n | 1 | clocks and asynchronous reset |
| tdc_q | 14 | sampler outputs, registered on the falling edge of ref_clk |
| fcw | 6 | frequency control word |
| preset_coarse, preset_tune | 7, 18 | start codes; TW has 12 fractional bits |
| alpha_mant, alpha_shift, rho_mant, rho_shift | 3, 4, 3, 4 | filter gains, mantissa·2^−shift fine codes per half step |
| phase_offset | 4 | alignment offset in TDC steps |
| coarse, fine | 7, 32 | bank controls |
| phase_error, tune_word, phv, phr, cycle | 8, 18, 16, 16, 16 | observation |

## 4. Performance

The closed loop on transistors was run by the loop bench in CI at tt, slow and
fast (schematic, 497 devices, FCW 16, 48 reference cycles from about 63°
behind the lock point). It settled within one TDC step in 8 cycles at tt,
8 at slow and 7 at fast, and within a quarter step in 24, 21 and
24 cycles. The decoded phase matched the waveform in every cycle,
every tuning word followed the filter, and no correction went against the
phase error. The figures of each corner are in the README, section 2.

The DCO covers 3.5 to 4.5 GHz at all three corners with wire loads single and
doubled, with adjacent bands overlapping by at least 31.9% and a coarse step
of at most 16.3 fine codes. At fixed codes its frequency holds within 19.1 ppm
between 20 and 60 ns after a start (slow corner, supply ramp). The fine step
KFINE near 4 GHz is 3.95 MHz at tt, 6.98 MHz at slow and 2.12 MHz at fast, the
same within 0.3% when the bank is dithered at 500 MHz. These figures come from
the DCO bench on the schematic in the same CI run. The tuning word is held
between 3.0 and 28.0 fine codes, where the MASH's swing of −3 to +4 fits the
32-cell bank.

## 5. Block figures

The block figures in the following table come from the development decks in
benches/ on the schematic, as run while the blocks were designed. They are
not sign-off benches and are not rerun by CI.

| block | figure | tt | slow | fast | deck |
|-------|--------|----|------|------|------|
| kfc_div8 | carry ripple at 4.5 GHz, wire 1 / 2 | 31.3 / 35.8 ps | 41.9 / 50.5 ps | 24.0 / 26.0 ps | div8_dev.sp |
| kfc_div8 | retime delay at 4.5 GHz, wire 1 | 18.5 ps | 26.4 ps | 13.5 ps | div8_dev.sp |
| kfc_tdc | sampling delay after the REF edge | 14.9 ps | 21.2 ps | 10.4 ps | tdc_dev.sp |
| kfc_tdc | worst resolve time | 248 ps | 267 ps | 135 ps | tdc_dev.sp |
| kfc_iqbuf | duty at code 32, 4.5 GHz | 49.7% | 50.0% | 49.6% | iqbuf_dev.sp |
| kfc_iqbuf | duty at codes 0 / 63, 4.5 GHz | 36.5 / 61.3% | 36.2 / 62.2% | 36.7 / 60.9% | iqbuf_dev.sp |
| kfc_dcd | error after chopping, 4.5 GHz | −0.18% | −0.27% | −0.13% | dcd_dev.sp |
| kfc_dcd | settling after a 0.4% step | 7.1 ns | 8.6 ns | 5.1 ns | dcd_dev.sp |

## 6. Verification status

Every row of the specification is judged by `signoff run` on
signoff/kelforwardclock.toml. The rows that are not met or not built yet are
listed with their reasons in signoff/pending, which CI prints. Random jitter,
the duty cycle after trim, the I/Q spacing over mismatch, power, the model's
rows, the logic bench and the flow are not built yet.
