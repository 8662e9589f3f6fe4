# Loop decks: bank drivers, supply network and the real TDC in the fit

The loop decks drove the 39 bank bits straight from the d_cosim bridges (no source impedance, 15 ps edges, no wire) and fed every block from one ideal source, so the kickback of the 14 samplers and of the REF buffer on each REF edge could not reach the ring. The fit deck loaded the phases with a copy of the TDC's input inverters and lumped sampler gates, which moved the ring by 2 ppm between the REF states against about 20 ppm with kfc_tdc in the loop deck.

## 1. Change

| item | before | now |
|------|--------|-----|
| bank bits in benches/loop.sp, benches/loop_fit.sp and benches/model_dco.sp | bridge or source on the bank pin | bridge or source into the kit's BUFx2_ASAP7_75t_R (the flow's buffer, read from the kit's CDL by benches/kitcell.py) with 0.15 fF of wire, on the logic's own supply |
| IP supply in the loop and fit decks | ideal 0.7 V source | board source, 1 ohm (times rspread), 50 pF of decoupling (times cspread) at the blocks (benches/supply.sp) |
| TDC load in the fit deck | input inverters and lumped gates (44 devices) | kfc_tdc clocked by REF, outputs loaded as in kfc_analog |
| bank bias of kfc_dco | 2.68k / 1.32k | 1.34k / 0.66k |
| devices of the transistor run / fit deck | 668 / 379 | 824 / 772 |

The REF buffer stays on the IP's supply, because it receives the reference beside the TDC on the die.

## 2. Slow corner

`signoff sim signoff/kelforwardclock.toml loop --corner slow` on the tree of commit 9800a6d (schematic, gear) gave the figures in the following table, beside the CI run at 84f2f8d.

| figure | 84f2f8d | 9800a6d |
|--------|---------|---------|
| preset coarse / tune | 9 / 13.72 | 8 / 21.34 |
| KFINE, MHz | 7.01 | 7.07 |
| settle, cycles (lock) | 8 | 7 |
| quarter-step settle, cycles | 36 | 23 |
| count / sign errors | 0 / 0 | 0 / 0 |
| ring's answer to the REF move / noise floor, kHz | −1005 / 51 | −836 / 24 |
| loop delay, cycles | 3.58 | 3.58 |
| model_agreement, % | 2.83 | 1.57 |
| ring at the preset word, off the fit, ppm | +5.1 | +16.7 |
| ring over the compared cycles, off the fit, ppm | +65.3 | +16.3 |
| CPU of the fit / transistor run / bench, s | 214 / 710 / 981 | 378 / 809 / 1317 |
| device-iterations of the transistor run / bench | not counted | 163.2M / 252.2M |

Every loop row stays met. The preset moved one coarse code down, because the ring now runs some 6 mV under the board's supply. The quarter-step figure fell from 36 to 23 cycles. The review of the third landing found that figure hanging on one excursion of 0.006 step in a single start, so the change says little about the drivers and the supply, and it is not read as a gain. The ring over the compared cycles now sits 16 ppm off the fit against 65 ppm before, which is consistent with the fit's phases now carrying the samplers' REF-state load as the loop deck does.

## 3. CPU

The architecture holds the transistor run to 25 CPU minutes and the bench to 35, at 10 µs a device-iteration (150M and 210M). With the drivers the transistor run takes 824 devices times 198,006 Newton iterations, 163.2M, and the fit runs on the larger deck bring the bench to 252.2M. Both are over. In the CI run at 84f2f8d the transistor runs took 210,844, 199,890 and 277,658 Newton iterations at tt, slow and fast on 668 devices, 140.8M, 133.5M and 185.5M, so fast was already over the transistor run's budget before the drivers. The counts stand in signoff/pending.
