* ==============================================================================
* kfc_iqbuf.sp   I/Q clock buffer with duty-cycle trim
* ==============================================================================

* ------------------------------------------------------------------------------
* One chain
* ------------------------------------------------------------------------------

.subckt kfc_iqbuf_chain vdd vss in t0 t1 t2 t3 t4 t5 out

* standard clock input
NMA   a     in    vss   vss   nmos_lvt l=20n nfin=2     $ equal to every phase tap
NPA   a     in    vdd   vdd   pmos_lvt l=20n nfin=2     $ equal to every phase tap

* skew stage
NMB   mn    a     vss   vss   nmos_lvt l=20n nfin=6     $ fanout 3 from the clock input
NPB   mp    a     vdd   vdd   pmos_lvt l=20n nfin=6     $ fanout 3 from the clock input
RN    mn    b     {13.7k*rspread}         $ pull-down floor at code 63 off
RP    mp    b     {13.7k*rspread}         $ pull-up floor at code 0 off
CB    b     vss   {2f*cspread}              $ sets the trim step with the legs

* pull-down legs, on when the bit is 1
NMT0  xn0   t0    mn    vss   nmos_lvt l=20n nfin=1     $ binary, same current density
RN0   xn0   b     {288k*rspread}
NMT1  xn1   t1    mn    vss   nmos_lvt l=20n nfin=2     $ binary, same current density
RN1   xn1   b     {144k*rspread}
NMT2  xn2   t2    mn    vss   nmos_lvt l=20n nfin=4     $ binary, same current density
RN2   xn2   b     {72k*rspread}
NMT3  xn3   t3    mn    vss   nmos_lvt l=20n nfin=8     $ binary, same current density
RN3   xn3   b     {36k*rspread}
NMT4  xn4   t4    mn    vss   nmos_lvt l=20n nfin=16    $ binary, same current density
RN4   xn4   b     {18k*rspread}
NMT5  xn5   t5    mn    vss   nmos_lvt l=20n nfin=32    $ binary, same current density
RN5   xn5   b     {9k*rspread}

* pull-up legs, on when the bit is 0
NPT0  xp0   t0    mp    vdd   pmos_lvt l=20n nfin=1     $ binary, same current density
RP0   xp0   b     {288k*rspread}
NPT1  xp1   t1    mp    vdd   pmos_lvt l=20n nfin=2     $ binary, same current density
RP1   xp1   b     {144k*rspread}
NPT2  xp2   t2    mp    vdd   pmos_lvt l=20n nfin=4     $ binary, same current density
RP2   xp2   b     {72k*rspread}
NPT3  xp3   t3    mp    vdd   pmos_lvt l=20n nfin=8     $ binary, same current density
RP3   xp3   b     {36k*rspread}
NPT4  xp4   t4    mp    vdd   pmos_lvt l=20n nfin=16    $ binary, same current density
RP4   xp4   b     {18k*rspread}
NPT5  xp5   t5    mp    vdd   pmos_lvt l=20n nfin=32    $ binary, same current density
RP5   xp5   b     {9k*rspread}

* output driver
NMC   out   b     vss   vss   nmos_lvt l=20n nfin=8     $ fanout 4 into the pad stage
NPC   out   b     vdd   vdd   pmos_lvt l=20n nfin=8     $ fanout 4 into the pad stage

* pad driver input stage copy
NML   pad   out   vss   vss   nmos_lvt l=20n nfin=16    $ pad driver input stage
NPL   pad   out   vdd   vdd   pmos_lvt l=20n nfin=16    $ pad driver input stage

* wire loads
CWa     a     vss   {0.15f*wire*cspread}
CWmn    mn    vss   {0.15f*wire*cspread}
CWmp    mp    vss   {0.15f*wire*cspread}
CWb     b     vss   {0.15f*wire*cspread}
CWxn0   xn0   vss   {0.15f*wire*cspread}
CWxn1   xn1   vss   {0.15f*wire*cspread}
CWxn2   xn2   vss   {0.15f*wire*cspread}
CWxn3   xn3   vss   {0.15f*wire*cspread}
CWxn4   xn4   vss   {0.15f*wire*cspread}
CWxn5   xn5   vss   {0.15f*wire*cspread}
CWxp0   xp0   vss   {0.15f*wire*cspread}
CWxp1   xp1   vss   {0.15f*wire*cspread}
CWxp2   xp2   vss   {0.15f*wire*cspread}
CWxp3   xp3   vss   {0.15f*wire*cspread}
CWxp4   xp4   vss   {0.15f*wire*cspread}
CWxp5   xp5   vss   {0.15f*wire*cspread}
CWout   out   vss   {0.15f*wire*cspread}
CWpad   pad   vss   {0.15f*wire*cspread}

.ends kfc_iqbuf_chain

* ------------------------------------------------------------------------------
* I and Q
* ------------------------------------------------------------------------------

.subckt kfc_iqbuf vdd vss ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ clk_i clk_q
XI vdd vss ph0 ti0 ti1 ti2 ti3 ti4 ti5 clk_i kfc_iqbuf_chain
XQ vdd vss ph2 tq0 tq1 tq2 tq3 tq4 tq5 clk_q kfc_iqbuf_chain
.ends kfc_iqbuf
