# kfc_dco: bank bias drifts for 200 ns after a start

At fixed codes (tt, coarse 34, fine 21) the DCO alone rose from 3.99985 GHz (2 to 12 ns) to 4.00284 GHz (192 to 202 ns), 750 ppm with a time constant of about 50 ns. In the loop run the integrator chased this ramp, so tuning-word steps of 0.4 codes left the phase slope unchanged, and the preset fit, timed before 21 ns, sat below the ring of the loop run. The loop did not settle at tt or slow.

Cause: every start and every code change couples the ring's mean voltage into the switch nodes of both banks through about 3 pF of bank capacitance. Their bias vbias came from a 53.6k/26.4k divider (17.7 kohm), so it returned with a time constant of about 50 ns and the ring's load moved with it.

Fix: the divider is 2.68k/1.32k (880 ohm, 175 uA at 0.7 V), which settles the same load in about 2.6 ns. The DCO bench now prints dco.drift_ppm, the change between the 10 ns windows from 20 ns and 50 ns after a supply-ramp start and after a step of the coarse MSB, whichever is worse. In the CI run (commit f18fbe5, schematic) it gave 3.5, 19.1 and 0.2 ppm at tt, slow and fast, and 1.5, 7.0 and 3.3 ppm with wire loads doubled, against 20 ppm. The slow corner's ramp start is the closest margin. A 150 ns run of its deck by hand showed the ring settling with a time constant of about 5 ns after the ramp (3.98769, 3.98729 and 3.98722 GHz over the windows from 10, 20 and 30 ns, then within 1 ppm), while vbias held 0.2194 to 0.2196 V from 20 ns on. The fine cells' 1.67 Mohm returns (about 3.9 ns at slow) are the likely remainder, and they are the place to gain margin. The dithered fine bank tunes at its static step (3.959 against 3.957 MHz a code at tt), so the dither was not the cause that the first loop's notes named.

The divider was then halved to 1.34k/0.66k (442 ohm, 350 uA at 0.7 V) for the slow-and-cold crossing (ss, 0.665 V, -40 °C, passives +15%). There the faster ring needs coarse code 22 for 4 GHz against 9 at slow, so more closed bank returns to vbias, and with the 880 ohm divider the ring drifted 31.27 ppm at wire 1 and 20.40 ppm at wire 2 (design review, Review of the third landing, W18). At the slow corner the DCO bench now also runs its search and both drift starts at that crossing and prints the worse start as dco.drift_cold_ppm. The following table gives the signed drifts of `signoff sim signoff/kelforwardclock.toml dco --corner slow` with the halved divider and every bank bit driven through the kit's buffer (run folders build/signoff/kelforwardclock.sim.dco/spec/dco/slow and slow_wire_2, schematic).

| start | slow, wire 1 | slow, wire 2 | crossing, wire 1 | crossing, wire 2 |
|-------|--------------|--------------|------------------|------------------|
| coarse code | 9 | 8 | 22 | 21 |
| supply ramp | +2.21 ppm | +5.47 ppm | +2.28 ppm | +6.09 ppm |
| coarse MSB step | +0.21 ppm | +0.36 ppm | +0.37 ppm | +0.27 ppm |

The drift deck without the bank drivers, run by hand on the same header and netlist, gave +2.28 ppm (wire 1) and +5.27 ppm (wire 2) for the slow ramp start. The fall from the 16.2 and 7.9 ppm of the CI run at 84f2f8d therefore comes from the divider, and the drivers move the figure by 0.2 ppm at most.
