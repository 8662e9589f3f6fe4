# DCO noise: kick run over its CPU budget at 1 ps

The first kick run of benches/dco_isf.sp stepped at 1 ps at most, as the other jitter runs do (200 steps a cycle). At the slow corner its first 10 ns took 115 CPU seconds for 10211 points, so the full kick run would have needed about 310 CPU seconds against the 5 minutes that the whole noise measurement may take inside the model bench.

Cause: each time point cost about 11 ms, or 49 µs for each of the DCO's 230 devices. That is about three times the 15 µs evaluation that the tool notes give, most likely from several Newton iterations a step at the slow corner.

Fix: the deck steps at 2 ps (125 steps a cycle). The kick pulses add their own breakpoints, so each kick is still resolved. The same deck at 1 ps and at 2 ps (slow, coarse 9, fine 14, 47 kicks, schematic) gave the estimates in the following table. The 1 ps time is that of the kick run alone, and the 2 ps time is that of the whole measurement (kick run and 32 noise decks).

| maximum step | CPU time | ring frequency | L(1 MHz) | 1/f³ corner | ring ISF rms |
| --- | --- | --- | --- | --- | --- |
| 1 ps | 248 s | 4.00276 GHz | -94.66 dBc/Hz | 78 kHz | 0.00359 rad/fC |
| 2 ps | 137 s | 4.00162 GHz | -94.55 dBc/Hz | 76 kHz | 0.00360 rad/fC |

The step moves L(1 MHz) by 0.1 dB, well inside the other errors of the estimate.
