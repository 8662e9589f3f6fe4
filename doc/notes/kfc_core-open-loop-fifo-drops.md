# kfc_core: FIFO writes dropped during the band search

With the sequencer in place, the logic bench (kfc_logic_tb on the tt fit file, FCW 14 to 18) locked in every case, but each FIFO case counted 3 or 4 writes made while the FIFO was full, with the divided clock above 400 MHz. One of them was traced to the search at coarse code 32, with the loop open and a divided period of 1.94 ns.

The core wrote the tuning word on every reference cycle, open or closed. Four entries cover that rate at the divided clock of the operating range only with little margin, and the search also runs the DCO in slow bands, so the writer met a full FIFO. A dropped write of a new search code delays it past the settling time that the counts allow.

With the loop open the core now writes when the coarse code or the preset changes and on every fourth cycle, and the closed loop still writes every cycle. The refresh also replaces a word that the divided domain ignored while the watchdog held it. The same bench then reported 0 dropped writes in all five FIFO cases, and the core testbench still passed its 27 cases. A Verilator and Icarus comparison of the changed core against the previous one, with the new inputs left at their defaults, random TDC words and a reset in the middle, gave identical outputs at 12000 sampled edges.
