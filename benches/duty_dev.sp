* kfc_duty_trim on kfc_iqbuf and kfc_dcd, logic in d_cosim
* ==============================================================================
* duty_dev.sp   duty trim of the I/Q buffer on transistors
* ==============================================================================

.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param wire       = 1
.param native     = @NATIVE@
.param freq       = 4.5g
.param per        = {1/freq}
.param edge       = 25p
.param ph_start   = 50p
.param tref       = 4n
.param ref_first  = 2n
.param release    = 0.5n
.param start_rise = 1n
.param start_fall = 3n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDD   vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------

* ph0 and ph2 carry the ring's native duty, ph2 a quarter period late
VS0   src0   0  pulse(0 {vdd} {ph_start}         {edge} {edge} {native*per-edge} {per})
VS2   src2   0  pulse(0 {vdd} {ph_start+per/4}   {edge} {edge} {native*per-edge} {per})

.subckt phase_driver vdd vss in out
NM1  mid  in   vss vss nmos_lvt l=20n nfin=2
NP1  mid  in   vdd vdd pmos_lvt l=20n nfin=2
NM2  out  mid  vss vss nmos_lvt l=20n nfin=4
NP2  out  mid  vdd vdd pmos_lvt l=20n nfin=4
CW1  mid  vss  {0.15f*wire*cspread}
.ends phase_driver

.subckt clock_input vdd vss in
NM1  out  in   vss vss nmos_lvt l=20n nfin=2
NP1  out  in   vdd vdd pmos_lvt l=20n nfin=2
CW1  out  vss  {0.15f*wire*cspread}
.ends clock_input

XD0   vdd 0 src0 ph0 phase_driver
XD2   vdd 0 src2 ph2 phase_driver

* the phases' other clock input and their routing
XL0   vdd 0 ph0 clock_input
XL2   vdd 0 ph2 clock_input
CT0   ph0 0 {1f*wire*cspread}
CT2   ph2 0 {1f*wire*cspread}

* ------------------------------------------------------------------------------
* Buffer and detector
* ------------------------------------------------------------------------------

XIQ   vdd 0 ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q
+     kfc_iqbuf

XDCD  vdd 0 clk_i clk_q cmp_clk chop cmp_i cmp_q kfc_dcd

* top-level wiring, and one logic input on each decision
CWI   clk_i  0  {0.15f*wire*cspread}
CWQ   clk_q  0  {0.15f*wire*cspread}
CLI   cmp_i  0  {(0.5f+0.15f*wire)*cspread}
CLQ   cmp_q  0  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Detector clock and chop drivers
* ------------------------------------------------------------------------------

.subckt logic_inverter vdd vss in out fins=1
NP1  out  in   vdd vdd pmos_lvt l=20n nfin={fins}
NM1  out  in   vss vss nmos_lvt l=20n nfin={fins}
.ends logic_inverter

XCK1  vdd 0 cmp_clk_logic cmp_clk_b  logic_inverter fins=2
XCK2  vdd 0 cmp_clk_b     cmp_clk    logic_inverter fins=4
XCH1  vdd 0 chop_logic    chop_b     logic_inverter fins=1
XCH2  vdd 0 chop_b        chop       logic_inverter fins=2
CWCK  cmp_clk_b 0 {0.15f*wire*cspread}
CWCH  chop_b    0 {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------

* d_cosim takes each port list most significant bit first, so the inputs are
* {cmp_q, cmp_i, start, rst_n, ref} and the outputs
* {trimmed, chop, cmp_clk, tq[5:0], ti[5:0]}.
VREF    ref    0  pulse(0 {vdd} {ref_first-10p} 20p 20p {tref/2-20p} {tref})
VRSTN   rstn   0  pwl(0 0 {release} 0 {release+15p} {vdd})
VSTART  start  0  pwl(0 0 {start_rise} 0 {start_rise+15p} {vdd} {start_fall} {vdd} {start_fall+15p} 0)

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=15e-12 t_fall=15e-12)
.model duty_logic d_cosim(simulation="@COSIM@" delay=50e-12)

AIN
+ [ref rstn start cmp_i cmp_q]
+ [d_ref d_rstn d_start d_cmp_i d_cmp_q]
+ to_logic
ALOGIC
+ [d_cmp_q d_cmp_i d_start d_rstn d_ref]
+ [d_trimmed d_chop d_cmp_clk d_tq5 d_tq4 d_tq3 d_tq2 d_tq1 d_tq0
+  d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0]
+ duty_logic
AOUT
+ [d_trimmed d_chop d_cmp_clk d_tq5 d_tq4 d_tq3 d_tq2 d_tq1 d_tq0
+  d_ti5 d_ti4 d_ti3 d_ti2 d_ti1 d_ti0]
+ [trimmed chop_logic cmp_clk_logic tq5 tq4 tq3 tq2 tq1 tq0
+  ti5 ti4 ti3 ti2 ti1 ti0]
+ to_analog

* ------------------------------------------------------------------------------
* Detector preset
* ------------------------------------------------------------------------------

* The buffer inverts ph0 and the sharpening inverter inverts clk_i again, so
* both averages start at the phases' native duty of the rail, where the first
* trial code leaves them. The references start at mid-rail and the
* comparator starts precharged with chop low. The output latch is left to
* the operating point.
.ic v(xdcd.xi.avg)={vdd*native}       v(xdcd.xi.avg_slow)={vdd*native}
+   v(xdcd.xq.avg)={vdd*native}       v(xdcd.xq.avg_slow)={vdd*native}
+   v(xdcd.xi.ref)={vdd/2}            v(xdcd.xi.ref_slow)={vdd/2}
+   v(xdcd.xq.ref)={vdd/2}            v(xdcd.xq.ref_slow)={vdd/2}
+   v(xdcd.xi.ref_mid)={vdd/2}        v(xdcd.xq.ref_mid)={vdd/2}
+   v(xdcd.xi.in_plus)={vdd/2}        v(xdcd.xi.in_minus)={vdd*native}
+   v(xdcd.xq.in_plus)={vdd/2}        v(xdcd.xq.in_minus)={vdd*native}
+   v(xdcd.xi.latch_plus)={vdd}       v(xdcd.xi.latch_minus)={vdd}
+   v(xdcd.xq.latch_plus)={vdd}       v(xdcd.xq.latch_minus)={vdd}
+   v(xdcd.xi.drain_plus)={vdd}       v(xdcd.xi.drain_minus)={vdd}
+   v(xdcd.xq.drain_plus)={vdd}       v(xdcd.xq.drain_minus)={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap

.control
set filetype=binary
save v(clk_i) v(clk_q) v(ph0) v(ph2) v(trimmed) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5)
tran 1p @STOP@ @WINDOW@ @STEP@
write run.raw v(clk_i) v(clk_q) v(ph0) v(ph2) v(trimmed) v(ti0) v(ti1) v(ti2) v(ti3) v(ti4) v(ti5) v(tq0) v(tq1) v(tq2) v(tq3) v(tq4) v(tq5)
rusage totiter
.endc

.end
