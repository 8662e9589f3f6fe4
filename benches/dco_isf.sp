* kfc_dco impulse sensitivity bench
* ------------------------------------------------------------------------------
* dco_isf.sp   kfc_dco charge kicks for the impulse sensitivity
* ------------------------------------------------------------------------------

.include corners/slow.sp
.include ../analog/kfc_dco.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* The kicks are driven through the global nodes kick_*, which the probed copy
* of the netlist turns into currents into ring0, vring, enb, ph0 and across
* one closed switch of a coarse and of a fine cell. Slots are 1.853 periods
* apart, so that the kicks of every node fall at phases spread over the cycle.
*
* The first ring kick of the pair is single and the second doubled, three
* periods apart, which checks that the kicks stay linear. A charge on enb
* moves the header's gate, and the ring's phase follows it with a time
* constant of about 0.3 ns. The three enb kicks therefore come last and 8.3
* periods apart, so that none spills into the next kick.

.param wire     = 1
.param coarse   = 9
.param fine     = 14
.param period   = 249.9p
.param slot     = {1.853*period}
.param t_pair   = 3.6n
.param t_first  = {t_pair + 6*period}
.param slots    = 44
.param t_enb    = {t_first + slots*slot}
.param enb_gap  = {8.3*period}
.param t_stop   = {t_enb + 2*enb_gap + 6.5*period}
.param rise     = 0.5p
.param flat     = 2p
.param width    = {rise + flat}
.param q_ring   = 2f
.param q_vring  = 8f
.param q_coarse = 2f
.param q_fine   = 0.5f
.param q_ph     = 0.5f
.param q_enb    = 0.5f

.param b0       = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1       = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2       = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3       = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4       = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5       = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6       = {floor(coarse/64) - 2*floor(coarse/128)}

.csparam t_pair  = {t_pair}
.csparam t_first = {t_first}
.csparam slot    = {slot}
.csparam width   = {width}

.global kick_ringsum kick_vring kick_enb kick_ph kick_coarse kick_fine

* ------------------------------------------------------------------------------
* Supply, enable and oscillator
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
* Kicks
* ------------------------------------------------------------------------------
* Each source gives the kick current in amperes as a voltage and stops after
* its last slot. Ring kicks take the even slots, and the odd slots cycle
* through vring, coarse, fine, and ph0 or none in turn.

VKR   kick_ring   0 PULSE(0 {q_ring/width} {t_first} {rise} {rise} {flat} {2*slot} {floor((slots - 1)/2) + 1})
VKP1  kick_pair1  0 PULSE(0 {q_ring/width} {t_pair} {rise} {rise} {flat} 1 1)
VKP2  kick_pair2  0 PULSE(0 {2*q_ring/width} {t_pair + 3*period} {rise} {rise} {flat} 1 1)
BKR   kick_ringsum 0 V = v(kick_ring) + v(kick_pair1) + v(kick_pair2)
VKV   kick_vring  0 PULSE(0 {q_vring/width} {t_first + slot} {rise} {rise} {flat} {8*slot} {floor((slots - 2)/8) + 1})
VKC   kick_coarse 0 PULSE(0 {q_coarse/width} {t_first + 3*slot} {rise} {rise} {flat} {8*slot} {floor((slots - 4)/8) + 1})
VKF   kick_fine   0 PULSE(0 {q_fine/width} {t_first + 5*slot} {rise} {rise} {flat} {8*slot} {floor((slots - 6)/8) + 1})
VKH   kick_ph     0 PULSE(0 {q_ph/width} {t_first + 7*slot} {rise} {rise} {flat} {16*slot} {floor((slots - 8)/16) + 1})
VKE   kick_enb    0 PULSE(0 {q_enb/width} {t_enb} {rise} {rise} {flat} {enb_gap} 3)

* ------------------------------------------------------------------------------
* Coarse and fine codes
* ------------------------------------------------------------------------------

VC0   c0_drive  0 {vdd*b0}
VC1   c1_drive  0 {vdd*b1}
VC2   c2_drive  0 {vdd*b2}
VC3   c3_drive  0 {vdd*b3}
VC4   c4_drive  0 {vdd*b4}
VC5   c5_drive  0 {vdd*b5}
VC6   c6_drive  0 {vdd*b6}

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

* Control bits drive their gates through 100 ohm, as in the other DCO decks,
* because a source tied straight to a gate stalls the time step.
RDen  en  en_drive  100
RDc0  c0  c0_drive  100
RDc1  c1  c1_drive  100
RDc2  c2  c2_drive  100
RDc3  c3  c3_drive  100
RDc4  c4  c4_drive  100
RDc5  c5  c5_drive  100
RDc6  c6  c6_drive  100
RDf0  f0  f0_drive  100
RDf1  f1  f1_drive  100
RDf2  f2  f2_drive  100
RDf3  f3  f3_drive  100
RDf4  f4  f4_drive  100
RDf5  f5  f5_drive  100
RDf6  f6  f6_drive  100
RDf7  f7  f7_drive  100
RDf8  f8  f8_drive  100
RDf9  f9  f9_drive  100
RDf10 f10 f10_drive 100
RDf11 f11 f11_drive 100
RDf12 f12 f12_drive 100
RDf13 f13 f13_drive 100
RDf14 f14 f14_drive 100
RDf15 f15 f15_drive 100
RDf16 f16 f16_drive 100
RDf17 f17 f17_drive 100
RDf18 f18 f18_drive 100
RDf19 f19 f19_drive 100
RDf20 f20 f20_drive 100
RDf21 f21 f21_drive 100
RDf22 f22 f22_drive 100
RDf23 f23 f23_drive 100
RDf24 f24 f24_drive 100
RDf25 f25 f25_drive 100
RDf26 f26 f26_drive 100
RDf27 f27 f27_drive 100
RDf28 f28 f28_drive 100
RDf29 f29 f29_drive 100
RDf30 f30 f30_drive 100
RDf31 f31 f31_drive 100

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
CWT0  tdc0 0 {0.15f*wire*cspread}
NTP1  tdc1 ph1 vdd vdd pmos_lvt l=20n nfin=2
NTN1  tdc1 ph1 0   0   nmos_lvt l=20n nfin=2
NS1a  0    tdc1 0 0 nmos_lvt l=20n nfin=2
NS1b  0    tdc1 0 0 nmos_lvt l=20n nfin=2
CWT1  tdc1 0 {0.15f*wire*cspread}
NTP2  tdc2 ph2 vdd vdd pmos_lvt l=20n nfin=2
NTN2  tdc2 ph2 0   0   nmos_lvt l=20n nfin=2
NS2a  0    tdc2 0 0 nmos_lvt l=20n nfin=2
NS2b  0    tdc2 0 0 nmos_lvt l=20n nfin=2
CWT2  tdc2 0 {0.15f*wire*cspread}
NTP3  tdc3 ph3 vdd vdd pmos_lvt l=20n nfin=2
NTN3  tdc3 ph3 0   0   nmos_lvt l=20n nfin=2
NS3a  0    tdc3 0 0 nmos_lvt l=20n nfin=2
NS3b  0    tdc3 0 0 nmos_lvt l=20n nfin=2
CWT3  tdc3 0 {0.15f*wire*cspread}
NTP4  tdc4 ph4 vdd vdd pmos_lvt l=20n nfin=2
NTN4  tdc4 ph4 0   0   nmos_lvt l=20n nfin=2
NS4a  0    tdc4 0 0 nmos_lvt l=20n nfin=2
NS4b  0    tdc4 0 0 nmos_lvt l=20n nfin=2
CWT4  tdc4 0 {0.15f*wire*cspread}
NTP5  tdc5 ph5 vdd vdd pmos_lvt l=20n nfin=2
NTN5  tdc5 ph5 0   0   nmos_lvt l=20n nfin=2
NS5a  0    tdc5 0 0 nmos_lvt l=20n nfin=2
NS5b  0    tdc5 0 0 nmos_lvt l=20n nfin=2
CWT5  tdc5 0 {0.15f*wire*cspread}
NTP6  tdc6 ph6 vdd vdd pmos_lvt l=20n nfin=2
NTN6  tdc6 ph6 0   0   nmos_lvt l=20n nfin=2
NS6a  0    tdc6 0 0 nmos_lvt l=20n nfin=2
NS6b  0    tdc6 0 0 nmos_lvt l=20n nfin=2
CWT6  tdc6 0 {0.15f*wire*cspread}
NTP7  tdc7 ph7 vdd vdd pmos_lvt l=20n nfin=2
NTN7  tdc7 ph7 0   0   nmos_lvt l=20n nfin=2
NS7a  0    tdc7 0 0 nmos_lvt l=20n nfin=2
NS7b  0    tdc7 0 0 nmos_lvt l=20n nfin=2
CWT7  tdc7 0 {0.15f*wire*cspread}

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

.options method=trap
.tran 2p {t_stop} 0 2p

.control
save v(xdco.ring0) v(xdco.ring1) v(xdco.ring2) v(xdco.ring3)
+    v(xdco.ring4) v(xdco.ring5) v(xdco.ring6) v(xdco.ring7)
+    v(xdco.vring) v(xdco.enb) v(ph0) v(vdd) i(vdd)
+    v(xdco.xc0.mid0) v(xdco.xc0.mid4) v(xdco.xc1.mid0) v(xdco.xc1.mid4)
+    v(xdco.xc2.mid0) v(xdco.xc2.mid4) v(xdco.xc3.mid0) v(xdco.xc3.mid4)
+    v(xdco.xc4.mid0) v(xdco.xc4.mid4) v(xdco.xc5.mid0) v(xdco.xc5.mid4)
+    v(xdco.xc6.mid0) v(xdco.xc6.mid4) v(xdco.xf0.mid0) v(xdco.xf0.mid4)
+    v(kick_ringsum) v(kick_vring) v(kick_enb) v(kick_coarse) v(kick_fine) v(kick_ph)
run
print t_pair t_first slot width
write dco_isf.raw
.endc

.end
