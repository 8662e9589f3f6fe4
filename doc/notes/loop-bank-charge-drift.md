# Loop bench: DCO frequency drifts after a supply-ramp start

Started from its operating point with en low and then enabled, the loop deck's DCO drifted for tens of nanoseconds at fixed codes (tt, coarse 40, fine 16: 5.065 GHz at 1.5 to 3 ns, 5.024 GHz at 4.5 to 6.5 ns; coarse 42 went from 4.71 to 4.36 GHz over 10 ns after the bias resistors were lowered). The fit of the preset codes cannot reach 40 ppm on such a ring, and a 200 ns loop run would see the band move under it.

Cause: the bank capacitors couple the ring's average voltage into the switch nodes, which are biased through resistors from vbias. With the ring stopped at the operating point, the capacitors hold the charge of a ring at 0 V, and the start pushes every switch node and vbias up (vbias 0.48 V against 0.23 V). The sum of the bank capacitance, about 2.3 pF on vbias, then discharges through the divider with a time constant of about 40 ns (and of up to 280 ns through the 2 Mohm cell resistors of the largest coarse bit).

Fix: the coarse cell resistors now scale with the inverse of the cell capacitance ({1n/cap}, about 1 ns for every bit in the current DCO), the fine cells use 1.67 Mohm, and the vbias divider is 53.6k/26.4k. The loop bench starts the ring from its own operating point with en high and one stage pushed off it by .ic, so the bank starts with the charge of a running ring. The same fit run then held 4.0600 to 4.0604 GHz from 2 to 10 ns. A start from a supply ramp still drifts, which the DCO bench's start-up check must bound separately.

The divider was made 2.68k/1.32k later, because the 53.6k/26.4k divider still left the ring drifting for some 200 ns after a start (doc/notes/kfc_dco-bias-drift.md).
