# DCO phase noise estimate

## 1. Design

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise of kfc_dco is an estimate built from two kinds of schematic simulation. One transient with small charge kicks gives the impulse sensitivity function (ISF) of each kicked node, and .noise at bias points taken through one cycle gives the noise of each device. model/dco_noise.py runs both at fixed codes and combines them, and its figures are the DCO input of the noise budget (model/noise_budget.py). Every figure in this note is an estimate of the schematic at the slow corner (SS, 0.665 V, 110 °C, passives +15%) with coarse code 9 and fine code 14, where the ring runs at 4.00 GHz.

### 1.1 Impulse sensitivity

benches/dco_isf.sp runs the DCO with its clocked phase loads, as in the drift deck, for 31 ns at a 2 ps maximum step. The script adds transconductors to a copy of the netlist, driven from global nodes, so that the kicks add no load. Each kick is a 3 ps current pulse, and its charge and centre are taken from the run's own samples. The kicks are listed in the following table.

| node | kicks | charge | guard after the kick |
| --- | --- | --- | --- |
| ring0 | 22, plus a single and a doubled kick 3 periods apart | 2 fC (4 fC doubled) | 1 period |
| vring | 6 | 8 fC | 1 period |
| coarse switch pair (mid0 to mid4 of the highest closed coarse cell) | 6 | 2 fC | 1 period |
| fine switch pair (mid0 to mid4 of XF0) | 5 | 0.5 fC | 1 period |
| ph0 | 3 | 0.5 fC | 1 period |
| enb | 3, after all other kicks | 0.5 fC | 6 periods |

The 16 mid-level crossings of the eight ring nodes are fitted together with one cubic spline for the drift (knots every 4 ns) and one step at each kick. Crossings inside a kick's guard are left out. The step in time, turned into phase and divided by the charge, is the sensitivity at the kick's phase, which is counted in cycles from the rising crossing of ring0. Positive charge into ring0 on its rising edge advances the phase, so the ISF is positive there. A ring node other than ring0 uses the ring0 ISF shifted by its lag, which is measured from the crossings. A hand run of the same deck with the ring kicks moved to ring4 supports this. It gave an ISF rms of 0.00364 rad/fC and a mean of 0.00064 rad/fC against 0.00360 and 0.00062 for ring0, and its samples lay within 0.0008 rad/fC of the shifted ring0 curve. Each ISF is interpolated linearly around the cycle, and vring and enb are folded onto an eighth of a cycle because every stage loads them alike.

The ISF is given in rad/fC. The normalised Gamma uses q_max = I_DD/(8·f0), the supply charge for one node transition, which includes the bias divider and the buffers and so overstates q_max slightly.

### 1.2 Device noise

benches/dco_noise_bias.sp holds one copy of each device type (NFN0, NFP0, NXN0, NXP0, NHEAD, NEN, NBN0, NBP0, NS0 of every coarse cell and of XF0). Its terminals are held by sources at the voltages of the kick run at one of 32 instants spread evenly over the last whole cycle before the first kick. Each drain returns into its own sense node, which a 1000 S transconductor ties to ground, and one .noise analysis (1 kHz to 10 GHz, KLU off) is run for each sense node. Each spectrum is fitted as W + K/f in relative error.

### 1.3 Combination

A device's channel noise current flows from drain to source, so its ISF is the ISF of its source node less that of its drain node. The eight copies of a ring device are the kicked copy rotated by eighths of a cycle, and so are the four switches of a bank cell. For a device with ISF h(x) in rad/C, white density W(x) and flicker coefficient K(x), both sampled at the 32 instants,

    L(f) = n · mean(h² W) / (2 (2π f)²) + n · mean(h √K)² / (2 (2π)² f³)

where n is the count of copies. The flicker term assumes that one device's flicker noise is a single slow fluctuation scaled by √K(x) over the cycle. The 1/f³ corner is the ratio of the summed flicker and white coefficients.

## 2. Results

The figures come from one run of `python3 model/dco_noise.py --header benches/corners/slow.sp --netlist analog/kfc_dco.sp` on the schematic and are listed in the following table. The run is deterministic, and a repeat gave the same figures.

| figure | value |
| --- | --- |
| L(1 MHz) | −94.5 dBc/Hz |
| white part at 1 MHz | −94.9 dBc/Hz |
| 1/f³ corner | 76 kHz |
| ring node ISF, rms and mean | 0.0036 and 0.00062 rad/fC |
| ring node Gamma, rms and mean | 0.40 and 0.069 (q_max 112 fC) |
| kicks | 47 |
| bias points | 32 |
| doubled kick against single | +5.5% |
| rms residual of the crossing fit | 5.6 fs |
| CPU time | 129 to 161 s (four runs on the shared machine) |

The parts of each group at 1 MHz are listed in the following table, with the group's share of the total L(1 MHz). The forward inverters dominate. The ring node ISF has a small mean (Gamma_dc/Gamma_rms = 0.17), which with stationary device noise would put the 1/f³ corner near 7 kHz. The flicker of each inverter is weighted by the part of the cycle where it conducts, however, and the header's flicker reaches the ring through vring and enb, whose ISF is nearly all mean. The corner (76 kHz) therefore lies between that figure and the devices' own corners over the cycle (220 to 240 kHz for the forward inverters and the header).

| group | devices | white | flicker | share |
| --- | --- | --- | --- | --- |
| ring | forward inverters | −97.4 dBc/Hz | −106.6 dBc/Hz | 58.4% |
| cross | cross-coupled inverters | −99.8 dBc/Hz | −122.2 dBc/Hz | 30.3% |
| header | header and enable pull-down | −105.4 dBc/Hz | −116.6 dBc/Hz | 8.8% |
| banks | closed coarse and fine switches | −111.0 dBc/Hz | −130.0 dBc/Hz | 2.3% |
| buffer | phase buffers | −120.9 dBc/Hz | −145.2 dBc/Hz | 0.2% |

## 3. Limits

- The doubled kick differs from its single partner by +5.5% in this run. Fitted again with a guard of 1.2 periods the difference is −0.2%, and the same deck at 1 ps steps gave −0.25%. The ring has not quite settled one period after a 2 fC kick, and the rest of its shift lands on the next kick. The ph0 kick at 0.27 cycles read a shift of 0.9 mrad at both 0.2 fC and 0.5 fC, which gives the size of that error. The kicks are linear within it.
- The sensitivities of ph0 and of the fine switch pair (0.5 fC kicks) are close to that error, so the shares of the buffers and banks are upper bounds. The switches of XC0 use the pair ISF measured on XC3, because every coarse cell has the same switch time constant.
- Resistors (REN, the bank bias divider and the bank returns), open bank switches, the dummy clock loads and supply noise are not counted. Buffer noise is counted through its effect on the ring only. The jitter that a buffer adds to its own phase does not accumulate and is not in L(f).
- The kick run steps at 2 ps. The same deck at 1 ps gave an L(1 MHz) 0.1 dB lower (model-dco-noise-time-step.md).
- Only the slow corner at coarse 9 and fine 14 was run. The linearity pair is placed with the slow corner's period (249.9 ps), and the script refuses a pair that lands more than 0.02 cycles apart. At other codes or corners the ring period must be given with --period.
