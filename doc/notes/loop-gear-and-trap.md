# Loop bench under gear and under trap

The loop decks integrate with gear, because trap had stopped on a small step
there, so every transistor figure of the loop is a gear figure. To see what
gear itself moves, the bench was run once at tt with trap
(`KFC_LOOP_METHOD=trap`, `signoff sim` at commit f9e45a5, schematic). It ran
to its end with every row met. The following table sets it beside the gear
run at tt of the CI run at d067d4f, the nearest gear run of the same blocks.
The two runs are of neighbouring trees, so the table compares methods and
not one tree.

| figure | gear (CI run at d067d4f) | trap (f9e45a5) |
|--------|--------------------------|----------------|
| cycles to settle within one step / a quarter step | 6 / 22 | 5 / 21 |
| count errors, corrections of the wrong sign | 0, 0 | 0, 0 |
| ring's answer to the REF move / noise floor, kHz | −304 / 11 | −547 / 24 |
| largest gap from the step twin, % of the step | 11.78 | 1.76 |
| ring in REF-high against REF-low halves, ppm | 28.9 | 39.6 |
| ring at the preset word, off the fit, ppm | +20.3 | +11.5 |
| CPU time of the transistor run, s | 1815 | 1865 |

Trap fits the preset a band higher (coarse 35, tune 10.15), because gear
slows the ring by about 0.1%. The trap run has not been repeated on the
registered error and the 4 MHz gains.
