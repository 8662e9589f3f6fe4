# Duty deck: trim reported unfinished after twelve decisions

The first two seeds of the duty development deck at the slow corner (`OMP_NUM_THREADS=2 make duty-dev CORNER=slow SEEDS=2`, schematic, present blocks at 0320b2b) both failed with "the trim never finished (12 decisions)". The logs held all twelve decision lines but no result line, and the done flag never rose in the saved window.

The cosim wrapper set its done flag from the trim's one-cycle finished pulse, so the flag rose one reference cycle (4 ns) after the edge that applies the result codes, and the result line was printed on that later edge as well. The run ends about 3.2 ns after the result edge, so neither reached the log or the waveform. The script also started the saved window at half the stop time, which kept 98 ns of waveform instead of the last 4 ns.

The flag now rises with the edge that applies the result codes (started and no longer busy), the result line is printed on the falling reference edge half a cycle after the last decision, and the window starts 1 ns before the result edge. The same two seeds then ran to the end, with twelve decisions each.
