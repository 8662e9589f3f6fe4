* kelforwardclock DCO with the phase loads of the analog top level
* ------------------------------------------------------------------------------
* loop_fit.sp   ring of the loop deck at fixed codes
* ------------------------------------------------------------------------------
* benches/loop.py fills the marked fields: the corner's header and netlist,
* the wire load, the integration method, the bridge levels, the reference
* timing, the stop time and the saved nodes. The logic reads the codes from
* kfc_preset.hex in the run folder.

.include @HEADER@
.include @NETLIST@
.param wire=@WIRE@

* ------------------------------------------------------------------------------
* Supply, enable and a running ring
* ------------------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vss     vss    0 0
Ven     en     0 {vdd}

* Same start as benches/loop.sp, so that both decks time the same ring
* after the same start.
.ic v(xdco.ring0)=0.5 v(xdco.ring4)=0.2

* Method, shunt and step as in benches/loop.sp, so that the ring runs here as
* it runs in the loop.
.options rshunt=1e9 gminsteps=200 method=@METHOD@ reltol=5e-4

.nodeset v(xtdc.phd0)=0     v(xtdc.phd1)=0     v(xtdc.phd2)=0     v(xtdc.phd3)=0
.nodeset v(xtdc.phd4)=@VDD@ v(xtdc.phd5)=@VDD@ v(xtdc.phd6)=@VDD@ v(xtdc.phd7)=@VDD@
.nodeset v(xtdc.stb0)=@VDD@ v(xtdc.stb1)=@VDD@ v(xtdc.stb2)=@VDD@
.nodeset v(xtdc.srb0)=@VDD@ v(xtdc.srb1)=@VDD@ v(xtdc.srb2)=@VDD@

* divider keepers
* The kept nodes are held on their rails for the operating point only, which
* failed at tt without them. Guesses (.nodeset) on the same nodes did not help.
* The ring's start puts ph0 high, where bits 1 and 2 hold their outputs.
.ic v(xdiv.carry0)=0 v(xdiv.state1)=0 v(xdiv.st2_bar)=0

* ------------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------------
* The logic of benches/loop.sp, held in reset, drives the preset codes through
* the same bridges. Its outputs stay low for their first 50 ps, so both decks
* start from the same operating point with every bank switch open. Voltage
* sources in place of the bridges found no operating point at slow, and codes
* held from the start moved the ring by some 240 ppm over its first 2.5 ns.
Vrstn   rstn   0 0
Vq      qlow   0 0
.model to_logic adc_bridge(in_low=@THRESHOLD@ in_high=@THRESHOLD@
+ rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=@VDD@ out_undef=@THRESHOLD@
+ input_load=1e-15 t_rise=15e-12 t_fall=15e-12)
.model kfc_logic d_cosim(simulation="@COSIM@" delay=50e-12)

Ain
+ [refsrc div_clk rstn qlow qlow qlow qlow qlow qlow qlow qlow qlow qlow qlow qlow qlow qlow]
+ [d_refsrc d_div_clk d_rstn d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11
+ d_q12 d_q13]
+ to_logic
Alogic
+ [d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_rstn
+ d_div_clk d_refsrc]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23
+ d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ kfc_logic
Aout
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23
+ d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [c6 c5 c4 c3 c2 c1 c0 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15
+ f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ to_analog

* trim at mid-scale, detector idle, as in benches/loop.sp
Vti0     ti0    0 0
Vti1     ti1    0 0
Vti2     ti2    0 0
Vti3     ti3    0 0
Vti4     ti4    0 0
Vti5     ti5    0 {vdd}
Vtq0     tq0    0 0
Vtq1     tq1    0 0
Vtq2     tq2    0 0
Vtq3     tq3    0 0
Vtq4     tq4    0 0
Vtq5     tq5    0 {vdd}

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
* TDC inputs
* ------------------------------------------------------------------------------
* The input inverters of kfc_tdc, copied. Behind each inverter the sampler
* input gates are one device of their total fins with its channel on ground,
* which is the gate of the evaluation phase. The inverters hide the state of
* that gate from the phase: the ring moves by at most 2.5 ppm between the
* REF-high and REF-low halves (tdc_load.sp). The reference drives the clock
* gates of the 14 samplers in the same way. A device whose drain and source
* share a node leaves the operating point singular, so each drain goes
* through 1 ohm.
.subckt tdc_inputs vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ st0 st1 st2 sr0 sr1 sr2

NIP0  phd4   ph0  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN0  phd4   ph0  vss  vss  nmos_lvt  l=20n  nfin=2
NIP1  phd5   ph1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN1  phd5   ph1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP2  phd6   ph2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN2  phd6   ph2  vss  vss  nmos_lvt  l=20n  nfin=2
NIP3  phd7   ph3  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN3  phd7   ph3  vss  vss  nmos_lvt  l=20n  nfin=2
NIP4  phd0   ph4  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN4  phd0   ph4  vss  vss  nmos_lvt  l=20n  nfin=2
NIP5  phd1   ph5  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN5  phd1   ph5  vss  vss  nmos_lvt  l=20n  nfin=2
NIP6  phd2   ph6  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN6  phd2   ph6  vss  vss  nmos_lvt  l=20n  nfin=2
NIP7  phd3   ph7  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN7  phd3   ph7  vss  vss  nmos_lvt  l=20n  nfin=2

NIP8  stb0   st0  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN8  stb0   st0  vss  vss  nmos_lvt  l=20n  nfin=2
NIP9  stb1   st1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN9  stb1   st1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP10 stb2   st2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN10 stb2   st2  vss  vss  nmos_lvt  l=20n  nfin=2
NIP11 srb0   sr0  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN11 srb0   sr0  vss  vss  nmos_lvt  l=20n  nfin=2
NIP12 srb1   sr1  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN12 srb1   sr1  vss  vss  nmos_lvt  l=20n  nfin=2
NIP13 srb2   sr2  vdd  vdd  pmos_lvt  l=20n  nfin=2
NIN13 srb2   sr2  vss  vss  nmos_lvt  l=20n  nfin=2

* sampler input gates, two on each delayed phase and one on each state
NG0   gd    phd0  vss  vss  nmos_lvt  l=20n  nfin=4
NG1   gd    phd1  vss  vss  nmos_lvt  l=20n  nfin=4
NG2   gd    phd2  vss  vss  nmos_lvt  l=20n  nfin=4
NG3   gd    phd3  vss  vss  nmos_lvt  l=20n  nfin=4
NG4   gd    phd4  vss  vss  nmos_lvt  l=20n  nfin=4
NG5   gd    phd5  vss  vss  nmos_lvt  l=20n  nfin=4
NG6   gd    phd6  vss  vss  nmos_lvt  l=20n  nfin=4
NG7   gd    phd7  vss  vss  nmos_lvt  l=20n  nfin=4
NG8   gd    stb0  vss  vss  nmos_lvt  l=20n  nfin=2
NG9   gd    stb1  vss  vss  nmos_lvt  l=20n  nfin=2
NG10  gd    stb2  vss  vss  nmos_lvt  l=20n  nfin=2
NG11  gd    srb0  vss  vss  nmos_lvt  l=20n  nfin=2
NG12  gd    srb1  vss  vss  nmos_lvt  l=20n  nfin=2
NG13  gd    srb2  vss  vss  nmos_lvt  l=20n  nfin=2

* sampler clock gates, 14 tails and 28 precharge devices
NGT   gd    ref   vss  vss  nmos_lvt  l=20n  nfin=56
NGP   gdp   ref   vdd  vdd  pmos_lvt  l=20n  nfin=28
RGD   gd    vss   1
RGDP  gdp   vdd   1

CWD0  phd0  vss  {0.15f*wire*cspread}
CWD1  phd1  vss  {0.15f*wire*cspread}
CWD2  phd2  vss  {0.15f*wire*cspread}
CWD3  phd3  vss  {0.15f*wire*cspread}
CWD4  phd4  vss  {0.15f*wire*cspread}
CWD5  phd5  vss  {0.15f*wire*cspread}
CWD6  phd6  vss  {0.15f*wire*cspread}
CWD7  phd7  vss  {0.15f*wire*cspread}

.ends tdc_inputs

* ------------------------------------------------------------------------------
* Detector inputs
* ------------------------------------------------------------------------------
* The sharpening inverter of each kfc_dcd lane and its first pole, copied.
.subckt dcd_input vdd vss clk
NPSHP sharp clk vdd vdd pmos_lvt l=20n nfin=1
NMSHN sharp clk vss vss nmos_lvt l=20n nfin=1
RAVG  sharp avg {100k*rspread}
CAVG  avg   vss {12f*cspread}
.ends dcd_input

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xdco vdd vss en
+ c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7
+ kfc_dco

xdiv vdd vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk kfc_div8

xtdc vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2 tdc_inputs

xiq vdd vss ph0 ph2
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q
+ kfc_iqbuf

xdcdi vdd vss clk_i dcd_input
xdcdq vdd vss clk_q dcd_input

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
Cw_clk_i    clk_i    vss {0.15f*wire*cspread}
Cw_clk_q    clk_q    vss {0.15f*wire*cspread}
Cl_div_clk  div_clk  vss {(0.5f+0.15f*wire)*cspread}

.control
set filetype=binary
save @SAVES@
tran 1p @STOP@ 0 @STEP@
write run.raw time @SAVES@
rusage totiter
.endc
.end
