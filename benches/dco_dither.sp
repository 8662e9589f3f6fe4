* kfc_dco dithered fine bank bench
* ------------------------------------------------------------------------------
* dco_dither.sp   kfc_dco fine step, static and dithered
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_dco.sp
.include kit_cells.sp
.include bank_drivers.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Four segments at one coarse code: fine code low, low dithered by one code
* each way, high dithered likewise, then high. A dithered code changes every
* update, as the MASH clocked at 500 MHz can, so one dither period is two
* updates. Each segment is timed over a whole number of dither periods that
* end half an update before the segment does, so that the ring's phase is
* read midway through an update, where it grows linearly between two edges.
* The ring starts from .ic and takes about 15 ns to settle, hence the lead.

.param wire    = 1
.param coarse  = 34
.param low     = 12
.param high    = 20
.param edge    = 15p
.param update  = 2n
.param period  = {2*update}
.param lead    = 16n
.param settle  = {period}
.param timed   = {period}
.param t1      = {lead + timed}
.param t2      = {t1 + settle + timed}
.param t3      = {t2 + settle + timed}
.param t4      = {t3 + settle + timed}
.param pulses  = {floor((settle + timed)/period + 0.5)}
.param t_stop  = {t4 + 0.5n}
.param end1    = {t1 - update/2}
.param end2    = {t2 - update/2}
.param end3    = {t3 - update/2}
.param end4    = {t4 - update/2}

.param b0      = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1      = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2      = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3      = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4      = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5      = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6      = {floor(coarse/64) - 2*floor(coarse/128)}

.csparam end1  = {end1}
.csparam end2  = {end2}
.csparam end3  = {end3}
.csparam end4  = {end4}
.csparam timed = {timed}

* ------------------------------------------------------------------------------
* Fine cell drive
* ------------------------------------------------------------------------------
* The static level of each segment plus, in the two dithered segments, a
* train of whole pulses on cells low-1 and low, or high-1 and high. Both
* cells of a pair rise and fall together, so the code steps by two.

.subckt fine_drive cell index=0
VS    static  0       PWL(0 {index < low ? vdd : 0}
+                         {t1} {index < low ? vdd : 0} {t1 + edge} {index < low - 1 ? vdd : 0}
+                         {t2} {index < low - 1 ? vdd : 0} {t2 + edge} {index < high - 1 ? vdd : 0}
+                         {t3} {index < high - 1 ? vdd : 0} {t3 + edge} {index < high ? vdd : 0})
VDL   dither  static  PULSE(0 {index == low - 1 || index == low ? vdd : 0}
+                           {t1} {edge} {edge} {update - edge} {period} {pulses})
VDH   drive   dither  PULSE(0 {index == high - 1 || index == high ? vdd : 0}
+                           {t2} {edge} {edge} {update - edge} {period} {pulses})
RD    cell    drive   100
.ends fine_drive

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

VDD   vdd       0 {vdd}
VEN   en_drive  0 {vdd}

XDCO  vdd 0 en
+     c0 c1 c2 c3 c4 c5 c6
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+     f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+     ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+     kfc_dco

* ------------------------------------------------------------------------------
* Bank drivers
* ------------------------------------------------------------------------------
* Each bank bit reaches kfc_dco through the kit's buffer and 0.15 fF of wire,
* on the logic's supply vddl, an ideal source at the corner's vdd. The bench
* writes the buffer's netlist, kit_cells.sp, into the run folder
* (benches/kitcell.py).

VDDL  vddl      0 {vdd}

XBANK vddl 0
+     cin0 cin1 cin2 cin3 cin4 cin5 cin6
+     fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15
+     fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27 fin28 fin29
+     fin30 fin31
+     c0 c1 c2 c3 c4 c5 c6
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+     f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+     kfc_bank_drivers

* ------------------------------------------------------------------------------
* Coarse code
* ------------------------------------------------------------------------------

VC0   c0_drive  0 {vdd*b0}
VC1   c1_drive  0 {vdd*b1}
VC2   c2_drive  0 {vdd*b2}
VC3   c3_drive  0 {vdd*b3}
VC4   c4_drive  0 {vdd*b4}
VC5   c5_drive  0 {vdd*b5}
VC6   c6_drive  0 {vdd*b6}

* Every control bit drives its gate through 100 ohm, the bank bits at their
* buffers and the fine cells inside fine_drive. Tied straight to the gates,
* the near-zero branch currents stalled ngspice with too small a step.
RDen  en    en_drive  100
RDc0  cin0  c0_drive  100
RDc1  cin1  c1_drive  100
RDc2  cin2  c2_drive  100
RDc3  cin3  c3_drive  100
RDc4  cin4  c4_drive  100
RDc5  cin5  c5_drive  100
RDc6  cin6  c6_drive  100

* ------------------------------------------------------------------------------
* Fine codes
* ------------------------------------------------------------------------------

XF0   fin0  fine_drive index=0
XF1   fin1  fine_drive index=1
XF2   fin2  fine_drive index=2
XF3   fin3  fine_drive index=3
XF4   fin4  fine_drive index=4
XF5   fin5  fine_drive index=5
XF6   fin6  fine_drive index=6
XF7   fin7  fine_drive index=7
XF8   fin8  fine_drive index=8
XF9   fin9  fine_drive index=9
XF10  fin10 fine_drive index=10
XF11  fin11 fine_drive index=11
XF12  fin12 fine_drive index=12
XF13  fin13 fine_drive index=13
XF14  fin14 fine_drive index=14
XF15  fin15 fine_drive index=15
XF16  fin16 fine_drive index=16
XF17  fin17 fine_drive index=17
XF18  fin18 fine_drive index=18
XF19  fin19 fine_drive index=19
XF20  fin20 fine_drive index=20
XF21  fin21 fine_drive index=21
XF22  fin22 fine_drive index=22
XF23  fin23 fine_drive index=23
XF24  fin24 fine_drive index=24
XF25  fin25 fine_drive index=25
XF26  fin26 fine_drive index=26
XF27  fin27 fine_drive index=27
XF28  fin28 fine_drive index=28
XF29  fin29 fine_drive index=29
XF30  fin30 fine_drive index=30
XF31  fin31 fine_drive index=31

* ------------------------------------------------------------------------------
* Phase loads
* ------------------------------------------------------------------------------

* routing to the other blocks
CWP0  ph0  0  {1f*wire*cspread}
CWP1  ph1  0  {1f*wire*cspread}
CWP2  ph2  0  {1f*wire*cspread}
CWP3  ph3  0  {1f*wire*cspread}
CWP4  ph4  0  {1f*wire*cspread}
CWP5  ph5  0  {1f*wire*cspread}
CWP6  ph6  0  {1f*wire*cspread}
CWP7  ph7  0  {1f*wire*cspread}

* TDC input inverter on every phase, driving two sampler gates as in kfc_tdc
NTP0  tdc0 ph0 vdd vdd pmos_lvt l=20n nfin=2
NTN0  tdc0 ph0 0   0   nmos_lvt l=20n nfin=2
NS0a  0    tdc0 0 0 nmos_lvt l=20n nfin=2
NS0b  0    tdc0 0 0 nmos_lvt l=20n nfin=2
CWT0  tdc0 0   {0.15f*wire*cspread}
NTP1  tdc1 ph1 vdd vdd pmos_lvt l=20n nfin=2
NTN1  tdc1 ph1 0   0   nmos_lvt l=20n nfin=2
NS1a  0    tdc1 0 0 nmos_lvt l=20n nfin=2
NS1b  0    tdc1 0 0 nmos_lvt l=20n nfin=2
CWT1  tdc1 0   {0.15f*wire*cspread}
NTP2  tdc2 ph2 vdd vdd pmos_lvt l=20n nfin=2
NTN2  tdc2 ph2 0   0   nmos_lvt l=20n nfin=2
NS2a  0    tdc2 0 0 nmos_lvt l=20n nfin=2
NS2b  0    tdc2 0 0 nmos_lvt l=20n nfin=2
CWT2  tdc2 0   {0.15f*wire*cspread}
NTP3  tdc3 ph3 vdd vdd pmos_lvt l=20n nfin=2
NTN3  tdc3 ph3 0   0   nmos_lvt l=20n nfin=2
NS3a  0    tdc3 0 0 nmos_lvt l=20n nfin=2
NS3b  0    tdc3 0 0 nmos_lvt l=20n nfin=2
CWT3  tdc3 0   {0.15f*wire*cspread}
NTP4  tdc4 ph4 vdd vdd pmos_lvt l=20n nfin=2
NTN4  tdc4 ph4 0   0   nmos_lvt l=20n nfin=2
NS4a  0    tdc4 0 0 nmos_lvt l=20n nfin=2
NS4b  0    tdc4 0 0 nmos_lvt l=20n nfin=2
CWT4  tdc4 0   {0.15f*wire*cspread}
NTP5  tdc5 ph5 vdd vdd pmos_lvt l=20n nfin=2
NTN5  tdc5 ph5 0   0   nmos_lvt l=20n nfin=2
NS5a  0    tdc5 0 0 nmos_lvt l=20n nfin=2
NS5b  0    tdc5 0 0 nmos_lvt l=20n nfin=2
CWT5  tdc5 0   {0.15f*wire*cspread}
NTP6  tdc6 ph6 vdd vdd pmos_lvt l=20n nfin=2
NTN6  tdc6 ph6 0   0   nmos_lvt l=20n nfin=2
NS6a  0    tdc6 0 0 nmos_lvt l=20n nfin=2
NS6b  0    tdc6 0 0 nmos_lvt l=20n nfin=2
CWT6  tdc6 0   {0.15f*wire*cspread}
NTP7  tdc7 ph7 vdd vdd pmos_lvt l=20n nfin=2
NTN7  tdc7 ph7 0   0   nmos_lvt l=20n nfin=2
NS7a  0    tdc7 0 0 nmos_lvt l=20n nfin=2
NS7b  0    tdc7 0 0 nmos_lvt l=20n nfin=2
CWT7  tdc7 0   {0.15f*wire*cspread}

* divider and I/Q buffer clock inputs
NCP0a clk0a ph0 vdd vdd pmos_lvt l=20n nfin=2
NCN0a clk0a ph0 0   0   nmos_lvt l=20n nfin=2
CCW0a clk0a 0   {0.15f*wire*cspread}
NCP0b clk0b ph0 vdd vdd pmos_lvt l=20n nfin=2
NCN0b clk0b ph0 0   0   nmos_lvt l=20n nfin=2
CCW0b clk0b 0   {0.15f*wire*cspread}
NCP2a clk2a ph2 vdd vdd pmos_lvt l=20n nfin=2
NCN2a clk2a ph2 0   0   nmos_lvt l=20n nfin=2
CCW2a clk2a 0   {0.15f*wire*cspread}
NCP4a clk4a ph4 vdd vdd pmos_lvt l=20n nfin=2
NCN4a clk4a ph4 0   0   nmos_lvt l=20n nfin=2
CCW4a clk4a 0   {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The ring starts from three taps high, three low and two midway. Without
* .ic the even ring would first have to leave its metastable point.

.ic v(xdco.ring5)={vdd} v(xdco.ring6)={vdd} v(xdco.ring7)={vdd}
+   v(xdco.ring1)=0 v(xdco.ring2)=0 v(xdco.ring3)=0
+   v(xdco.ring0)={vdd/2} v(xdco.ring4)={vdd/2}

.options method=trap
.tran 2p {t_stop} 0 2p

.control
run
print end1 end2 end3 end4 timed
write dco_dither.raw v(ph0)
rusage totiter tranpoints
.endc

.end
