* kelforwardclock TDC on the running ring at a static code
* ------------------------------------------------------------------------------
* tdc.sp   kfc_dco, kfc_div8 and kfc_tdc at a static code, REF from its driver
* ------------------------------------------------------------------------------
* benches/tdc.py fills the marked fields: the corner's header and netlist, the
* kit-cell file that it writes into the run folder, the wire load, the codes,
* the reference source, the stop time, the step and the saved nodes.

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @BENCHES@/bank_drivers.sp
.include @BENCHES@/supply.sp
.param wire=@WIRE@

* ------------------------------------------------------------------------------
* Supplies, enable and a running ring
* ------------------------------------------------------------------------------
* The blocks and the REF driver sit on vdd behind the IP's supply network, so
* the samplers' kickback on each REF edge reaches the ring. The bank drivers
* sit on the logic's supply.
Vboard  vboard 0 {vdd}
xsupply vboard vss vdd kfc_supply
Vddl    vddl   0 {vdd}
Vss     vss    0 0
Ven     en     0 {vdd}

* start of benches/loop.sp
.ic v(xdco.ring0)=0.5 v(xdco.ring4)=0.2
.options rshunt=1e9 gminsteps=200 method=gear reltol=5e-4

* The samplers' input inverters sit at their switching point with the ring,
* where the operating point failed at slow; guesses on the rails let it converge.
.nodeset v(xtdc.phd0)=0     v(xtdc.phd1)=0     v(xtdc.phd2)=0     v(xtdc.phd3)=0
.nodeset v(xtdc.phd4)=@VDD@ v(xtdc.phd5)=@VDD@ v(xtdc.phd6)=@VDD@ v(xtdc.phd7)=@VDD@
.nodeset v(xtdc.stb0)=@VDD@ v(xtdc.stb1)=@VDD@ v(xtdc.stb2)=@VDD@
.nodeset v(xtdc.srb0)=@VDD@ v(xtdc.srb1)=@VDD@ v(xtdc.srb2)=@VDD@

* divider keepers, held on their rails for the operating point only
.ic v(xdiv.carry0)=0 v(xdiv.state1)=0 v(xdiv.st2_bar)=0

* ------------------------------------------------------------------------------
* Static codes
* ------------------------------------------------------------------------------
.param coarse=@COARSE@
.param fine=@FINE@
.param b0 = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1 = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2 = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3 = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4 = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5 = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6 = {floor(coarse/64) - 2*floor(coarse/128)}

Vcin0   cin0   0 {vdd*b0}
Vcin1   cin1   0 {vdd*b1}
Vcin2   cin2   0 {vdd*b2}
Vcin3   cin3   0 {vdd*b3}
Vcin4   cin4   0 {vdd*b4}
Vcin5   cin5   0 {vdd*b5}
Vcin6   cin6   0 {vdd*b6}

Vfin0   fin0   0 {fine > 0  ? vdd : 0}
Vfin1   fin1   0 {fine > 1  ? vdd : 0}
Vfin2   fin2   0 {fine > 2  ? vdd : 0}
Vfin3   fin3   0 {fine > 3  ? vdd : 0}
Vfin4   fin4   0 {fine > 4  ? vdd : 0}
Vfin5   fin5   0 {fine > 5  ? vdd : 0}
Vfin6   fin6   0 {fine > 6  ? vdd : 0}
Vfin7   fin7   0 {fine > 7  ? vdd : 0}
Vfin8   fin8   0 {fine > 8  ? vdd : 0}
Vfin9   fin9   0 {fine > 9  ? vdd : 0}
Vfin10  fin10  0 {fine > 10 ? vdd : 0}
Vfin11  fin11  0 {fine > 11 ? vdd : 0}
Vfin12  fin12  0 {fine > 12 ? vdd : 0}
Vfin13  fin13  0 {fine > 13 ? vdd : 0}
Vfin14  fin14  0 {fine > 14 ? vdd : 0}
Vfin15  fin15  0 {fine > 15 ? vdd : 0}
Vfin16  fin16  0 {fine > 16 ? vdd : 0}
Vfin17  fin17  0 {fine > 17 ? vdd : 0}
Vfin18  fin18  0 {fine > 18 ? vdd : 0}
Vfin19  fin19  0 {fine > 19 ? vdd : 0}
Vfin20  fin20  0 {fine > 20 ? vdd : 0}
Vfin21  fin21  0 {fine > 21 ? vdd : 0}
Vfin22  fin22  0 {fine > 22 ? vdd : 0}
Vfin23  fin23  0 {fine > 23 ? vdd : 0}
Vfin24  fin24  0 {fine > 24 ? vdd : 0}
Vfin25  fin25  0 {fine > 25 ? vdd : 0}
Vfin26  fin26  0 {fine > 26 ? vdd : 0}
Vfin27  fin27  0 {fine > 27 ? vdd : 0}
Vfin28  fin28  0 {fine > 28 ? vdd : 0}
Vfin29  fin29  0 {fine > 29 ? vdd : 0}
Vfin30  fin30  0 {fine > 30 ? vdd : 0}
Vfin31  fin31  0 {fine > 31 ? vdd : 0}

xbank vddl vss
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6
+ fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15
+ fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27 fin28 fin29
+ fin30 fin31
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ kfc_bank_drivers

* ------------------------------------------------------------------------------
* Reference source and its driver, as in benches/loop.sp
* ------------------------------------------------------------------------------
Vrefsrc refsrc 0 @REF_SOURCE@
xrefdrv refsrc refmid vdd vss ref_inverter_small
xrefbuf refmid ref    vdd vss ref_inverter_large

.subckt ref_inverter_small in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=4
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=4
.ends
.subckt ref_inverter_large in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=16
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=16
.ends

* ------------------------------------------------------------------------------
* I/Q buffer inputs
* ------------------------------------------------------------------------------
* The clock input and skew stage of each kfc_iqbuf chain, copied, on ph0 (I)
* and ph2 (Q). The trim legs behind the skew node are left out.
.subckt iqbuf_input vdd vss in
NMIN    first  in     vss    vss   nmos_lvt  l=20n  nfin=2
NPIN    first  in     vdd    vdd   pmos_lvt  l=20n  nfin=2
NMSKEW  lower  first  vss    vss   nmos_lvt  l=20n  nfin=12
NPSKEW  upper  first  vdd    vdd   pmos_lvt  l=20n  nfin=12
RNBASE  lower  skew   {5.5k*rspread}
RPBASE  upper  skew   {5.5k*rspread}
CWFIRST first  vss    {0.15f*wire*cspread}
CWLOWER lower  vss    {0.15f*wire*cspread}
CWUPPER upper  vss    {0.15f*wire*cspread}
CWSKEW  skew   vss    {0.15f*wire*cspread}
.ends iqbuf_input

xiqi vdd vss ph0 iqbuf_input
xiqq vdd vss ph2 iqbuf_input

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xdco vdd vss en
+ c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7
+ kfc_dco

xdiv vdd vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk kfc_div8

xtdc vdd vss ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ q10 q11 q12 q13
+ kfc_tdc

* ------------------------------------------------------------------------------
* Wiring between blocks, as in kfc_analog
* ------------------------------------------------------------------------------
* phase routing to the TDC, divider and I/Q buffer
Cw_ph0      ph0      vss {1f*wire*cspread}
Cw_ph1      ph1      vss {1f*wire*cspread}
Cw_ph2      ph2      vss {1f*wire*cspread}
Cw_ph3      ph3      vss {1f*wire*cspread}
Cw_ph4      ph4      vss {1f*wire*cspread}
Cw_ph5      ph5      vss {1f*wire*cspread}
Cw_ph6      ph6      vss {1f*wire*cspread}
Cw_ph7      ph7      vss {1f*wire*cspread}

* local nets
Cw_st0      st0      vss {0.15f*wire*cspread}
Cw_st1      st1      vss {0.15f*wire*cspread}
Cw_st2      st2      vss {0.15f*wire*cspread}
Cw_sr0      sr0      vss {0.15f*wire*cspread}
Cw_sr1      sr1      vss {0.15f*wire*cspread}
Cw_sr2      sr2      vss {0.15f*wire*cspread}

* logic inputs, one standard-cell pin and its wire
Cl_q0       q0       vss {(0.5f+0.15f*wire)*cspread}
Cl_q1       q1       vss {(0.5f+0.15f*wire)*cspread}
Cl_q2       q2       vss {(0.5f+0.15f*wire)*cspread}
Cl_q3       q3       vss {(0.5f+0.15f*wire)*cspread}
Cl_q4       q4       vss {(0.5f+0.15f*wire)*cspread}
Cl_q5       q5       vss {(0.5f+0.15f*wire)*cspread}
Cl_q6       q6       vss {(0.5f+0.15f*wire)*cspread}
Cl_q7       q7       vss {(0.5f+0.15f*wire)*cspread}
Cl_q8       q8       vss {(0.5f+0.15f*wire)*cspread}
Cl_q9       q9       vss {(0.5f+0.15f*wire)*cspread}
Cl_q10      q10      vss {(0.5f+0.15f*wire)*cspread}
Cl_q11      q11      vss {(0.5f+0.15f*wire)*cspread}
Cl_q12      q12      vss {(0.5f+0.15f*wire)*cspread}
Cl_q13      q13      vss {(0.5f+0.15f*wire)*cspread}
Cl_div_clk  div_clk  vss {(0.5f+0.15f*wire)*cspread}

.control
set filetype=binary
save @SAVES@
tran 1p @STOP@ 0 @STEP@
write run.raw time @SAVES@
rusage totiter
.endc
.end
