kfc_iqbuf development testbench
* ==============================================================================
* iqbuf_dev.sp   I/Q buffer spacing, duty and power
* ==============================================================================

.include corners/tt.sp
.include ../analog/kfc_iqbuf.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param wire  = 1
.param freq  = 4.5g
.param per   = {1/freq}
.param edge  = 25p
.param start = 50p
.param codei = 32
.param codeq = 32

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* the buffer has its own source so that its current can be averaged
VDD   vdd    0  {vdd}
VBUF  vbuf   0  {vdd}

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------

VS0   src0   0  pulse(0 {vdd} {start}         {edge} {edge} {per/2-edge} {per})
VS2   src2   0  pulse(0 {vdd} {start+per/4}   {edge} {edge} {per/2-edge} {per})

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

* one more standard clock input and the ring tap on each phase
XL0   vdd 0 ph0 clock_input
XL2   vdd 0 ph2 clock_input
CT0   ph0 0 {1f*wire*cspread}
CT2   ph2 0 {1f*wire*cspread}

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------

VTI0  ti0  0  {vdd*(floor(codei/1)  - 2*floor(codei/2))}
VTI1  ti1  0  {vdd*(floor(codei/2)  - 2*floor(codei/4))}
VTI2  ti2  0  {vdd*(floor(codei/4)  - 2*floor(codei/8))}
VTI3  ti3  0  {vdd*(floor(codei/8)  - 2*floor(codei/16))}
VTI4  ti4  0  {vdd*(floor(codei/16) - 2*floor(codei/32))}
VTI5  ti5  0  {vdd*(floor(codei/32) - 2*floor(codei/64))}
VTQ0  tq0  0  {vdd*(floor(codeq/1)  - 2*floor(codeq/2))}
VTQ1  tq1  0  {vdd*(floor(codeq/2)  - 2*floor(codeq/4))}
VTQ2  tq2  0  {vdd*(floor(codeq/4)  - 2*floor(codeq/8))}
VTQ3  tq3  0  {vdd*(floor(codeq/8)  - 2*floor(codeq/16))}
VTQ4  tq4  0  {vdd*(floor(codeq/16) - 2*floor(codeq/32))}
VTQ5  tq5  0  {vdd*(floor(codeq/32) - 2*floor(codeq/64))}

* ------------------------------------------------------------------------------
* Buffer and detector loads
* ------------------------------------------------------------------------------

XIQ   vbuf 0 ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q
+     kfc_iqbuf

* duty-cycle detector sharpening inverters
NMDI  dcd_i  clk_i  0    0    nmos_lvt l=20n nfin=1
NPDI  dcd_i  clk_i  vdd  vdd  pmos_lvt l=20n nfin=1
NMDQ  dcd_q  clk_q  0    0    nmos_lvt l=20n nfin=1
NPDQ  dcd_q  clk_q  vdd  vdd  pmos_lvt l=20n nfin=1
CWDI  dcd_i  0      {0.15f*wire*cspread}
CWDQ  dcd_q  0      {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.option method=trap
.tran 1p {start+7*per}

* every buffer output is inverted, so rise k of clk_i follows the k-th fall of ph0
.meas tran in_rise  trig v(ph0)   val={vdd/2} rise=4 targ v(ph2)   val={vdd/2} rise=4
.meas tran in_fall  trig v(ph0)   val={vdd/2} fall=4 targ v(ph2)   val={vdd/2} fall=4
.meas tran iq_rise  trig v(clk_i) val={vdd/2} rise=4 targ v(clk_q) val={vdd/2} rise=4
.meas tran iq_fall  trig v(clk_i) val={vdd/2} fall=5 targ v(clk_q) val={vdd/2} fall=5
.meas tran high_i   trig v(clk_i) val={vdd/2} rise=4 targ v(clk_i) val={vdd/2} fall=5
.meas tran high_q   trig v(clk_q) val={vdd/2} rise=4 targ v(clk_q) val={vdd/2} fall=5
.meas tran delay_i  trig v(ph0)   val={vdd/2} rise=4 targ v(clk_i) val={vdd/2} fall=4
.meas tran current  avg  i(VBUF)  from={start+3*per} to={start+6*per}

.meas tran iq.spacing_rise_ps  param='(iq_rise-per/4)*1e12'
.meas tran iq.spacing_fall_ps  param='(iq_fall-per/4)*1e12'
.meas tran iq.spacing_error_ps param='max(abs(iq_rise-per/4),abs(iq_fall-per/4))*1e12'
.meas tran iq.duty_i_pct       param='100*high_i/per'
.meas tran iq.duty_q_pct       param='100*high_q/per'
.meas tran iq.power_mw         param='-1e3*current*vdd'

* iqbuf_sweep.py reads the outputs from the raw file, which is written to the
* working directory, so every run needs its own folder
.control
run
write iqbuf_dev.raw v(ph0) v(ph2) v(clk_i) v(clk_q)
quit
.endc

.end
