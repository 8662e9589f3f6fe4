kelforwardclock supply power of the analog blocks at 4.5 GHz

* ------------------------------------------------------------------------------
* power.sp   supply power of each analog block
* ------------------------------------------------------------------------------
* benches/power.py fills in the corner's header and netlist and the .param
* values, and writes kit_cells.sp into the run folder. For a hand run from
* benches/, write it first with
*   python3 -c "import kitcell; kitcell.write_kit_cells('.')"

.include corners/tt.sp
.include ../analog/kfc_dco.sp
.include ../analog/kfc_div8.sp
.include ../analog/kfc_tdc.sp
.include ../analog/kfc_iqbuf.sp
.include ../analog/kfc_dcd.sp
.include kit_cells.sp
.include bank_drivers.sp
.include supply.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* cmp_clk and chop follow the duty trim's schedule: cmp_clk is high for one
* REF period in four and chop toggles as cmp_clk falls. Both change
* logic_delay after the REF edge that clocks them (the d_cosim delay and a
* bridge edge of the loop deck).

.param wire         = 1
.param coarse       = 24
.param fine         = 16
.param step         = 3p
.param window_start = 1n
.param window       = 16n
.param stop         = {window_start + window + 50p}
.param ref_period   = 4n
.param ref_first    = {window_start + ref_period/4}
.param ref_edge     = 20p
.param logic_edge   = 15p
.param logic_delay  = 65p
.param cmp_first    = {ref_first + ref_period + logic_delay}

.param b0 = {floor(coarse/1)  - 2*floor(coarse/2)}
.param b1 = {floor(coarse/2)  - 2*floor(coarse/4)}
.param b2 = {floor(coarse/4)  - 2*floor(coarse/8)}
.param b3 = {floor(coarse/8)  - 2*floor(coarse/16)}
.param b4 = {floor(coarse/16) - 2*floor(coarse/32)}
.param b5 = {floor(coarse/32) - 2*floor(coarse/64)}
.param b6 = {floor(coarse/64) - 2*floor(coarse/128)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The blocks sit on vdd behind the IP's supply network, each through its own
* 0 V source so that its current is read alone. The bank drivers and the REF
* driver have supplies of their own, which are not part of the IP's power.

Vboard   vboard   0       {vdd}
Xsupply  vboard   vss     vdd      kfc_supply
Vss      vss      0       0
Vddl     vddl     0       {vdd}
Vrefsup  vdd_ref  0       {vdd}

Vidco    vdd      vdd_dco  0
Vidiv    vdd      vdd_div  0
Vitdc    vdd      vdd_tdc  0
Viiq     vdd      vdd_iq   0
Vidcd    vdd      vdd_dcd  0

Ven      en       0       {vdd}

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The start and the guesses are those of the closed-loop deck. One ring stage
* starts off its operating point, so the ring runs within a few cycles.
.ic v(xdco.ring0)=0.5 v(xdco.ring4)=0.2

* The operating point fails at the fast corner without a 1 Gohm shunt on every
* node, far above any resistance in the blocks.
.options rshunt=1e9 gminsteps=200 method=gear reltol=5e-4

* The samplers' input inverters sit at their switching point with the ring,
* and the operating point fails at the slow corner without guesses on the
* rails.
.nodeset v(xtdc.phd0)=0     v(xtdc.phd1)=0     v(xtdc.phd2)=0     v(xtdc.phd3)=0
.nodeset v(xtdc.phd4)={vdd} v(xtdc.phd5)={vdd} v(xtdc.phd6)={vdd} v(xtdc.phd7)={vdd}
.nodeset v(xtdc.stb0)={vdd} v(xtdc.stb1)={vdd} v(xtdc.stb2)={vdd}
.nodeset v(xtdc.srb0)={vdd} v(xtdc.srb1)={vdd} v(xtdc.srb2)={vdd}

* divider keepers, held on their rails for the operating point only
.ic v(xdiv.carry0)=0 v(xdiv.state1)=0 v(xdiv.st2_bar)=0

* The detector's averaging nodes start at mid-supply, near where the clock's
* duty puts them, so they do not spend the window charging from a rail.
.ic v(xdcd.xi.avg)={vdd/2} v(xdcd.xi.avg_slow)={vdd/2}
.ic v(xdcd.xq.avg)={vdd/2} v(xdcd.xq.avg_slow)={vdd/2}

* detector output latch
* cmp_clk starts low, so each lane's NAND latch is a bare inverter pair whose
* state the guesses pick. At tt the operating point comes from source
* stepping, which drops them, and the latch leaves its metastable point within
* the first 150 ps, long before the window.
.nodeset v(cmp_i)=0 v(xdcd.xi.cmp_b)={vdd}
.nodeset v(cmp_q)=0 v(xdcd.xq.cmp_b)={vdd}

* ------------------------------------------------------------------------------
* Reference and its driver
* ------------------------------------------------------------------------------

Vrefsrc  refsrc   0  PULSE(0 {vdd} {ref_first-ref_edge/2} {ref_edge} {ref_edge}
+                          {ref_period/2-ref_edge} {ref_period})
Xrefdrv  refsrc   refmid   vdd_ref  vss  ref_inverter_small
Xrefbuf  refmid   ref      vdd_ref  vss  ref_inverter_large

.subckt ref_inverter_small in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=4
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=4
.ends
.subckt ref_inverter_large in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=16
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=16
.ends

* ------------------------------------------------------------------------------
* Bank codes and their drivers
* ------------------------------------------------------------------------------

Vcin0    cin0     0  {vdd*b0}
Vcin1    cin1     0  {vdd*b1}
Vcin2    cin2     0  {vdd*b2}
Vcin3    cin3     0  {vdd*b3}
Vcin4    cin4     0  {vdd*b4}
Vcin5    cin5     0  {vdd*b5}
Vcin6    cin6     0  {vdd*b6}

Vfin0    fin0     0  {fine > 0  ? vdd : 0}
Vfin1    fin1     0  {fine > 1  ? vdd : 0}
Vfin2    fin2     0  {fine > 2  ? vdd : 0}
Vfin3    fin3     0  {fine > 3  ? vdd : 0}
Vfin4    fin4     0  {fine > 4  ? vdd : 0}
Vfin5    fin5     0  {fine > 5  ? vdd : 0}
Vfin6    fin6     0  {fine > 6  ? vdd : 0}
Vfin7    fin7     0  {fine > 7  ? vdd : 0}
Vfin8    fin8     0  {fine > 8  ? vdd : 0}
Vfin9    fin9     0  {fine > 9  ? vdd : 0}
Vfin10   fin10    0  {fine > 10 ? vdd : 0}
Vfin11   fin11    0  {fine > 11 ? vdd : 0}
Vfin12   fin12    0  {fine > 12 ? vdd : 0}
Vfin13   fin13    0  {fine > 13 ? vdd : 0}
Vfin14   fin14    0  {fine > 14 ? vdd : 0}
Vfin15   fin15    0  {fine > 15 ? vdd : 0}
Vfin16   fin16    0  {fine > 16 ? vdd : 0}
Vfin17   fin17    0  {fine > 17 ? vdd : 0}
Vfin18   fin18    0  {fine > 18 ? vdd : 0}
Vfin19   fin19    0  {fine > 19 ? vdd : 0}
Vfin20   fin20    0  {fine > 20 ? vdd : 0}
Vfin21   fin21    0  {fine > 21 ? vdd : 0}
Vfin22   fin22    0  {fine > 22 ? vdd : 0}
Vfin23   fin23    0  {fine > 23 ? vdd : 0}
Vfin24   fin24    0  {fine > 24 ? vdd : 0}
Vfin25   fin25    0  {fine > 25 ? vdd : 0}
Vfin26   fin26    0  {fine > 26 ? vdd : 0}
Vfin27   fin27    0  {fine > 27 ? vdd : 0}
Vfin28   fin28    0  {fine > 28 ? vdd : 0}
Vfin29   fin29    0  {fine > 29 ? vdd : 0}
Vfin30   fin30    0  {fine > 30 ? vdd : 0}
Vfin31   fin31    0  {fine > 31 ? vdd : 0}

Xbank    vddl vss
+        cin0 cin1 cin2 cin3 cin4 cin5 cin6
+        fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14
+        fin15 fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27
+        fin28 fin29 fin30 fin31
+        c0 c1 c2 c3 c4 c5 c6
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+        f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+        kfc_bank_drivers

* ------------------------------------------------------------------------------
* Trim at mid-scale and the detector's clocks
* ------------------------------------------------------------------------------

Vti0     ti0      0  0
Vti1     ti1      0  0
Vti2     ti2      0  0
Vti3     ti3      0  0
Vti4     ti4      0  0
Vti5     ti5      0  {vdd}
Vtq0     tq0      0  0
Vtq1     tq1      0  0
Vtq2     tq2      0  0
Vtq3     tq3      0  0
Vtq4     tq4      0  0
Vtq5     tq5      0  {vdd}

Vcmpclk  cmp_clk  0  PULSE(0 {vdd} {cmp_first} {logic_edge} {logic_edge}
+                          {ref_period-logic_edge} {4*ref_period})
Vchop    chop     0  PULSE(0 {vdd} {cmp_first+ref_period} {logic_edge} {logic_edge}
+                          {4*ref_period-logic_edge} {8*ref_period})

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xdco     vdd_dco vss en
+        c0 c1 c2 c3 c4 c5 c6
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+        f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+        kfc_dco

Xdiv     vdd_div vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk  kfc_div8

Xtdc     vdd_tdc vss ref
+        ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2
+        q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+        kfc_tdc

Xiq      vdd_iq vss ph0 ph2
+        ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q
+        kfc_iqbuf

Xdcd     vdd_dcd vss clk_i clk_q cmp_clk chop cmp_i cmp_q  kfc_dcd

* ------------------------------------------------------------------------------
* Wiring between blocks, as in kfc_analog
* ------------------------------------------------------------------------------

* phase routing
Cw_ph0      ph0      vss  {1f*wire*cspread}
Cw_ph1      ph1      vss  {1f*wire*cspread}
Cw_ph2      ph2      vss  {1f*wire*cspread}
Cw_ph3      ph3      vss  {1f*wire*cspread}
Cw_ph4      ph4      vss  {1f*wire*cspread}
Cw_ph5      ph5      vss  {1f*wire*cspread}
Cw_ph6      ph6      vss  {1f*wire*cspread}
Cw_ph7      ph7      vss  {1f*wire*cspread}

* local nets
Cw_st0      st0      vss  {0.15f*wire*cspread}
Cw_st1      st1      vss  {0.15f*wire*cspread}
Cw_st2      st2      vss  {0.15f*wire*cspread}
Cw_sr0      sr0      vss  {0.15f*wire*cspread}
Cw_sr1      sr1      vss  {0.15f*wire*cspread}
Cw_sr2      sr2      vss  {0.15f*wire*cspread}
Cw_clk_i    clk_i    vss  {0.15f*wire*cspread}
Cw_clk_q    clk_q    vss  {0.15f*wire*cspread}

* logic inputs, one standard-cell pin and its wire
Cl_q0       q0       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q1       q1       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q2       q2       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q3       q3       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q4       q4       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q5       q5       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q6       q6       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q7       q7       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q8       q8       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q9       q9       vss  {(0.5f+0.15f*wire)*cspread}
Cl_q10      q10      vss  {(0.5f+0.15f*wire)*cspread}
Cl_q11      q11      vss  {(0.5f+0.15f*wire)*cspread}
Cl_q12      q12      vss  {(0.5f+0.15f*wire)*cspread}
Cl_q13      q13      vss  {(0.5f+0.15f*wire)*cspread}
Cl_div_clk  div_clk  vss  {(0.5f+0.15f*wire)*cspread}
Cl_cmp_i    cmp_i    vss  {(0.5f+0.15f*wire)*cspread}
Cl_cmp_q    cmp_q    vss  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.tran 1p {stop} 0 {step}

.control
set filetype=binary
save v(vdd) v(vboard) i(vboard) i(vidco) i(vidiv) i(vitdc) i(viiq) i(vidcd)
save v(vddl) i(vddl) v(vdd_ref) i(vrefsup)
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ref) v(div_clk) v(cmp_clk) v(chop)
run
write power.raw
rusage totiter
.endc

.end
