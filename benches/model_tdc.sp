kfc_tdc model fit, reference swept across a phase edge
* ------------------------------------------------------------------------------
* model_tdc.sp   kfc_tdc thresholds and clock to q
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_tdc.sp

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The reference period is two phase periods plus one sweep step, so each
* reference edge meets the ph0 rise (and ph4 fall) one step earlier in its
* own time than the edge before. The first edge sits first_ps before it.

.param wire       = 1
.param period     = 250p
.param phase_edge = 30p
.param phase_at   = 1n
.param edges      = 24
.param step_ps    = 1
.param first_ps   = 20
.param ref_period = {2*period + step_ps*1p}
.param ref_high   = {period}
.param ref_start  = {phase_at + 2*period - first_ps*1p - 11.5p}
.param tstop      = {ref_start + edges*ref_period + period}

VTDC  vdd_tdc  0  {vdd}
VDRV  vdd_drv  0  {vdd}

.subckt model_inv a y vdd vss params: nfin_n=1 nfin_p=1
NP  y  a  vdd  vdd  pmos_lvt  l=20n  nfin={nfin_p}
NN  y  a  vss  vss  nmos_lvt  l=20n  nfin={nfin_n}
.ends model_inv

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The offsets are taken from the crossing at the TDC's own ref pin, so the
* two driver stages only shape the edge.

VREF   ref_in  0  PULSE(0 {vdd} {ref_start} 20p 20p {ref_high-20p} {ref_period})
XREF1  ref_in  ref_b  vdd_drv  0  model_inv  nfin_n=2  nfin_p=2
XREF2  ref_b   ref    vdd_drv  0  model_inv  nfin_n=8  nfin_p=8
CREF   ref     0      {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Each phase comes through an inverter with the routing of a phase output
* and two more clock inputs, as in the DCO. ph0 rises and ph4 falls at
* phase_at plus whole periods.

.subckt model_phase in ph vdd vss
XDRV  in   ph     vdd  vss  model_inv  nfin_n=2  nfin_p=2
CTAP  ph   vss    {1f*wire*cspread}
XLD1  ph   load1  vdd  vss  model_inv  nfin_n=2  nfin_p=2
XLD2  ph   load2  vdd  vss  model_inv  nfin_n=2  nfin_p=2
CLD1  load1  vss  {0.15f*wire*cspread}
CLD2  load2  vss  {0.15f*wire*cspread}
.ends model_phase

VPH0  ph_in0  0  PULSE({vdd} 0 {phase_at-15p+0*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH1  ph_in1  0  PULSE({vdd} 0 {phase_at-15p+1*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH2  ph_in2  0  PULSE({vdd} 0 {phase_at-15p+2*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH3  ph_in3  0  PULSE({vdd} 0 {phase_at-15p+3*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH4  ph_in4  0  PULSE(0 {vdd} {phase_at-15p+0*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH5  ph_in5  0  PULSE(0 {vdd} {phase_at-15p+1*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH6  ph_in6  0  PULSE(0 {vdd} {phase_at-15p+2*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH7  ph_in7  0  PULSE(0 {vdd} {phase_at-15p+3*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})

XPH0  ph_in0  ph0  vdd_drv  0  model_phase
XPH1  ph_in1  ph1  vdd_drv  0  model_phase
XPH2  ph_in2  ph2  vdd_drv  0  model_phase
XPH3  ph_in3  ph3  vdd_drv  0  model_phase
XPH4  ph_in4  ph4  vdd_drv  0  model_phase
XPH5  ph_in5  ph5  vdd_drv  0  model_phase
XPH6  ph_in6  ph6  vdd_drv  0  model_phase
XPH7  ph_in7  ph7  vdd_drv  0  model_phase

* ------------------------------------------------------------------------------
* Divider state
* ------------------------------------------------------------------------------
* st0 toggles halfway between reference edges, so q8 changes at every edge
* and times the clock to q. The other state bits are held.

VST0  st_in0  0  PULSE(0 {vdd} {ref_start+ref_period/2} 20p 20p {ref_period-20p} {2*ref_period})
XST0  st_in0  st0_b  vdd_drv  0  model_inv  nfin_n=1  nfin_p=1
XST1  st0_b   st0    vdd_drv  0  model_inv  nfin_n=1  nfin_p=1
CST0  st0     0      {0.15f*wire*cspread}
* Held bits are driven through 100 ohm, because a source tied straight to a
* sampler gate stalled ngspice with too small a time step.
VST1  st1_drive  0  0
VST2  st2_drive  0  {vdd}
VSR0  sr0_drive  0  0
VSR1  sr1_drive  0  {vdd}
VSR2  sr2_drive  0  0
RST1  st1_drive  st1  100
RST2  st2_drive  st2  100
RSR0  sr0_drive  sr0  100
RSR1  sr1_drive  sr1  100
RSR2  sr2_drive  sr2  100

* ------------------------------------------------------------------------------
* TDC and its logic loads
* ------------------------------------------------------------------------------

XTDC vdd_tdc 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2
+    q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 kfc_tdc
CQ0   q0   0  {(0.5f+0.15f*wire)*cspread}
CQ1   q1   0  {(0.5f+0.15f*wire)*cspread}
CQ2   q2   0  {(0.5f+0.15f*wire)*cspread}
CQ3   q3   0  {(0.5f+0.15f*wire)*cspread}
CQ4   q4   0  {(0.5f+0.15f*wire)*cspread}
CQ5   q5   0  {(0.5f+0.15f*wire)*cspread}
CQ6   q6   0  {(0.5f+0.15f*wire)*cspread}
CQ7   q7   0  {(0.5f+0.15f*wire)*cspread}
CQ8   q8   0  {(0.5f+0.15f*wire)*cspread}
CQ9   q9   0  {(0.5f+0.15f*wire)*cspread}
CQ10  q10  0  {(0.5f+0.15f*wire)*cspread}
CQ11  q11  0  {(0.5f+0.15f*wire)*cspread}
CQ12  q12  0  {(0.5f+0.15f*wire)*cspread}
CQ13  q13  0  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.options method=trap
.tran 2p {tstop} 0 2p
.control
run
write model_tdc.raw v(ref) v(ph0) v(ph4) v(st0) v(q0) v(q4) v(q8)
.endc
.end
