kfc_dco model fit, ten codes in one transient
* ------------------------------------------------------------------------------
* model_dco.sp   kfc_dco frequency at ten codes in turn
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_dco.sp
.include kit_cells.sp
.include bank_drivers.sp

* ------------------------------------------------------------------------------
* Codes and times
* ------------------------------------------------------------------------------
* Code k holds from t(k-1) to t(k). The first code also runs the lead, in
* which the ring leaves its initial condition.

.param wire  = 1
.param edge  = 15p
.param lead  = 1.5n
.param seg   = 1.5n
.param code1  = 64
.param code2  = 64
.param code3  = 64
.param code4  = 64
.param code5  = 64
.param code6  = 64
.param code7  = 64
.param code8  = 64
.param code9  = 64
.param code10 = 64
.param fine1  = 16
.param fine2  = 16
.param fine3  = 16
.param fine4  = 16
.param fine5  = 16
.param fine6  = 16
.param fine7  = 16
.param fine8  = 16
.param fine9  = 16
.param fine10 = 16
.param t1    = {lead + seg}
.param t2    = {lead + 2*seg}
.param t3    = {lead + 3*seg}
.param t4    = {lead + 4*seg}
.param t5    = {lead + 5*seg}
.param t6    = {lead + 6*seg}
.param t7    = {lead + 7*seg}
.param t8    = {lead + 8*seg}
.param t9    = {lead + 9*seg}
.param t10   = {lead + 10*seg}
.param tstop = {t10}

.func cbit(code, i) {floor(code/pow(2, i)) - 2*floor(code/pow(2, i + 1))}
.func fbit(fine, j) {fine > j ? 1 : 0}

* ------------------------------------------------------------------------------
* Control bits
* ------------------------------------------------------------------------------
* Each bit is driven through 100 ohm with 15 ps edges at the segment bounds,
* into the flow's buffer that drives the bank as the logic does.

.subckt coarse_bit out params: i=0
VB   drive  0  PWL(0 {vdd*cbit(code1, i)}
+    {t1} {vdd*cbit(code1, i)}  {t1+edge} {vdd*cbit(code2, i)}
+    {t2} {vdd*cbit(code2, i)}  {t2+edge} {vdd*cbit(code3, i)}
+    {t3} {vdd*cbit(code3, i)}  {t3+edge} {vdd*cbit(code4, i)}
+    {t4} {vdd*cbit(code4, i)}  {t4+edge} {vdd*cbit(code5, i)}
+    {t5} {vdd*cbit(code5, i)}  {t5+edge} {vdd*cbit(code6, i)}
+    {t6} {vdd*cbit(code6, i)}  {t6+edge} {vdd*cbit(code7, i)}
+    {t7} {vdd*cbit(code7, i)}  {t7+edge} {vdd*cbit(code8, i)}
+    {t8} {vdd*cbit(code8, i)}  {t8+edge} {vdd*cbit(code9, i)}
+    {t9} {vdd*cbit(code9, i)}  {t9+edge} {vdd*cbit(code10, i)})
RB   drive  out  100
.ends coarse_bit

.subckt fine_cell out params: j=0
VB   drive  0  PWL(0 {vdd*fbit(fine1, j)}
+    {t1} {vdd*fbit(fine1, j)}  {t1+edge} {vdd*fbit(fine2, j)}
+    {t2} {vdd*fbit(fine2, j)}  {t2+edge} {vdd*fbit(fine3, j)}
+    {t3} {vdd*fbit(fine3, j)}  {t3+edge} {vdd*fbit(fine4, j)}
+    {t4} {vdd*fbit(fine4, j)}  {t4+edge} {vdd*fbit(fine5, j)}
+    {t5} {vdd*fbit(fine5, j)}  {t5+edge} {vdd*fbit(fine6, j)}
+    {t6} {vdd*fbit(fine6, j)}  {t6+edge} {vdd*fbit(fine7, j)}
+    {t7} {vdd*fbit(fine7, j)}  {t7+edge} {vdd*fbit(fine8, j)}
+    {t8} {vdd*fbit(fine8, j)}  {t8+edge} {vdd*fbit(fine9, j)}
+    {t9} {vdd*fbit(fine9, j)}  {t9+edge} {vdd*fbit(fine10, j)})
RB   drive  out  100
.ends fine_cell

XC0  cin0  coarse_bit i=0
XC1  cin1  coarse_bit i=1
XC2  cin2  coarse_bit i=2
XC3  cin3  coarse_bit i=3
XC4  cin4  coarse_bit i=4
XC5  cin5  coarse_bit i=5
XC6  cin6  coarse_bit i=6

XF0  fin0   fine_cell j=0
XF1  fin1   fine_cell j=1
XF2  fin2   fine_cell j=2
XF3  fin3   fine_cell j=3
XF4  fin4   fine_cell j=4
XF5  fin5   fine_cell j=5
XF6  fin6   fine_cell j=6
XF7  fin7   fine_cell j=7
XF8  fin8   fine_cell j=8
XF9  fin9   fine_cell j=9
XF10 fin10  fine_cell j=10
XF11 fin11  fine_cell j=11
XF12 fin12  fine_cell j=12
XF13 fin13  fine_cell j=13
XF14 fin14  fine_cell j=14
XF15 fin15  fine_cell j=15
XF16 fin16  fine_cell j=16
XF17 fin17  fine_cell j=17
XF18 fin18  fine_cell j=18
XF19 fin19  fine_cell j=19
XF20 fin20  fine_cell j=20
XF21 fin21  fine_cell j=21
XF22 fin22  fine_cell j=22
XF23 fin23  fine_cell j=23
XF24 fin24  fine_cell j=24
XF25 fin25  fine_cell j=25
XF26 fin26  fine_cell j=26
XF27 fin27  fine_cell j=27
XF28 fin28  fine_cell j=28
XF29 fin29  fine_cell j=29
XF30 fin30  fine_cell j=30
XF31 fin31  fine_cell j=31

* ------------------------------------------------------------------------------
* DCO and its loads
* ------------------------------------------------------------------------------

VDD  vdd  0  {vdd}
VDDL vddl 0  {vdd}
XBANK vddl 0
+    cin0 cin1 cin2 cin3 cin4 cin5 cin6
+    fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15
+    fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27 fin28 fin29
+    fin30 fin31
+    c0 c1 c2 c3 c4 c5 c6
+    f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+    f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+    kfc_bank_drivers
VEN  en_drive  0  {vdd}
REN  en_drive  en  100
XDCO vdd 0 en c0 c1 c2 c3 c4 c5 c6
+    f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+    f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 kfc_dco

* routing to the other blocks
CWP0 ph0 0 {1f*wire*cspread}
CWP1 ph1 0 {1f*wire*cspread}
CWP2 ph2 0 {1f*wire*cspread}
CWP3 ph3 0 {1f*wire*cspread}
CWP4 ph4 0 {1f*wire*cspread}
CWP5 ph5 0 {1f*wire*cspread}
CWP6 ph6 0 {1f*wire*cspread}
CWP7 ph7 0 {1f*wire*cspread}

* TDC input inverter on every phase, driving two sampler gates as in kfc_tdc
NTP0 tdc0 ph0 vdd vdd pmos_lvt l=20n nfin=2
NTN0 tdc0 ph0 0   0   nmos_lvt l=20n nfin=2
NS0a 0    tdc0 0 0 nmos_lvt l=20n nfin=2
NS0b 0    tdc0 0 0 nmos_lvt l=20n nfin=2
CWT0 tdc0 0 {0.15f*wire*cspread}
NTP1 tdc1 ph1 vdd vdd pmos_lvt l=20n nfin=2
NTN1 tdc1 ph1 0   0   nmos_lvt l=20n nfin=2
NS1a 0    tdc1 0 0 nmos_lvt l=20n nfin=2
NS1b 0    tdc1 0 0 nmos_lvt l=20n nfin=2
CWT1 tdc1 0 {0.15f*wire*cspread}
NTP2 tdc2 ph2 vdd vdd pmos_lvt l=20n nfin=2
NTN2 tdc2 ph2 0   0   nmos_lvt l=20n nfin=2
NS2a 0    tdc2 0 0 nmos_lvt l=20n nfin=2
NS2b 0    tdc2 0 0 nmos_lvt l=20n nfin=2
CWT2 tdc2 0 {0.15f*wire*cspread}
NTP3 tdc3 ph3 vdd vdd pmos_lvt l=20n nfin=2
NTN3 tdc3 ph3 0   0   nmos_lvt l=20n nfin=2
NS3a 0    tdc3 0 0 nmos_lvt l=20n nfin=2
NS3b 0    tdc3 0 0 nmos_lvt l=20n nfin=2
CWT3 tdc3 0 {0.15f*wire*cspread}
NTP4 tdc4 ph4 vdd vdd pmos_lvt l=20n nfin=2
NTN4 tdc4 ph4 0   0   nmos_lvt l=20n nfin=2
NS4a 0    tdc4 0 0 nmos_lvt l=20n nfin=2
NS4b 0    tdc4 0 0 nmos_lvt l=20n nfin=2
CWT4 tdc4 0 {0.15f*wire*cspread}
NTP5 tdc5 ph5 vdd vdd pmos_lvt l=20n nfin=2
NTN5 tdc5 ph5 0   0   nmos_lvt l=20n nfin=2
NS5a 0    tdc5 0 0 nmos_lvt l=20n nfin=2
NS5b 0    tdc5 0 0 nmos_lvt l=20n nfin=2
CWT5 tdc5 0 {0.15f*wire*cspread}
NTP6 tdc6 ph6 vdd vdd pmos_lvt l=20n nfin=2
NTN6 tdc6 ph6 0   0   nmos_lvt l=20n nfin=2
NS6a 0    tdc6 0 0 nmos_lvt l=20n nfin=2
NS6b 0    tdc6 0 0 nmos_lvt l=20n nfin=2
CWT6 tdc6 0 {0.15f*wire*cspread}
NTP7 tdc7 ph7 vdd vdd pmos_lvt l=20n nfin=2
NTN7 tdc7 ph7 0   0   nmos_lvt l=20n nfin=2
NS7a 0    tdc7 0 0 nmos_lvt l=20n nfin=2
NS7b 0    tdc7 0 0 nmos_lvt l=20n nfin=2
CWT7 tdc7 0 {0.15f*wire*cspread}

* divider and I/Q buffer clock inputs
NCP0a clk0a ph0 vdd vdd pmos_lvt l=20n nfin=2
NCN0a clk0a ph0 0   0   nmos_lvt l=20n nfin=2
NCP0b clk0b ph0 vdd vdd pmos_lvt l=20n nfin=2
NCN0b clk0b ph0 0   0   nmos_lvt l=20n nfin=2
NCP2a clk2a ph2 vdd vdd pmos_lvt l=20n nfin=2
NCN2a clk2a ph2 0   0   nmos_lvt l=20n nfin=2
NCP4a clk4a ph4 vdd vdd pmos_lvt l=20n nfin=2
NCN4a clk4a ph4 0   0   nmos_lvt l=20n nfin=2
CCW0a clk0a 0 {0.15f*wire*cspread}
CCW0b clk0b 0 {0.15f*wire*cspread}
CCW2a clk2a 0 {0.15f*wire*cspread}
CCW4a clk4a 0 {0.15f*wire*cspread}

* The ring starts from a set state, which is quicker than leaving the
* metastable point of an even ring.
.ic v(xdco.ring5)={vdd} v(xdco.ring6)={vdd} v(xdco.ring7)={vdd}
+   v(xdco.ring1)=0 v(xdco.ring2)=0 v(xdco.ring3)=0
+   v(xdco.ring0)={vdd/2} v(xdco.ring4)={vdd/2}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=trap
.tran 2p {tstop} 0 2p
.control
run
write model_dco.raw v(ph0)
.endc
.end
