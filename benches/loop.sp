* kelforwardclock closed loop with the logic in d_cosim
* ------------------------------------------------------------------------------
* loop.sp   closed loop, transistors and logic
* ------------------------------------------------------------------------------
* benches/loop.py fills the marked fields: the corner's header and netlist,
* the wire load, the integration method, the bridge levels, the reference and
* reset timing, the stop time and the saved nodes, and points the kit-cell
* field at the flow's buffer that it writes into the run folder. The logic reads its preset
* codes from kfc_preset.hex in the run folder.

.include @HEADER@
.include @NETLIST@
.include @ANALOG@
.include @KITCELLS@
.include @BENCHES@/bank_drivers.sp
.include @BENCHES@/supply.sp
.param wire=@WIRE@

* ------------------------------------------------------------------------------
* Supplies, enable and a running ring
* ------------------------------------------------------------------------------
* The IP's blocks and the REF buffer sit on vdd behind the supply network of
* the IP's supply requirement, so the kickback of the samplers and of the REF
* buffer on each REF edge reaches the ring. The bank drivers belong to the
* logic and sit on its own supply.
Vboard  vboard 0 {vdd}
xsupply vboard vss vdd kfc_supply
Vddl    vddl   0 {vdd}
Vss     vss    0 0
Ven     en     0 {vdd}

* The run starts from the ring's operating point with one stage pushed off it,
* which saves the nanoseconds of a start from the ring's metastable point.
.ic v(xa.xdco.ring0)=0.5 v(xa.xdco.ring4)=0.2

* The operating point of the whole deck fails at the fast corner without a
* 1 Gohm shunt on every node, which is far above any resistance in the blocks.
* Trap stopped there with too small a step at random times, so the runs use
* gear (KFC_LOOP_METHOD selects trap for a recorded comparison). Gear moves
* the ring by about 1100 ppm against trap, so every figure of the bench is a
* gear figure and the preset fit runs under the same method.
* At fast the default reltol of 1e-3 stopped the transistor run with too small
* a step at a reference edge whose placement decided it at the femtosecond
* level; 5e-4 runs through. The fit decks take the same tolerance.
.options rshunt=1e9 gminsteps=200 method=@METHOD@ reltol=5e-4

* The samplers' input inverters sit at their switching point with the ring,
* and the operating point then fails at the slow corner. Guesses on the rails
* of the corner's own supply let it converge; 0.7 V at slow still failed.
.nodeset v(xa.xtdc.phd0)=0     v(xa.xtdc.phd1)=0     v(xa.xtdc.phd2)=0     v(xa.xtdc.phd3)=0
.nodeset v(xa.xtdc.phd4)=@VDD@ v(xa.xtdc.phd5)=@VDD@ v(xa.xtdc.phd6)=@VDD@ v(xa.xtdc.phd7)=@VDD@
.nodeset v(xa.xtdc.stb0)=@VDD@ v(xa.xtdc.stb1)=@VDD@ v(xa.xtdc.stb2)=@VDD@
.nodeset v(xa.xtdc.srb0)=@VDD@ v(xa.xtdc.srb1)=@VDD@ v(xa.xtdc.srb2)=@VDD@

* divider keepers
* The kept nodes are held on their rails for the operating point only, which
* failed at tt without them. Guesses (.nodeset) on the same nodes did not help.
* The ring's start puts ph0 high, where bits 1 and 2 hold their outputs.
.ic v(xa.xdiv.carry0)=0 v(xa.xdiv.state1)=0 v(xa.xdiv.st2_bar)=0

* detector output latch
* cmp_clk is held low, so both sense nodes sit at the supply and each lane's
* NAND latch is a bare inverter pair. The guesses pick its state when the
* direct iteration converges. Source stepping drops them, and the latch then
* leaves its metastable point early in the transient. cmp of each lane is the
* top-level cmp_i or cmp_q.
.nodeset v(cmp_i)=0 v(xa.xdcd.xi.cmp_b)=@VDD@
.nodeset v(cmp_q)=0 v(xa.xdcd.xq.cmp_b)=@VDD@

* ------------------------------------------------------------------------------
* Reference source and its driver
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
* Static controls, trim at mid-scale, detector idle
* ------------------------------------------------------------------------------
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
Vcmpclk cmp_clk 0 0
Vchop   chop    0 0

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
* d_cosim takes each port list most significant bit first, so the inputs are
* {q13..q0, rst_n, div_clk, ref} and the outputs {coarse[6:0], fine[31:0]}.
Vrstn   rstn   0 @RELEASE@
.model to_logic adc_bridge(in_low=@THRESHOLD@ in_high=@THRESHOLD@
+ rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=@VDD@ out_undef=@THRESHOLD@
+ input_load=1e-15 t_rise=15e-12 t_fall=15e-12)
.model kfc_logic d_cosim(simulation="@COSIM@" delay=50e-12)

Ain
+ [refsrc div_clk rstn q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13]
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

* ------------------------------------------------------------------------------
* Bank drivers
* ------------------------------------------------------------------------------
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
* Analog top level
* ------------------------------------------------------------------------------
xa vdd vss en ref
+ c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18
+ f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2
+ tq3 tq4 tq5 cmp_clk chop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 div_clk clk_i
+ clk_q cmp_i cmp_q
+ kfc_analog

.control
set filetype=binary
save @SAVES@
tran 1p @STOP@ 0 @STEP@
write run.raw time @SAVES@
rusage totiter
.endc
.end
