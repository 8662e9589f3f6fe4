* ------------------------------------------------------------------------------
* kfc_dco.sp   eight-phase ring DCO with capacitor banks
* ------------------------------------------------------------------------------

.subckt kfc_dco vdd vss en
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ------------------------------------------------------------------------------
* Enable and supply header
* ------------------------------------------------------------------------------
* The resistor takes the place of the PMOS half of an enable inverter, which
* keeps the block within its transistor count. It draws 1.4 uA while enabled.
NEN     enb      en       vss    vss   nmos_lvt  l=20n  nfin=1    $ only holds enb low
REN     vdd      enb      {500k*rspread}
NHEAD   vring    enb      vdd    vdd   pmos_lvt  l=20n  nfin=900  $ light starving, 44 mV drop at tt
CWENB   enb      vss      {0.15f*wire*cspread}
CWRING  vring    vss      {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* ring<p> drives ring<p+5 mod 8>, so each tap lags the one before by an eighth
* of a period. The cross-coupled pairs hold ring<p> and ring<p+4> apart, which
* keeps the even ring out of its latched state at start-up.

* forward inverters
NFP0    ring5    ring0    vring  vdd   pmos_lvt  l=70n  nfin=220  $ long channel for flicker
NFN0    ring5    ring0    vss    vss   nmos_lvt  l=70n  nfin=220  $ sets power and range
NFP1    ring6    ring1    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN1    ring6    ring1    vss    vss   nmos_lvt  l=70n  nfin=220
NFP2    ring7    ring2    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN2    ring7    ring2    vss    vss   nmos_lvt  l=70n  nfin=220
NFP3    ring0    ring3    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN3    ring0    ring3    vss    vss   nmos_lvt  l=70n  nfin=220
NFP4    ring1    ring4    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN4    ring1    ring4    vss    vss   nmos_lvt  l=70n  nfin=220
NFP5    ring2    ring5    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN5    ring2    ring5    vss    vss   nmos_lvt  l=70n  nfin=220
NFP6    ring3    ring6    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN6    ring3    ring6    vss    vss   nmos_lvt  l=70n  nfin=220
NFP7    ring4    ring7    vring  vdd   pmos_lvt  l=70n  nfin=220
NFN7    ring4    ring7    vss    vss   nmos_lvt  l=70n  nfin=220

* cross-coupled inverters
NXP0    ring4    ring0    vring  vdd   pmos_lvt  l=70n  nfin=110  $ half the forward drive
NXN0    ring4    ring0    vss    vss   nmos_lvt  l=70n  nfin=110
NXP1    ring5    ring1    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN1    ring5    ring1    vss    vss   nmos_lvt  l=70n  nfin=110
NXP2    ring6    ring2    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN2    ring6    ring2    vss    vss   nmos_lvt  l=70n  nfin=110
NXP3    ring7    ring3    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN3    ring7    ring3    vss    vss   nmos_lvt  l=70n  nfin=110
NXP4    ring0    ring4    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN4    ring0    ring4    vss    vss   nmos_lvt  l=70n  nfin=110
NXP5    ring1    ring5    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN5    ring1    ring5    vss    vss   nmos_lvt  l=70n  nfin=110
NXP6    ring2    ring6    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN6    ring2    ring6    vss    vss   nmos_lvt  l=70n  nfin=110
NXP7    ring3    ring7    vring  vdd   pmos_lvt  l=70n  nfin=110
NXN7    ring3    ring7    vss    vss   nmos_lvt  l=70n  nfin=110

* tap wiring
CTAP0   ring0    vss      {1f*wire*cspread}
CTAP1   ring1    vss      {1f*wire*cspread}
CTAP2   ring2    vss      {1f*wire*cspread}
CTAP3   ring3    vss      {1f*wire*cspread}
CTAP4   ring4    vss      {1f*wire*cspread}
CTAP5   ring5    vss      {1f*wire*cspread}
CTAP6   ring6    vss      {1f*wire*cspread}
CTAP7   ring7    vss      {1f*wire*cspread}

* ------------------------------------------------------------------------------
* Phase buffers and dummy clock loads
* ------------------------------------------------------------------------------
* Each buffer inverts, so ph<k> is taken from ring<k+4 mod 8>.
NBP0    ph0      ring4    vdd    vdd   pmos_lvt  l=20n  nfin=6    $ drives the phase's route and gates
NBN0    ph0      ring4    vss    vss   nmos_lvt  l=20n  nfin=6
NBP1    ph1      ring5    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN1    ph1      ring5    vss    vss   nmos_lvt  l=20n  nfin=6
NBP2    ph2      ring6    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN2    ph2      ring6    vss    vss   nmos_lvt  l=20n  nfin=6
NBP3    ph3      ring7    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN3    ph3      ring7    vss    vss   nmos_lvt  l=20n  nfin=6
NBP4    ph4      ring0    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN4    ph4      ring0    vss    vss   nmos_lvt  l=20n  nfin=6
NBP5    ph5      ring1    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN5    ph5      ring1    vss    vss   nmos_lvt  l=20n  nfin=6
NBP6    ph6      ring2    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN6    ph6      ring2    vss    vss   nmos_lvt  l=20n  nfin=6
NBP7    ph7      ring3    vdd    vdd   pmos_lvt  l=20n  nfin=6
NBN7    ph7      ring3    vss    vss   nmos_lvt  l=20n  nfin=6

* The dummies bring every phase to two standard clock inputs, matching the
* divider and I/Q buffer inputs on ph0, ph2 and ph4.
NDP1a   dummy1a  ph1      vdd    vdd   pmos_lvt  l=20n  nfin=2    $ standard clock input
NDN1a   dummy1a  ph1      vss    vss   nmos_lvt  l=20n  nfin=2
CWD1a   dummy1a  vss      {0.15f*wire*cspread}
NDP1b   dummy1b  ph1      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN1b   dummy1b  ph1      vss    vss   nmos_lvt  l=20n  nfin=2
CWD1b   dummy1b  vss      {0.15f*wire*cspread}
NDP2a   dummy2a  ph2      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN2a   dummy2a  ph2      vss    vss   nmos_lvt  l=20n  nfin=2
CWD2a   dummy2a  vss      {0.15f*wire*cspread}
NDP3a   dummy3a  ph3      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN3a   dummy3a  ph3      vss    vss   nmos_lvt  l=20n  nfin=2
CWD3a   dummy3a  vss      {0.15f*wire*cspread}
NDP3b   dummy3b  ph3      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN3b   dummy3b  ph3      vss    vss   nmos_lvt  l=20n  nfin=2
CWD3b   dummy3b  vss      {0.15f*wire*cspread}
NDP4a   dummy4a  ph4      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN4a   dummy4a  ph4      vss    vss   nmos_lvt  l=20n  nfin=2
CWD4a   dummy4a  vss      {0.15f*wire*cspread}
NDP5a   dummy5a  ph5      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN5a   dummy5a  ph5      vss    vss   nmos_lvt  l=20n  nfin=2
CWD5a   dummy5a  vss      {0.15f*wire*cspread}
NDP5b   dummy5b  ph5      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN5b   dummy5b  ph5      vss    vss   nmos_lvt  l=20n  nfin=2
CWD5b   dummy5b  vss      {0.15f*wire*cspread}
NDP6a   dummy6a  ph6      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN6a   dummy6a  ph6      vss    vss   nmos_lvt  l=20n  nfin=2
CWD6a   dummy6a  vss      {0.15f*wire*cspread}
NDP6b   dummy6b  ph6      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN6b   dummy6b  ph6      vss    vss   nmos_lvt  l=20n  nfin=2
CWD6b   dummy6b  vss      {0.15f*wire*cspread}
NDP7a   dummy7a  ph7      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN7a   dummy7a  ph7      vss    vss   nmos_lvt  l=20n  nfin=2
CWD7a   dummy7a  vss      {0.15f*wire*cspread}
NDP7b   dummy7b  ph7      vdd    vdd   pmos_lvt  l=20n  nfin=2
NDN7b   dummy7b  ph7      vss    vss   nmos_lvt  l=20n  nfin=2
CWD7b   dummy7b  vss      {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Capacitor banks
* ------------------------------------------------------------------------------
* The switch nodes of the banks sit at vbias, about a third of vdd, which
* keeps the drive of a closed switch. An open fine switch stays off, because
* its 1 fF load holds its nodes between 109 and 346 mV at tt. The nodes of an
* open coarse switch follow the ring almost fully, from about -95 to 570 mV
* at tt, so that switch is in weak inversion at the bottom of each swing.
* Every start and code change couples the ring's mean voltage into the switch
* nodes through about 2.7 pF of bank, and vbias must return within a few
* nanoseconds or the ring drifts for tens of them. The divider's 442 ohm
* against the coarse bank and CB (2.65 pF) gives a time constant of 1.2 ns
* at tt and 1.5 ns at slow. Behind it the coarse cells return through their
* own resistors in 1 ns and the fine cells in 2.9 ns (1.3 and 3.9 ns at slow).
* The slow-and-cold crossing (ss, 0.665 V, -40 C) needs this stiffness: its
* faster ring sits at coarse code 22, where about 55 fF of closed bank on each
* node returns to vbias, and a divider of twice these resistances left the
* ring 31 ppm from its final frequency 20 ns after a start.
RB1     vdd      vbias    {1.34k*rspread}                  $ 350 uA with RB2 at tt, 0.25 mW
RB2     vbias    vss      {0.66k*rspread}                  $ vbias = 0.33 vdd
CB      vbias    vss      {100f*cspread}
CWBIAS  vbias    vss      {0.15f*wire*cspread}

* coarse bank, binary, low bits trimmed for even carries
XC0    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c0   vbias vss kfc_dco_coarse cap=2.732f fins=3
XC1    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c1   vbias vss kfc_dco_coarse cap=5.17f fins=6
XC2    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c2   vbias vss kfc_dco_coarse cap=10.15f fins=12
XC3    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c3   vbias vss kfc_dco_coarse cap=20.11f fins=24
XC4    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c4   vbias vss kfc_dco_coarse cap=40.12f fins=48
XC5    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c5   vbias vss kfc_dco_coarse cap=80.07f fins=96
XC6    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 c6   vbias vss kfc_dco_coarse cap=160f fins=192

* fine bank, unit cells
XF0    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f0   vbias vss kfc_dco_fine
XF1    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f1   vbias vss kfc_dco_fine
XF2    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f2   vbias vss kfc_dco_fine
XF3    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f3   vbias vss kfc_dco_fine
XF4    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f4   vbias vss kfc_dco_fine
XF5    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f5   vbias vss kfc_dco_fine
XF6    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f6   vbias vss kfc_dco_fine
XF7    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f7   vbias vss kfc_dco_fine
XF8    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f8   vbias vss kfc_dco_fine
XF9    ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f9   vbias vss kfc_dco_fine
XF10   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f10  vbias vss kfc_dco_fine
XF11   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f11  vbias vss kfc_dco_fine
XF12   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f12  vbias vss kfc_dco_fine
XF13   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f13  vbias vss kfc_dco_fine
XF14   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f14  vbias vss kfc_dco_fine
XF15   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f15  vbias vss kfc_dco_fine
XF16   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f16  vbias vss kfc_dco_fine
XF17   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f17  vbias vss kfc_dco_fine
XF18   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f18  vbias vss kfc_dco_fine
XF19   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f19  vbias vss kfc_dco_fine
XF20   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f20  vbias vss kfc_dco_fine
XF21   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f21  vbias vss kfc_dco_fine
XF22   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f22  vbias vss kfc_dco_fine
XF23   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f23  vbias vss kfc_dco_fine
XF24   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f24  vbias vss kfc_dco_fine
XF25   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f25  vbias vss kfc_dco_fine
XF26   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f26  vbias vss kfc_dco_fine
XF27   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f27  vbias vss kfc_dco_fine
XF28   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f28  vbias vss kfc_dco_fine
XF29   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f29  vbias vss kfc_dco_fine
XF30   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f30  vbias vss kfc_dco_fine
XF31   ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 f31  vbias vss kfc_dco_fine

.ends kfc_dco

* ------------------------------------------------------------------------------
* Bank cells
* ------------------------------------------------------------------------------
* One switch per stage pair closes a capacitor from each node of the pair onto
* a common point, which is a virtual ground for the antiphase taps.
.subckt kfc_dco_coarse ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ctl vbias vss
+ cap=1f fins=1
* switch fins follow the capacitor, for the same time constant
NS0     mid0     ctl      mid4   vss   nmos_lvt  l=20n  nfin={fins}
NS1     mid1     ctl      mid5   vss   nmos_lvt  l=20n  nfin={fins}
NS2     mid2     ctl      mid6   vss   nmos_lvt  l=20n  nfin={fins}
NS3     mid3     ctl      mid7   vss   nmos_lvt  l=20n  nfin={fins}
C0      ring0    mid0     {cap*cspread}
C1      ring1    mid1     {cap*cspread}
C2      ring2    mid2     {cap*cspread}
C3      ring3    mid3     {cap*cspread}
C4      ring4    mid4     {cap*cspread}
C5      ring5    mid5     {cap*cspread}
C6      ring6    mid6     {cap*cspread}
C7      ring7    mid7     {cap*cspread}
R0      mid0     vbias    {1n/cap*rspread}
R1      mid1     vbias    {1n/cap*rspread}
R2      mid2     vbias    {1n/cap*rspread}
R3      mid3     vbias    {1n/cap*rspread}
R4      mid4     vbias    {1n/cap*rspread}
R5      mid5     vbias    {1n/cap*rspread}
R6      mid6     vbias    {1n/cap*rspread}
R7      mid7     vbias    {1n/cap*rspread}
CW0     mid0     vss      {0.15f*wire*cspread}
CW1     mid1     vss      {0.15f*wire*cspread}
CW2     mid2     vss      {0.15f*wire*cspread}
CW3     mid3     vss      {0.15f*wire*cspread}
CW4     mid4     vss      {0.15f*wire*cspread}
CW5     mid5     vss      {0.15f*wire*cspread}
CW6     mid6     vss      {0.15f*wire*cspread}
CW7     mid7     vss      {0.15f*wire*cspread}
.ends kfc_dco_coarse

* The fine cell switches a larger capacitor against a fixed load on each
* switch node. Its step then depends less on the wire load of those nodes.
.subckt kfc_dco_fine ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ctl vbias vss
NS0     mid0     ctl      mid4   vss   nmos_lvt  l=20n  nfin=2    $ short against the capacitor
NS1     mid1     ctl      mid5   vss   nmos_lvt  l=20n  nfin=2
NS2     mid2     ctl      mid6   vss   nmos_lvt  l=20n  nfin=2
NS3     mid3     ctl      mid7   vss   nmos_lvt  l=20n  nfin=2
C0      ring0    mid0     {0.6f*cspread}
C1      ring1    mid1     {0.6f*cspread}
C2      ring2    mid2     {0.6f*cspread}
C3      ring3    mid3     {0.6f*cspread}
C4      ring4    mid4     {0.6f*cspread}
C5      ring5    mid5     {0.6f*cspread}
C6      ring6    mid6     {0.6f*cspread}
C7      ring7    mid7     {0.6f*cspread}
CL0     mid0     vss      {1f*cspread}
CL1     mid1     vss      {1f*cspread}
CL2     mid2     vss      {1f*cspread}
CL3     mid3     vss      {1f*cspread}
CL4     mid4     vss      {1f*cspread}
CL5     mid5     vss      {1f*cspread}
CL6     mid6     vss      {1f*cspread}
CL7     mid7     vss      {1f*cspread}
R0      mid0     vbias    {1.67meg*rspread}
R1      mid1     vbias    {1.67meg*rspread}
R2      mid2     vbias    {1.67meg*rspread}
R3      mid3     vbias    {1.67meg*rspread}
R4      mid4     vbias    {1.67meg*rspread}
R5      mid5     vbias    {1.67meg*rspread}
R6      mid6     vbias    {1.67meg*rspread}
R7      mid7     vbias    {1.67meg*rspread}
CW0     mid0     vss      {0.15f*wire*cspread}
CW1     mid1     vss      {0.15f*wire*cspread}
CW2     mid2     vss      {0.15f*wire*cspread}
CW3     mid3     vss      {0.15f*wire*cspread}
CW4     mid4     vss      {0.15f*wire*cspread}
CW5     mid5     vss      {0.15f*wire*cspread}
CW6     mid6     vss      {0.15f*wire*cspread}
CW7     mid7     vss      {0.15f*wire*cspread}
.ends kfc_dco_fine
