* ------------------------------------------------------------------------------
* kfc_tdc.sp   phase and divider-state flip-flops clocked by ref
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Sense-amplifier flip-flop
* ------------------------------------------------------------------------------
* sense stays high when inp > inn, and so does q. The StrongARM stage
* precharges both sense nodes while clk is low, and the NAND latch holds the
* last decision through the precharge. qb carries a copy of the logic input
* load on q, so the latch and the sense nodes stay balanced.

.subckt kfc_tdc_sense vdd vss clk inp inn q

* tail and input pair
NMT  tail     clk      vss      vss  nmos_lvt  l=20n  nfin=4   $ sets regeneration speed
NMP  stack_p  inp      tail     vss  nmos_lvt  l=20n  nfin=2   $ each phd node drives one NMP
NMN  stack_n  inn      tail     vss  nmos_lvt  l=20n  nfin=2   $ and one NMN, so loads match

* cross-coupled pairs
NMA  sense_b  sense    stack_p  vss  nmos_lvt  l=20n  nfin=2   $ regeneration gain
NMB  sense    sense_b  stack_n  vss  nmos_lvt  l=20n  nfin=2   $ regeneration gain
NPA  sense_b  sense    vdd      vdd  pmos_lvt  l=20n  nfin=1   $ holds the high side only
NPB  sense    sense_b  vdd      vdd  pmos_lvt  l=20n  nfin=1   $ holds the high side only

* precharge
NPC  sense_b  clk      vdd      vdd  pmos_lvt  l=20n  nfin=1   $ small ref load
NPD  sense    clk      vdd      vdd  pmos_lvt  l=20n  nfin=1   $ small ref load

* output latch
NLP1 q        sense_b  vdd      vdd  pmos_lvt  l=20n  nfin=1   $ sets q as sense_b falls
NLP2 q        qb       vdd      vdd  pmos_lvt  l=20n  nfin=1   $ keeper
NLN1 q        qb       set_n    vss  nmos_lvt  l=20n  nfin=2   $ stacked, matches the pull-up
NLN2 set_n    sense_b  vss      vss  nmos_lvt  l=20n  nfin=2   $ stacked, matches the pull-up
NLP3 qb       sense    vdd      vdd  pmos_lvt  l=20n  nfin=1   $ sets qb as sense falls
NLP4 qb       q        vdd      vdd  pmos_lvt  l=20n  nfin=1   $ keeper
NLN3 qb       q        reset_n  vss  nmos_lvt  l=20n  nfin=2   $ stacked, matches the pull-up
NLN4 reset_n  sense    vss      vss  nmos_lvt  l=20n  nfin=2   $ stacked, matches the pull-up

* balance and wire loads
CQB  qb       vss  {0.5f*cspread}
CW1  tail     vss  {0.15f*wire*cspread}
CW2  stack_p  vss  {0.15f*wire*cspread}
CW3  stack_n  vss  {0.15f*wire*cspread}
CW4  sense    vss  {0.15f*wire*cspread}
CW5  sense_b  vss  {0.15f*wire*cspread}
CW6  qb       vss  {0.15f*wire*cspread}
CW7  set_n    vss  {0.15f*wire*cspread}
CW8  reset_n  vss  {0.15f*wire*cspread}

.ends kfc_tdc_sense

* ------------------------------------------------------------------------------
* TDC
* ------------------------------------------------------------------------------
* Every input enters through one inverter. A StrongARM input gate loads its
* phase more in evaluation than in precharge, which delayed the DCO's phase
* buffers by 0.5 ps while REF was high. The inverters present the same load in
* both states, and the divider state passes through the same delay as the
* phases, so the decoder keeps its margins to the divider's transitions.

.subckt kfc_tdc vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ st0 st1 st2 sr0 sr1 sr2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13

* phase inputs, phd<k> is ph<k> delayed
NIP0  phd4   ph0  vdd  vdd  pmos_lvt  l=20n  nfin=2   $ standard clock input, as the DCO dummies
NIN0  phd4   ph0  vss  vss  nmos_lvt  l=20n  nfin=2   $ standard clock input, as the DCO dummies
NIP1  phd5   ph1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN1  phd5   ph1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP2  phd6   ph2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN2  phd6   ph2  vss  vss  nmos_lvt  l=20n  nfin=2
NIP3  phd7   ph3  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN3  phd7   ph3  vss  vss  nmos_lvt  l=20n  nfin=2
NIP4  phd0   ph4  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN4  phd0   ph4  vss  vss  nmos_lvt  l=20n  nfin=2
NIP5  phd1   ph5  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN5  phd1   ph5  vss  vss  nmos_lvt  l=20n  nfin=2
NIP6  phd2   ph6  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN6  phd2   ph6  vss  vss  nmos_lvt  l=20n  nfin=2
NIP7  phd3   ph7  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN7  phd3   ph7  vss  vss  nmos_lvt  l=20n  nfin=2

* state inputs, inverted
NIP8  stb0   st0  vdd  vdd  pmos_lvt  l=20n  nfin=2   $ same delay as the phase inputs
NIN8  stb0   st0  vss  vss  nmos_lvt  l=20n  nfin=2   $ same delay as the phase inputs
NIP9  stb1   st1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN9  stb1   st1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP10 stb2   st2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN10 stb2   st2  vss  vss  nmos_lvt  l=20n  nfin=2
NIP11 srb0   sr0  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN11 srb0   sr0  vss  vss  nmos_lvt  l=20n  nfin=2
NIP12 srb1   sr1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN12 srb1   sr1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP13 srb2   sr2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN13 srb2   sr2  vss  vss  nmos_lvt  l=20n  nfin=2

* phase samplers
X0   vdd  vss  ref  phd0  phd4  q0   kfc_tdc_sense
X1   vdd  vss  ref  phd1  phd5  q1   kfc_tdc_sense
X2   vdd  vss  ref  phd2  phd6  q2   kfc_tdc_sense
X3   vdd  vss  ref  phd3  phd7  q3   kfc_tdc_sense
X4   vdd  vss  ref  phd4  phd0  q4   kfc_tdc_sense
X5   vdd  vss  ref  phd5  phd1  q5   kfc_tdc_sense
X6   vdd  vss  ref  phd6  phd2  q6   kfc_tdc_sense
X7   vdd  vss  ref  phd7  phd3  q7   kfc_tdc_sense

* divider state samplers, inputs swapped for the inversion
X8   vdd  vss  ref  vref  stb0  q8   kfc_tdc_sense
X9   vdd  vss  ref  vref  stb1  q9   kfc_tdc_sense
X10  vdd  vss  ref  vref  stb2  q10  kfc_tdc_sense
X11  vdd  vss  ref  vref  srb0  q11  kfc_tdc_sense
X12  vdd  vss  ref  vref  srb1  q12  kfc_tdc_sense
X13  vdd  vss  ref  vref  srb2  q13  kfc_tdc_sense

* half-supply reference
RRH  vdd   vref  {20k*rspread}                             $ 17 uA divider current
RRL  vref  vss   {20k*rspread}
CRF  vref  vss   {100f*cspread}                            $ absorbs kickback of six gates
CWR  vref  vss   {0.15f*wire*cspread}

* wire loads
CWD0  phd0  vss  {0.15f*wire*cspread}
CWD1  phd1  vss  {0.15f*wire*cspread}
CWD2  phd2  vss  {0.15f*wire*cspread}
CWD3  phd3  vss  {0.15f*wire*cspread}
CWD4  phd4  vss  {0.15f*wire*cspread}
CWD5  phd5  vss  {0.15f*wire*cspread}
CWD6  phd6  vss  {0.15f*wire*cspread}
CWD7  phd7  vss  {0.15f*wire*cspread}
CWS0  stb0  vss  {0.15f*wire*cspread}
CWS1  stb1  vss  {0.15f*wire*cspread}
CWS2  stb2  vss  {0.15f*wire*cspread}
CWS3  srb0  vss  {0.15f*wire*cspread}
CWS4  srb1  vss  {0.15f*wire*cspread}
CWS5  srb2  vss  {0.15f*wire*cspread}

.ends kfc_tdc
