kfc_dco phase duty development testbench
* ------------------------------------------------------------------------------
* dco_duty_dev.sp   duty of ph0 to ph7 at one code
* ------------------------------------------------------------------------------

.include corners/slow.sp
.include ../analog/kfc_dco.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Each duty is taken at vdd/2 over one period that starts at the first rise
* after t_meas. The ring's own duty is taken on ring4, which drives ph0, at
* half of vring, and cross is the level at which ring0 and ring4 cross. The
* switch nodes of c6 and f31 are those of an open switch below coarse 64 and
* fine 32.

.param wire   = 1
.param coarse = 5
.param fine   = 21
.param t_meas = 5n
.param t_stop = 9n

.param b0     = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1     = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2     = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3     = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4     = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5     = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6     = {floor(coarse/64) - 2*floor(coarse/128)}

.func fbit(j) {fine > j ? vdd : 0}

* ------------------------------------------------------------------------------
* Supply, enable and codes
* ------------------------------------------------------------------------------

* the loads have their own supply, so that i(VDD) is the DCO's alone
VDD   vdd    0  {vdd}
VLOAD vload  0  {vdd}
VEN   en     0  {vdd}

XDCO  vdd 0 en
+     c0 c1 c2 c3 c4 c5 c6
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+     f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+     ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+     kfc_dco

VC0   c0   0  {vdd*b0}
VC1   c1   0  {vdd*b1}
VC2   c2   0  {vdd*b2}
VC3   c3   0  {vdd*b3}
VC4   c4   0  {vdd*b4}
VC5   c5   0  {vdd*b5}
VC6   c6   0  {vdd*b6}

VF0   f0   0  {fbit(0)}
VF1   f1   0  {fbit(1)}
VF2   f2   0  {fbit(2)}
VF3   f3   0  {fbit(3)}
VF4   f4   0  {fbit(4)}
VF5   f5   0  {fbit(5)}
VF6   f6   0  {fbit(6)}
VF7   f7   0  {fbit(7)}
VF8   f8   0  {fbit(8)}
VF9   f9   0  {fbit(9)}
VF10  f10  0  {fbit(10)}
VF11  f11  0  {fbit(11)}
VF12  f12  0  {fbit(12)}
VF13  f13  0  {fbit(13)}
VF14  f14  0  {fbit(14)}
VF15  f15  0  {fbit(15)}
VF16  f16  0  {fbit(16)}
VF17  f17  0  {fbit(17)}
VF18  f18  0  {fbit(18)}
VF19  f19  0  {fbit(19)}
VF20  f20  0  {fbit(20)}
VF21  f21  0  {fbit(21)}
VF22  f22  0  {fbit(22)}
VF23  f23  0  {fbit(23)}
VF24  f24  0  {fbit(24)}
VF25  f25  0  {fbit(25)}
VF26  f26  0  {fbit(26)}
VF27  f27  0  {fbit(27)}
VF28  f28  0  {fbit(28)}
VF29  f29  0  {fbit(29)}
VF30  f30  0  {fbit(30)}
VF31  f31  0  {fbit(31)}

* The ring starts from a set state rather than from its metastable point.
.ic v(xdco.ring5)={vdd} v(xdco.ring6)={vdd} v(xdco.ring7)={vdd}
+   v(xdco.ring1)=0 v(xdco.ring2)=0 v(xdco.ring3)=0
+   v(xdco.ring0)={vdd/2} v(xdco.ring4)={vdd/2}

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
NTP0  tdc0 ph0 vload vload pmos_lvt l=20n nfin=2
NTN0  tdc0 ph0 0   0   nmos_lvt l=20n nfin=2
NS0a  0    tdc0 0 0 nmos_lvt l=20n nfin=2
NS0b  0    tdc0 0 0 nmos_lvt l=20n nfin=2
CWT0  tdc0 0   {0.15f*wire*cspread}
NTP1  tdc1 ph1 vload vload pmos_lvt l=20n nfin=2
NTN1  tdc1 ph1 0   0   nmos_lvt l=20n nfin=2
NS1a  0    tdc1 0 0 nmos_lvt l=20n nfin=2
NS1b  0    tdc1 0 0 nmos_lvt l=20n nfin=2
CWT1  tdc1 0   {0.15f*wire*cspread}
NTP2  tdc2 ph2 vload vload pmos_lvt l=20n nfin=2
NTN2  tdc2 ph2 0   0   nmos_lvt l=20n nfin=2
NS2a  0    tdc2 0 0 nmos_lvt l=20n nfin=2
NS2b  0    tdc2 0 0 nmos_lvt l=20n nfin=2
CWT2  tdc2 0   {0.15f*wire*cspread}
NTP3  tdc3 ph3 vload vload pmos_lvt l=20n nfin=2
NTN3  tdc3 ph3 0   0   nmos_lvt l=20n nfin=2
NS3a  0    tdc3 0 0 nmos_lvt l=20n nfin=2
NS3b  0    tdc3 0 0 nmos_lvt l=20n nfin=2
CWT3  tdc3 0   {0.15f*wire*cspread}
NTP4  tdc4 ph4 vload vload pmos_lvt l=20n nfin=2
NTN4  tdc4 ph4 0   0   nmos_lvt l=20n nfin=2
NS4a  0    tdc4 0 0 nmos_lvt l=20n nfin=2
NS4b  0    tdc4 0 0 nmos_lvt l=20n nfin=2
CWT4  tdc4 0   {0.15f*wire*cspread}
NTP5  tdc5 ph5 vload vload pmos_lvt l=20n nfin=2
NTN5  tdc5 ph5 0   0   nmos_lvt l=20n nfin=2
NS5a  0    tdc5 0 0 nmos_lvt l=20n nfin=2
NS5b  0    tdc5 0 0 nmos_lvt l=20n nfin=2
CWT5  tdc5 0   {0.15f*wire*cspread}
NTP6  tdc6 ph6 vload vload pmos_lvt l=20n nfin=2
NTN6  tdc6 ph6 0   0   nmos_lvt l=20n nfin=2
NS6a  0    tdc6 0 0 nmos_lvt l=20n nfin=2
NS6b  0    tdc6 0 0 nmos_lvt l=20n nfin=2
CWT6  tdc6 0   {0.15f*wire*cspread}
NTP7  tdc7 ph7 vload vload pmos_lvt l=20n nfin=2
NTN7  tdc7 ph7 0   0   nmos_lvt l=20n nfin=2
NS7a  0    tdc7 0 0 nmos_lvt l=20n nfin=2
NS7b  0    tdc7 0 0 nmos_lvt l=20n nfin=2
CWT7  tdc7 0   {0.15f*wire*cspread}

* divider and I/Q buffer clock inputs
NCP0a clk0a ph0 vload vload pmos_lvt l=20n nfin=2
NCN0a clk0a ph0 0   0   nmos_lvt l=20n nfin=2
CCW0a clk0a 0   {0.15f*wire*cspread}
NCP0b clk0b ph0 vload vload pmos_lvt l=20n nfin=2
NCN0b clk0b ph0 0   0   nmos_lvt l=20n nfin=2
CCW0b clk0b 0   {0.15f*wire*cspread}
NCP2a clk2a ph2 vload vload pmos_lvt l=20n nfin=2
NCN2a clk2a ph2 0   0   nmos_lvt l=20n nfin=2
CCW2a clk2a 0   {0.15f*wire*cspread}
NCP4a clk4a ph4 vload vload pmos_lvt l=20n nfin=2
NCN4a clk4a ph4 0   0   nmos_lvt l=20n nfin=2
CCW4a clk4a 0   {0.15f*wire*cspread}

* ring4 against half of vring, a probe that loads nothing
BMID  mid4  0  V = v(xdco.ring4) - 0.5*v(xdco.vring)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=trap
.tran 1p {t_stop} 0 1p

.meas tran r1_0 when v(ph0)={vdd/2} rise=1 td={t_meas}
.meas tran r2_0 when v(ph0)={vdd/2} rise=2 td={t_meas}
.meas tran f1_0 when v(ph0)={vdd/2} fall=1 td={t_meas}
.meas tran f2_0 when v(ph0)={vdd/2} fall=2 td={t_meas}
.meas tran r1_1 when v(ph1)={vdd/2} rise=1 td={t_meas}
.meas tran r2_1 when v(ph1)={vdd/2} rise=2 td={t_meas}
.meas tran f1_1 when v(ph1)={vdd/2} fall=1 td={t_meas}
.meas tran f2_1 when v(ph1)={vdd/2} fall=2 td={t_meas}
.meas tran r1_2 when v(ph2)={vdd/2} rise=1 td={t_meas}
.meas tran r2_2 when v(ph2)={vdd/2} rise=2 td={t_meas}
.meas tran f1_2 when v(ph2)={vdd/2} fall=1 td={t_meas}
.meas tran f2_2 when v(ph2)={vdd/2} fall=2 td={t_meas}
.meas tran r1_3 when v(ph3)={vdd/2} rise=1 td={t_meas}
.meas tran r2_3 when v(ph3)={vdd/2} rise=2 td={t_meas}
.meas tran f1_3 when v(ph3)={vdd/2} fall=1 td={t_meas}
.meas tran f2_3 when v(ph3)={vdd/2} fall=2 td={t_meas}
.meas tran r1_4 when v(ph4)={vdd/2} rise=1 td={t_meas}
.meas tran r2_4 when v(ph4)={vdd/2} rise=2 td={t_meas}
.meas tran f1_4 when v(ph4)={vdd/2} fall=1 td={t_meas}
.meas tran f2_4 when v(ph4)={vdd/2} fall=2 td={t_meas}
.meas tran r1_5 when v(ph5)={vdd/2} rise=1 td={t_meas}
.meas tran r2_5 when v(ph5)={vdd/2} rise=2 td={t_meas}
.meas tran f1_5 when v(ph5)={vdd/2} fall=1 td={t_meas}
.meas tran f2_5 when v(ph5)={vdd/2} fall=2 td={t_meas}
.meas tran r1_6 when v(ph6)={vdd/2} rise=1 td={t_meas}
.meas tran r2_6 when v(ph6)={vdd/2} rise=2 td={t_meas}
.meas tran f1_6 when v(ph6)={vdd/2} fall=1 td={t_meas}
.meas tran f2_6 when v(ph6)={vdd/2} fall=2 td={t_meas}
.meas tran r1_7 when v(ph7)={vdd/2} rise=1 td={t_meas}
.meas tran r2_7 when v(ph7)={vdd/2} rise=2 td={t_meas}
.meas tran f1_7 when v(ph7)={vdd/2} fall=1 td={t_meas}
.meas tran f2_7 when v(ph7)={vdd/2} fall=2 td={t_meas}
.meas tran r1_ring when v(mid4)=0 rise=1 td={t_meas}
.meas tran r2_ring when v(mid4)=0 rise=2 td={t_meas}
.meas tran f1_ring when v(mid4)=0 fall=1 td={t_meas}
.meas tran f2_ring when v(mid4)=0 fall=2 td={t_meas}
.meas tran ring_max max v(xdco.ring4) from={t_meas} to={t_stop}
.meas tran ring_min min v(xdco.ring4) from={t_meas} to={t_stop}
.meas tran vring avg v(xdco.vring) from={t_meas} to={t_stop}
.meas tran current avg i(VDD) from={t_meas} to={t_stop}
.meas tran cross find v(xdco.ring0) when v(xdco.ring0)=v(xdco.ring4) td={t_meas}
.meas tran c6_min min v(xdco.xc6.mid0) from={t_meas} to={t_stop}
.meas tran c6_max max v(xdco.xc6.mid0) from={t_meas} to={t_stop}
.meas tran f31_min min v(xdco.xf31.mid0) from={t_meas} to={t_stop}
.meas tran f31_max max v(xdco.xf31.mid0) from={t_meas} to={t_stop}

.meas tran duty.freq_ghz param='1e-9/(r2_0 - r1_0)'
.meas tran duty.ph0_pct param='100*(f1_0 > r1_0 ? f1_0 - r1_0 : f2_0 - r1_0)/(r2_0 - r1_0)'
.meas tran duty.ph1_pct param='100*(f1_1 > r1_1 ? f1_1 - r1_1 : f2_1 - r1_1)/(r2_1 - r1_1)'
.meas tran duty.ph2_pct param='100*(f1_2 > r1_2 ? f1_2 - r1_2 : f2_2 - r1_2)/(r2_2 - r1_2)'
.meas tran duty.ph3_pct param='100*(f1_3 > r1_3 ? f1_3 - r1_3 : f2_3 - r1_3)/(r2_3 - r1_3)'
.meas tran duty.ph4_pct param='100*(f1_4 > r1_4 ? f1_4 - r1_4 : f2_4 - r1_4)/(r2_4 - r1_4)'
.meas tran duty.ph5_pct param='100*(f1_5 > r1_5 ? f1_5 - r1_5 : f2_5 - r1_5)/(r2_5 - r1_5)'
.meas tran duty.ph6_pct param='100*(f1_6 > r1_6 ? f1_6 - r1_6 : f2_6 - r1_6)/(r2_6 - r1_6)'
.meas tran duty.ph7_pct param='100*(f1_7 > r1_7 ? f1_7 - r1_7 : f2_7 - r1_7)/(r2_7 - r1_7)'
.meas tran duty.cross_mv param='1000*cross'
.meas tran duty.power_mw param='-1000*current*vdd'
.meas tran duty.ring4_low_pct param='100 - 100*(f1_ring > r1_ring ? f1_ring - r1_ring : f2_ring - r1_ring)/(r2_ring - r1_ring)'
.meas tran bank.c6_min_mv  param='1000*c6_min'
.meas tran bank.c6_max_mv  param='1000*c6_max'
.meas tran bank.f31_min_mv param='1000*f31_min'
.meas tran bank.f31_max_mv param='1000*f31_max'

.end
