* ------------------------------------------------------------------------------
* supply.sp   the IP's supply requirement as a network
* ------------------------------------------------------------------------------
* The IP takes its supply, vdd, through at most 1 ohm from the board and
* package (RSUP, the grid and bumps included) and needs 50 pF of decoupling
* on vdd at its blocks (CDEC). The blocks draw about 6 mA at 4.5 GHz at tt,
* so vdd sits some 6 mV under the board's supply, and the charge that the
* TDC's 14 samplers and the reference buffer draw on each REF edge, some tens
* of femtocoulombs, dips vdd by about a millivolt for the 50 ps of the
* network's time constant. That dip reaches the ring, as on the die.

.subckt kfc_supply vboard vss vdd
RSUP    vboard   vdd      {1*rspread}                      $ board, package, bumps and grid
CDEC    vdd      vss      {50p*cspread}                    $ on-die decoupling at the blocks
.ends kfc_supply
