# kfc_dco: band pairs split between two runs read low

The DCO bench times f(c, 4) and f(c, 28) of every band around 3.5 to 4.5 GHz as segments of 2.9 periods in a transient that starts from .ic with a lead of 3 periods. The earlier bench split the codes between three runs, one for each spare process. In the CI run at f9c3455 it gave a smallest overlap of 43.3% and a largest coarse step of 13.6 codes at slow, wire 1, and the serial bench, which times every band in one run, gave 46.3% and 12.9 codes at d8f9ced (schematic).

## 1. Cause

The ring has not settled from its .ic when the first segment after the lead is timed. Codes 12 to 17 were timed alone by hand on the header and cells of the bench's slow run at the bench's 2 ps step. Code 12 at fine code 4 read 3.8174 GHz there, 1850 ppm below the 3.8245 GHz that it read 10 ns into the bench's run, and the later segments read 300 to 900 ppm low. Within one run the error is common to neighbouring segments and cancels in the overlap. The earlier bench's 32 segments at slow fell into runs of 11, however, so the third run began at f(13, 4), which alone read about 7 MHz low. That lowers the overlap of bands 12 and 13 to about 42.5% and raises their step to about 13.8 codes, near the CI run's figures.

## 2. Fix

Every band is timed in one run whatever the number of workers, and a neighbour that the search missed makes the bench time the widened set again in one run. The serial bench's figures were checked against longer runs on the same header and cells, as listed in the following table.

| run | smallest overlap | largest step |
|-----|------------------|--------------|
| bench, one run, lead of 3 periods (bands 2 to 17) | 46.33% | 12.88 codes |
| same codes, 16 ns lead | 46.48% | 12.84 codes |
| bench, pairs 12 to 16 only | 46.33% | 12.88 codes |
| bands 12 to 17, segments of 14.9 periods timed after 10 | 46.94% | 12.73 codes |
| bands 12 to 17, segments of 24.9 periods timed after 20 | 46.95% | 12.73 codes |

A single pair of the bench differs from the settled segments by up to 1.5% of overlap and 0.36 codes, in both directions, which is the noise of a 2.9-period segment. The smallest overlap and the largest step lie within 0.6% and 0.15 codes of the settled figures, on the pessimistic side. The earlier figures of other corners in the CI run at f9c3455 may carry the same split and will move when the serial bench runs there.
