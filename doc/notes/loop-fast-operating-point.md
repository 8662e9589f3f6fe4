# Loop bench: no operating point at the fast corner

At the fast corner (ff, 0.735 V, -40 C) every fit run of the loop deck stopped with "Transient op failed, timestep too small" after gmin and source stepping had both failed. It made no difference whether the ring started enabled with .ic on two ring nodes or disabled, nor did gear, looser tolerances or more gmin steps. The tt deck converged only through source stepping.

Cause: the deck holds many regenerative circuits (the ring with its cross-coupled pairs, 16 StrongARM latches, TSPC and C2MOS latches with floating nodes), and at the fast corner the stepping methods find no path to a solution.

Fix: the loop deck sets `.options rshunt=1e9 gminsteps=200`. A 1 Gohm shunt on every node is far above any resistance in the blocks (the largest is 2 Mohm) and gives the solver a defined path. Source stepping then completes at the fast corner.

With the operating point found, the fastest band at the fast corner (coarse 0, about 9 GHz) then stopped with "Timestep too small" 0.15 to 0.18 ns into the run under trap. A milder start (.ic of 0.45 and 0.3 V) and trtol=1 did not help, and gear ran but moved the tt frequency by 0.11%. Trap with xmu=0.45 ran through that start, but the fit runs then stopped the same way at random times from 0.16 to 1.9 ns (coarse 20, 40, 60 and 127), also with xmu=0.3 and with a 10 Mohm shunt. Gear ran every one of them. The loop deck therefore uses gear at every corner, for the fits and the loop run alike. On a tt fit (coarse 33, fine 16) gear read 4.0684 GHz against trap's 4.0730 GHz, so it moves the fitted preset but not the comparison between runs of the same bench.
