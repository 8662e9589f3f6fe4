# Logic bench: FIFO read age judged outside the divided clock's range

The first logic bench runs on the fitted tt models reported 3 or 4 dropped tuning words in every lock case at FCW 14 to 18, and one early read in three cases on the band DCO, although every case locked and no word was torn.

Two causes met. The core wrote the tuning word on every reference cycle with the loop open, which the core now avoids (doc/notes/kfc_core-open-loop-fifo-drops.md). The bench also applied the age and order rules of the tuning-word FIFO (kelforwardclock architecture, section 2) during the band search. Those rules hold for a divided clock in its range of 437 to 563 MHz. The search starts at coarse code 64, where the band DCO runs near 1.3 GHz, so a word can wait longer than 16 ns there, and after a slow band the FIFO needs a few divided cycles to drain, which gave the early reads.

Fix: the bench judges age and order only after the divided clock has run at 400 MHz or more for 16 cycles. Torn and dropped words are judged at all times. With the present core every FIFO check passed at the three example fits, with no dropped word and read ages of 3.2 to 6.9 ns at FCW 14 to 18 and 3.6 to 6.2 ns through the band hops of the temperature ramp.
