* kfc_dco drift bench
* ------------------------------------------------------------------------------
* dco_drift.sp   kfc_dco drift after a supply ramp or an MSB step
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_dco.sp
.include kit_cells.sp
.include bank_drivers.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* With toggled = 0 the ring starts from the supply ramp at coarse and the
* windows are timed from 0. With toggled = 1 it starts with c6 inverted and
* c6 steps back to coarse at t_msb, from which the windows are timed. At
* slow the ramp start is within 0.5 ppm of its end 40 ns after the ramp, so
* the 20 ns lead leaves the MSB windows clear of it.

.param wire    = 1
.param coarse  = 34
.param fine    = 16
.param toggled = 0
.param edge    = 15p
.param step    = 4p
.param t_msb   = 20n
.param t_start = {toggled ? t_msb : 0}
.param t_stop  = {t_start + 60.2n}

.param b0      = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1      = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2      = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3      = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4      = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5      = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6      = {floor(coarse/64) - 2*floor(coarse/128)}
.param b6_lead = {abs(b6 - toggled)}

.csparam t_start = {t_start}

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------

VDD   vdd       0 PWL(0 0 200p {vdd})
VEN   en_drive  vdd 0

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
* Coarse and fine codes
* ------------------------------------------------------------------------------

VC0   c0_drive  0 {vdd*b0}
VC1   c1_drive  0 {vdd*b1}
VC2   c2_drive  0 {vdd*b2}
VC3   c3_drive  0 {vdd*b3}
VC4   c4_drive  0 {vdd*b4}
VC5   c5_drive  0 {vdd*b5}
VC6   c6_drive  0 PWL(0 {vdd*b6_lead} {t_msb} {vdd*b6_lead} {t_msb + edge} {vdd*b6})

VF0   f0_drive  0 {fine > 0  ? vdd : 0}
VF1   f1_drive  0 {fine > 1  ? vdd : 0}
VF2   f2_drive  0 {fine > 2  ? vdd : 0}
VF3   f3_drive  0 {fine > 3  ? vdd : 0}
VF4   f4_drive  0 {fine > 4  ? vdd : 0}
VF5   f5_drive  0 {fine > 5  ? vdd : 0}
VF6   f6_drive  0 {fine > 6  ? vdd : 0}
VF7   f7_drive  0 {fine > 7  ? vdd : 0}
VF8   f8_drive  0 {fine > 8  ? vdd : 0}
VF9   f9_drive  0 {fine > 9  ? vdd : 0}
VF10  f10_drive 0 {fine > 10 ? vdd : 0}
VF11  f11_drive 0 {fine > 11 ? vdd : 0}
VF12  f12_drive 0 {fine > 12 ? vdd : 0}
VF13  f13_drive 0 {fine > 13 ? vdd : 0}
VF14  f14_drive 0 {fine > 14 ? vdd : 0}
VF15  f15_drive 0 {fine > 15 ? vdd : 0}
VF16  f16_drive 0 {fine > 16 ? vdd : 0}
VF17  f17_drive 0 {fine > 17 ? vdd : 0}
VF18  f18_drive 0 {fine > 18 ? vdd : 0}
VF19  f19_drive 0 {fine > 19 ? vdd : 0}
VF20  f20_drive 0 {fine > 20 ? vdd : 0}
VF21  f21_drive 0 {fine > 21 ? vdd : 0}
VF22  f22_drive 0 {fine > 22 ? vdd : 0}
VF23  f23_drive 0 {fine > 23 ? vdd : 0}
VF24  f24_drive 0 {fine > 24 ? vdd : 0}
VF25  f25_drive 0 {fine > 25 ? vdd : 0}
VF26  f26_drive 0 {fine > 26 ? vdd : 0}
VF27  f27_drive 0 {fine > 27 ? vdd : 0}
VF28  f28_drive 0 {fine > 28 ? vdd : 0}
VF29  f29_drive 0 {fine > 29 ? vdd : 0}
VF30  f30_drive 0 {fine > 30 ? vdd : 0}
VF31  f31_drive 0 {fine > 31 ? vdd : 0}

* Every control bit drives its gate through 100 ohm, the bank bits at their
* buffers. Tied straight to the gates, the near-zero branch currents stalled
* ngspice with too small a step.
RDen  en    en_drive  100
RDc0  cin0  c0_drive  100
RDc1  cin1  c1_drive  100
RDc2  cin2  c2_drive  100
RDc3  cin3  c3_drive  100
RDc4  cin4  c4_drive  100
RDc5  cin5  c5_drive  100
RDc6  cin6  c6_drive  100
RDf0  fin0  f0_drive  100
RDf1  fin1  f1_drive  100
RDf2  fin2  f2_drive  100
RDf3  fin3  f3_drive  100
RDf4  fin4  f4_drive  100
RDf5  fin5  f5_drive  100
RDf6  fin6  f6_drive  100
RDf7  fin7  f7_drive  100
RDf8  fin8  f8_drive  100
RDf9  fin9  f9_drive  100
RDf10 fin10 f10_drive 100
RDf11 fin11 f11_drive 100
RDf12 fin12 f12_drive 100
RDf13 fin13 f13_drive 100
RDf14 fin14 f14_drive 100
RDf15 fin15 f15_drive 100
RDf16 fin16 f16_drive 100
RDf17 fin17 f17_drive 100
RDf18 fin18 f18_drive 100
RDf19 fin19 f19_drive 100
RDf20 fin20 f20_drive 100
RDf21 fin21 f21_drive 100
RDf22 fin22 f22_drive 100
RDf23 fin23 f23_drive 100
RDf24 fin24 f24_drive 100
RDf25 fin25 f25_drive 100
RDf26 fin26 f26_drive 100
RDf27 fin27 f27_drive 100
RDf28 fin28 f28_drive 100
RDf29 fin29 f29_drive 100
RDf30 fin30 f30_drive 100
RDf31 fin31 f31_drive 100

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

* At 4 ps a line through every edge of a window, each placed on a cubic,
* held the slow corner's ramp drift within 0.6 ppm of a 1 ps run.
.options method=trap
.tran {step} {t_stop} 0 {step}

.control
run
print t_start
write dco_drift.raw v(ph0)
rusage totiter tranpoints
.endc

.end
