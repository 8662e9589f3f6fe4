* kelforwardclock DCO with the phase loads of the analog top level
* ------------------------------------------------------------------------------
* loop_fit.sp   ring of the loop deck at fixed codes
* ------------------------------------------------------------------------------
* benches/loop.py fills the marked fields: the corner's header and netlist,
* the wire load, the integration method, the bridge levels, the reference
* timing, the stop time and the saved nodes, and points the kit-cell field at
* the flow's buffer that it writes into the run folder. The logic reads the codes from
* kfc_preset.hex in the run folder.

.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @BENCHES@/bank_drivers.sp
.include @BENCHES@/supply.sp
.param wire=@WIRE@

* ------------------------------------------------------------------------------
* Supplies, enable and a running ring, as in benches/loop.sp
* ------------------------------------------------------------------------------
Vboard  vboard 0 {vdd}
xsupply vboard vss vdd kfc_supply
Vddl    vddl   0 {vdd}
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
+ [cin6 cin5 cin4 cin3 cin2 cin1 cin0 fin31 fin30 fin29 fin28 fin27 fin26 fin25 fin24 fin23
+ fin22 fin21 fin20 fin19 fin18 fin17 fin16 fin15 fin14 fin13 fin12 fin11 fin10 fin9 fin8
+ fin7 fin6 fin5 fin4 fin3 fin2 fin1 fin0]
+ to_analog

xbank vddl vss
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6
+ fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15
+ fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27 fin28 fin29
+ fin30 fin31
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ kfc_bank_drivers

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

* The real TDC, clocked by REF, so that the phases carry the samplers' load
* in both states of REF as in the loop deck. A copy of its input inverters
* with the sampler gates lumped moved the ring by 2 ppm between the REF
* states where kfc_tdc moves it by about 20 ppm at slow.
xtdc vdd vss ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ q10 q11 q12 q13
+ kfc_tdc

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
