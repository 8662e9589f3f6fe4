# kfc_core: first crossings of alternate band transitions move the phase by 9 steps

The temperature ramp of the logic bench (benches/logic.py, ramp group, tt fit file written by benches/model.py) uses a band DCO whose steps alternate between 10 and 13 fine codes at 6.98 MHz a code. It runs from -40 to 110 degC at -0.09 %/degC over 300 us and back over another 300 us. The loop held lock through 13 hops with no loss of lock. On the way up the phase excursion after a hop was 2.0 to 2.1 steps on every other transition and 8.8 to 9.0 steps on the rest. On the way back, where every transition was crossed for the second time, it was 1.2 to 2.1 steps on all 6 hops (logic.hop_excursion_steps 9.00, model).

Cause: the band step measured in calibration belongs to the transition next to the chosen band. A ramp in one direction crosses every other transition for the first time with the stored step, which is 3 codes (21 MHz) away from that transition's own step. The learned step is used from the second crossing on, which the return ramp confirms. The same run with every step at 13 codes gave 1.3 to 1.6 steps on all 12 hops.

The excursion stays below the loss-of-lock threshold because the |e| > 9 rule is held off during a hop, and lock stays asserted. The figure is printed by the logic bench for the datasheet. Measuring both neighbouring steps in calibration would remove the larger excursions on a first crossing. That change belongs to the sequencer and is not made here.
