kfc_tdc phase load against the state of REF

* ------------------------------------------------------------------------------
* tdc_load.sp   ring frequency in the REF-high and REF-low halves
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_dco.sp
.include ../analog/kfc_div8.sp
.include ../analog/kfc_tdc.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param wire      = 1
.param coarse    = 34
.param fine      = 21
.param ref_first = 0.5n
.param ref_period = 4n
.param ref_edge  = 20p
.param stop      = 30.7n
.param step      = 1p

.param b0 = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1 = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2 = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3 = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4 = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5 = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6 = {floor(coarse/64) - 2*floor(coarse/128)}

* ------------------------------------------------------------------------------
* Supply, enable and a running ring
* ------------------------------------------------------------------------------

VDD   vdd       0  {vdd}
VEN   en_drive  0  {vdd}

* One stage starts off its operating point, so the ring leaves the metastable
* point within a few cycles.
.ic v(xdco.ring0)=0.5 v(xdco.ring4)=0.2

* ------------------------------------------------------------------------------
* Reference source and driver
* ------------------------------------------------------------------------------

VREF  ref_source  0  PULSE(0 {vdd} {ref_first-ref_edge/2} {ref_edge} {ref_edge}
+                           {ref_period/2-ref_edge} {ref_period})
NRP1  ref_mid  ref_source  vdd  vdd  pmos_lvt  l=20n  nfin=4
NRN1  ref_mid  ref_source  0    0    nmos_lvt  l=20n  nfin=4
NRP2  ref      ref_mid     vdd  vdd  pmos_lvt  l=20n  nfin=16
NRN2  ref      ref_mid     0    0    nmos_lvt  l=20n  nfin=16
CREF  ref      0           {0.15f*wire*cspread}
CRM   ref_mid  0           {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XDCO  vdd 0 en
+     c0 c1 c2 c3 c4 c5 c6
+     f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+     f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+     ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+     kfc_dco

XDIV  vdd 0 ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk  kfc_div8

XTDC  vdd 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13  kfc_tdc

* kfc_iqbuf clock inputs on ph0 and ph2
NIP0  clk_in0  ph0  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN0  clk_in0  ph0  0    0    nmos_lvt  l=20n  nfin=2
NIP2  clk_in2  ph2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN2  clk_in2  ph2  0    0    nmos_lvt  l=20n  nfin=2
CIN0  clk_in0  0    {0.15f*wire*cspread}
CIN2  clk_in2  0    {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Wiring between blocks and logic inputs
* ------------------------------------------------------------------------------

* phase routing
CWP0  ph0  0  {1f*wire*cspread}
CWP1  ph1  0  {1f*wire*cspread}
CWP2  ph2  0  {1f*wire*cspread}
CWP3  ph3  0  {1f*wire*cspread}
CWP4  ph4  0  {1f*wire*cspread}
CWP5  ph5  0  {1f*wire*cspread}
CWP6  ph6  0  {1f*wire*cspread}
CWP7  ph7  0  {1f*wire*cspread}

* local nets
CWS0  st0  0  {0.15f*wire*cspread}
CWS1  st1  0  {0.15f*wire*cspread}
CWS2  st2  0  {0.15f*wire*cspread}
CWR0  sr0  0  {0.15f*wire*cspread}
CWR1  sr1  0  {0.15f*wire*cspread}
CWR2  sr2  0  {0.15f*wire*cspread}

CLQ0   q0       0  {(0.5f+0.15f*wire)*cspread}
CLQ1   q1       0  {(0.5f+0.15f*wire)*cspread}
CLQ2   q2       0  {(0.5f+0.15f*wire)*cspread}
CLQ3   q3       0  {(0.5f+0.15f*wire)*cspread}
CLQ4   q4       0  {(0.5f+0.15f*wire)*cspread}
CLQ5   q5       0  {(0.5f+0.15f*wire)*cspread}
CLQ6   q6       0  {(0.5f+0.15f*wire)*cspread}
CLQ7   q7       0  {(0.5f+0.15f*wire)*cspread}
CLQ8   q8       0  {(0.5f+0.15f*wire)*cspread}
CLQ9   q9       0  {(0.5f+0.15f*wire)*cspread}
CLQ10  q10      0  {(0.5f+0.15f*wire)*cspread}
CLQ11  q11      0  {(0.5f+0.15f*wire)*cspread}
CLQ12  q12      0  {(0.5f+0.15f*wire)*cspread}
CLQ13  q13      0  {(0.5f+0.15f*wire)*cspread}
CLDIV  div_clk  0  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------

VC0   c0_drive   0 {vdd*b0}
VC1   c1_drive   0 {vdd*b1}
VC2   c2_drive   0 {vdd*b2}
VC3   c3_drive   0 {vdd*b3}
VC4   c4_drive   0 {vdd*b4}
VC5   c5_drive   0 {vdd*b5}
VC6   c6_drive   0 {vdd*b6}

VF0   f0_drive   0 {fine > 0  ? vdd : 0}
VF1   f1_drive   0 {fine > 1  ? vdd : 0}
VF2   f2_drive   0 {fine > 2  ? vdd : 0}
VF3   f3_drive   0 {fine > 3  ? vdd : 0}
VF4   f4_drive   0 {fine > 4  ? vdd : 0}
VF5   f5_drive   0 {fine > 5  ? vdd : 0}
VF6   f6_drive   0 {fine > 6  ? vdd : 0}
VF7   f7_drive   0 {fine > 7  ? vdd : 0}
VF8   f8_drive   0 {fine > 8  ? vdd : 0}
VF9   f9_drive   0 {fine > 9  ? vdd : 0}
VF10  f10_drive  0 {fine > 10 ? vdd : 0}
VF11  f11_drive  0 {fine > 11 ? vdd : 0}
VF12  f12_drive  0 {fine > 12 ? vdd : 0}
VF13  f13_drive  0 {fine > 13 ? vdd : 0}
VF14  f14_drive  0 {fine > 14 ? vdd : 0}
VF15  f15_drive  0 {fine > 15 ? vdd : 0}
VF16  f16_drive  0 {fine > 16 ? vdd : 0}
VF17  f17_drive  0 {fine > 17 ? vdd : 0}
VF18  f18_drive  0 {fine > 18 ? vdd : 0}
VF19  f19_drive  0 {fine > 19 ? vdd : 0}
VF20  f20_drive  0 {fine > 20 ? vdd : 0}
VF21  f21_drive  0 {fine > 21 ? vdd : 0}
VF22  f22_drive  0 {fine > 22 ? vdd : 0}
VF23  f23_drive  0 {fine > 23 ? vdd : 0}
VF24  f24_drive  0 {fine > 24 ? vdd : 0}
VF25  f25_drive  0 {fine > 25 ? vdd : 0}
VF26  f26_drive  0 {fine > 26 ? vdd : 0}
VF27  f27_drive  0 {fine > 27 ? vdd : 0}
VF28  f28_drive  0 {fine > 28 ? vdd : 0}
VF29  f29_drive  0 {fine > 29 ? vdd : 0}
VF30  f30_drive  0 {fine > 30 ? vdd : 0}
VF31  f31_drive  0 {fine > 31 ? vdd : 0}

* Every control bit drives its gate through 100 ohm, as in the DCO's own
* decks, because gates tied straight to sources stalled the time step.
RDen  en   en_drive   100
RDc0  c0   c0_drive   100
RDc1  c1   c1_drive   100
RDc2  c2   c2_drive   100
RDc3  c3   c3_drive   100
RDc4  c4   c4_drive   100
RDc5  c5   c5_drive   100
RDc6  c6   c6_drive   100
RDf0  f0   f0_drive   100
RDf1  f1   f1_drive   100
RDf2  f2   f2_drive   100
RDf3  f3   f3_drive   100
RDf4  f4   f4_drive   100
RDf5  f5   f5_drive   100
RDf6  f6   f6_drive   100
RDf7  f7   f7_drive   100
RDf8  f8   f8_drive   100
RDf9  f9   f9_drive   100
RDf10 f10  f10_drive  100
RDf11 f11  f11_drive  100
RDf12 f12  f12_drive  100
RDf13 f13  f13_drive  100
RDf14 f14  f14_drive  100
RDf15 f15  f15_drive  100
RDf16 f16  f16_drive  100
RDf17 f17  f17_drive  100
RDf18 f18  f18_drive  100
RDf19 f19  f19_drive  100
RDf20 f20  f20_drive  100
RDf21 f21  f21_drive  100
RDf22 f22  f22_drive  100
RDf23 f23  f23_drive  100
RDf24 f24  f24_drive  100
RDf25 f25  f25_drive  100
RDf26 f26  f26_drive  100
RDf27 f27  f27_drive  100
RDf28 f28  f28_drive  100
RDf29 f29  f29_drive  100
RDf30 f30  f30_drive  100
RDf31 f31  f31_drive  100

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The operating point fails at the fast corner without a 1 Gohm shunt on
* every node, as in the loop deck. No resistance in the blocks comes near it.
.options method=trap rshunt=1e9 gminsteps=200
.tran {step} {stop} 0 {step}

.control
set filetype=binary
run
write tdc_load.raw v(ref) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(q0) v(q3) v(q4) v(q7)
rusage totiter
.endc

.end
