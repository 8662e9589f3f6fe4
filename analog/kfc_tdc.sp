* ------------------------------------------------------------------------------
* kfc_tdc.sp   phase and divider-state samplers clocked by ref
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* StrongARM sampler
* ------------------------------------------------------------------------------
* q is the output above the minus input, so it stays high when inp > inn.
* qb carries a copy of the logic input load on q to keep the latch symmetric,
* because an unbalanced output load moves the threshold.

.subckt kfc_tdc_sense vdd vss clk inp inn q

* tail and input pair
NMT  tail     clk  vss      vss  nmos_lvt  l=20n  nfin=4   $ sets regeneration speed
NMP  stack_p  inp  tail     vss  nmos_lvt  l=20n  nfin=2   $ equal load on every phase
NMN  stack_n  inn  tail     vss  nmos_lvt  l=20n  nfin=2   $ equal load on every phase

* cross-coupled pairs
NMA  qb       q    stack_p  vss  nmos_lvt  l=20n  nfin=2   $ regeneration gain
NMB  q        qb   stack_n  vss  nmos_lvt  l=20n  nfin=2   $ regeneration gain
NPA  qb       q    vdd      vdd  pmos_lvt  l=20n  nfin=1   $ holds the high side only
NPB  q        qb   vdd      vdd  pmos_lvt  l=20n  nfin=1   $ holds the high side only

* precharge
NPC  qb       clk  vdd      vdd  pmos_lvt  l=20n  nfin=1   $ small ref load
NPD  q        clk  vdd      vdd  pmos_lvt  l=20n  nfin=1   $ small ref load

* balance and wire loads
CQB  qb       vss  {0.5f*cspread}
CW1  tail     vss  {0.15f*wire*cspread}
CW2  stack_p  vss  {0.15f*wire*cspread}
CW3  stack_n  vss  {0.15f*wire*cspread}
CW4  q        vss  {0.15f*wire*cspread}
CW5  qb       vss  {0.15f*wire*cspread}

.ends kfc_tdc_sense

* ------------------------------------------------------------------------------
* TDC
* ------------------------------------------------------------------------------

.subckt kfc_tdc vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ st0 st1 st2 sr0 sr1 sr2
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13

* phase samplers
X0   vdd  vss  ref  ph0  ph4   q0   kfc_tdc_sense
X1   vdd  vss  ref  ph1  ph5   q1   kfc_tdc_sense
X2   vdd  vss  ref  ph2  ph6   q2   kfc_tdc_sense
X3   vdd  vss  ref  ph3  ph7   q3   kfc_tdc_sense
X4   vdd  vss  ref  ph4  ph0   q4   kfc_tdc_sense
X5   vdd  vss  ref  ph5  ph1   q5   kfc_tdc_sense
X6   vdd  vss  ref  ph6  ph2   q6   kfc_tdc_sense
X7   vdd  vss  ref  ph7  ph3   q7   kfc_tdc_sense

* divider state samplers
X8   vdd  vss  ref  st0  vref  q8   kfc_tdc_sense
X9   vdd  vss  ref  st1  vref  q9   kfc_tdc_sense
X10  vdd  vss  ref  st2  vref  q10  kfc_tdc_sense
X11  vdd  vss  ref  sr0  vref  q11  kfc_tdc_sense
X12  vdd  vss  ref  sr1  vref  q12  kfc_tdc_sense
X13  vdd  vss  ref  sr2  vref  q13  kfc_tdc_sense

* half-supply reference
RRH  vdd   vref  {20k*rspread}                             $ 17 uA divider current
RRL  vref  vss   {20k*rspread}
CRF  vref  vss   {100f*cspread}                            $ absorbs kickback of six gates
CWR  vref  vss   {0.15f*wire*cspread}

.ends kfc_tdc
