kfc_tdc development testbench

* ------------------------------------------------------------------------------
* tdc_dev.sp   kfc_tdc decisions, threshold, resolve time and power
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_tdc.sp

.param wire=1

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Only the second reference edge is measured, so that it follows a full
* evaluation and precharge. The tail and stack nodes of each sampler float
* during precharge, and a first edge from rest reads up to 0.5 ps off. The
* first edge comes half a DCO period late, so it takes the complement of
* every decision and each output must flip at the measured edge.

.param period      = 222.222p
.param phase_edge  = 30p
.param phase_start = 100p
.param ref_start   = 158p
.param ref_period  = 4n
.param state_lead  = -2p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VTDC  vdd_tdc  0  {vdd}
VDRV  vdd_drv  0  {vdd}

.subckt tdc_dev_inv a y vdd vss params: nfin_n=1 nfin_p=1
NP  y  a  vdd  vdd  pmos_lvt  l=20n  nfin={nfin_p}
NN  y  a  vss  vss  nmos_lvt  l=20n  nfin={nfin_n}
.ends tdc_dev_inv

* ------------------------------------------------------------------------------
* Reference driver
* ------------------------------------------------------------------------------

VREF   ref_in   0  PWL(0 0 {ref_start+period/2} 0 {ref_start+period/2+20p} {vdd}
+                       {ref_start+period/2+ref_period/2} {vdd}
+                       {ref_start+period/2+ref_period/2+20p} 0
+                       {ref_start+ref_period} 0 {ref_start+ref_period+20p} {vdd})
XREF1  ref_in   ref_b    vdd_drv  0  tdc_dev_inv  nfin_n=2  nfin_p=2
XREF2  ref_b    ref      vdd_drv  0  tdc_dev_inv  nfin_n=8  nfin_p=8
CREF   ref      0        {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------
* ph4..ph7 start high, so every phase leaves the operating point at its
* steady-state level. Each phase carries the routing of a DCO phase output
* and the two standard clock inputs that the other blocks or the DCO dummies
* present.

.subckt tdc_dev_phase in ph vdd vss
XDRV  in   ph     vdd  vss  tdc_dev_inv  nfin_n=2  nfin_p=2
CTAP  ph   vss    {1f*wire*cspread}
XLD1  ph   load1  vdd  vss  tdc_dev_inv  nfin_n=2  nfin_p=2
XLD2  ph   load2  vdd  vss  tdc_dev_inv  nfin_n=2  nfin_p=2
CLD1  load1  vss  {0.15f*wire*cspread}
CLD2  load2  vss  {0.15f*wire*cspread}
.ends tdc_dev_phase

VPH0  ph_in0  0  PULSE({vdd} 0 {phase_start+0*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH1  ph_in1  0  PULSE({vdd} 0 {phase_start+1*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH2  ph_in2  0  PULSE({vdd} 0 {phase_start+2*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH3  ph_in3  0  PULSE({vdd} 0 {phase_start+3*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH4  ph_in4  0  PULSE(0 {vdd} {phase_start+0*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH5  ph_in5  0  PULSE(0 {vdd} {phase_start+1*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH6  ph_in6  0  PULSE(0 {vdd} {phase_start+2*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
VPH7  ph_in7  0  PULSE(0 {vdd} {phase_start+3*period/8} {phase_edge} {phase_edge} {period/2-phase_edge} {period})

XPH0  ph_in0  ph0  vdd_drv  0  tdc_dev_phase
XPH1  ph_in1  ph1  vdd_drv  0  tdc_dev_phase
XPH2  ph_in2  ph2  vdd_drv  0  tdc_dev_phase
XPH3  ph_in3  ph3  vdd_drv  0  tdc_dev_phase
XPH4  ph_in4  ph4  vdd_drv  0  tdc_dev_phase
XPH5  ph_in5  ph5  vdd_drv  0  tdc_dev_phase
XPH6  ph_in6  ph6  vdd_drv  0  tdc_dev_phase
XPH7  ph_in7  ph7  vdd_drv  0  tdc_dev_phase

* ------------------------------------------------------------------------------
* Quiet copy of ph3 and ph7
* ------------------------------------------------------------------------------
* Two input inverters and two samplers held in precharge load this pair like
* the real ones, so the difference from ph3 is the kickback.

XQP3  ph_in3  quiet3  vdd_drv  0  tdc_dev_phase
XQP7  ph_in7  quiet7  vdd_drv  0  tdc_dev_phase
XQI3  quiet3  quiet_d7  vdd_drv  0  tdc_dev_inv  nfin_n=2  nfin_p=2
XQI7  quiet7  quiet_d3  vdd_drv  0  tdc_dev_inv  nfin_n=2  nfin_p=2
XQS3  vdd_drv  0  0  quiet_d3  quiet_d7  quiet_q3  kfc_tdc_sense
XQS7  vdd_drv  0  0  quiet_d7  quiet_d3  quiet_q7  kfc_tdc_sense
CQD3  quiet_d3  0  {0.15f*wire*cspread}
CQD7  quiet_d7  0  {0.15f*wire*cspread}
CQQ3  quiet_q3  0  {0.5f*cspread}
CQQ7  quiet_q7  0  {0.5f*cspread}

* ------------------------------------------------------------------------------
* Divider state drivers
* ------------------------------------------------------------------------------
* st rises and sr falls just before the measured edge. state_lead places
* their 50% crossings 10 ps ahead of the reference at 50%.

.param state_edge = {ref_start+ref_period-state_lead}

VST  st_in  0  PWL(0 {vdd} {state_edge} {vdd} {state_edge+15p} 0)
VSR  sr_in  0  PWL(0 0 {state_edge} 0 {state_edge+15p} {vdd})

XST0  st_in  st0  vdd_drv  0  tdc_dev_inv
XST1  st_in  st1  vdd_drv  0  tdc_dev_inv
XST2  st_in  st2  vdd_drv  0  tdc_dev_inv
XSR0  sr_in  sr0  vdd_drv  0  tdc_dev_inv
XSR1  sr_in  sr1  vdd_drv  0  tdc_dev_inv
XSR2  sr_in  sr2  vdd_drv  0  tdc_dev_inv
CST0  st0    0    {0.15f*wire*cspread}
CST1  st1    0    {0.15f*wire*cspread}
CST2  st2    0    {0.15f*wire*cspread}
CSR0  sr0    0    {0.15f*wire*cspread}
CSR1  sr1    0    {0.15f*wire*cspread}
CSR2  sr2    0    {0.15f*wire*cspread}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XTDC  vdd_tdc 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2
+     q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13  kfc_tdc

* logic inputs
CQ0   q0   0  {0.5f*cspread}
CQ1   q1   0  {0.5f*cspread}
CQ2   q2   0  {0.5f*cspread}
CQ3   q3   0  {0.5f*cspread}
CQ4   q4   0  {0.5f*cspread}
CQ5   q5   0  {0.5f*cspread}
CQ6   q6   0  {0.5f*cspread}
CQ7   q7   0  {0.5f*cspread}
CQ8   q8   0  {0.5f*cspread}
CQ9   q9   0  {0.5f*cspread}
CQ10  q10  0  {0.5f*cspread}
CQ11  q11  0  {0.5f*cspread}
CQ12  q12  0  {0.5f*cspread}
CQ13  q13  0  {0.5f*cspread}

* ------------------------------------------------------------------------------
* Observers
* ------------------------------------------------------------------------------
* lag follows the slowest StrongARM stage, the higher of its two sense nodes
* falling last. errors counts outputs against the pattern for an edge between
* the ph2 and ph3 crossings, with st = 1 and sr = 0. worst is the largest
* distance of any output from that pattern, and held the largest distance from
* its complement, which the outputs must keep through the precharge before.

BLAG  lag  0  V=max(max(max(max(min(v(xtdc.x0.sense),v(xtdc.x0.sense_b)),
+     min(v(xtdc.x1.sense),v(xtdc.x1.sense_b))),
+     max(min(v(xtdc.x2.sense),v(xtdc.x2.sense_b)), min(v(xtdc.x3.sense),v(xtdc.x3.sense_b)))),
+     max(max(min(v(xtdc.x4.sense),v(xtdc.x4.sense_b)), min(v(xtdc.x5.sense),v(xtdc.x5.sense_b))),
+     max(min(v(xtdc.x6.sense),v(xtdc.x6.sense_b)), min(v(xtdc.x7.sense),v(xtdc.x7.sense_b))))),
+     max(max(max(min(v(xtdc.x8.sense),v(xtdc.x8.sense_b)), min(v(xtdc.x9.sense),v(xtdc.x9.sense_b))),
+     max(min(v(xtdc.x10.sense),v(xtdc.x10.sense_b)), min(v(xtdc.x11.sense),v(xtdc.x11.sense_b)))),
+     max(min(v(xtdc.x12.sense),v(xtdc.x12.sense_b)), min(v(xtdc.x13.sense),v(xtdc.x13.sense_b)))))

BERR  errors  0  V=(v(q0)<{vdd/2}) + (v(q1)<{vdd/2}) + (v(q2)<{vdd/2}) + (v(q3)>{vdd/2})
+     + (v(q4)>{vdd/2}) + (v(q5)>{vdd/2}) + (v(q6)>{vdd/2}) + (v(q7)<{vdd/2})
+     + (v(q8)<{vdd/2}) + (v(q9)<{vdd/2}) + (v(q10)<{vdd/2})
+     + (v(q11)>{vdd/2}) + (v(q12)>{vdd/2}) + (v(q13)>{vdd/2})

BWORST  worst  0  V=max(max(max(max({vdd}-v(q0), {vdd}-v(q1)), max({vdd}-v(q2), v(q3))),
+     max(max(v(q4), v(q5)), max(v(q6), {vdd}-v(q7)))),
+     max(max(max({vdd}-v(q8), {vdd}-v(q9)), max({vdd}-v(q10), v(q11))),
+     max(v(q12), v(q13))))

BHELD   held   0  V=max(max(max(max(v(q0), v(q1)), max(v(q2), {vdd}-v(q3))),
+     max(max({vdd}-v(q4), {vdd}-v(q5)), max({vdd}-v(q6), v(q7)))),
+     max(max(max(v(q8), v(q9)), max(v(q10), {vdd}-v(q11))),
+     max({vdd}-v(q12), {vdd}-v(q13))))

BKICK  kick  0  V=abs(v(ph3)-v(quiet3))
BD37   d37   0  V=v(ph3)-v(ph7)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The main run places the measured edge 29 ps ahead of the ph3 crossing, so
* the phase samplers see mid-slot. The search then moves the reference over
* the ph3 crossing by bisection. Each search run ends 1 ns after its edge, so
* a decision still open there counts as aperture. The threshold is the
* reference edge minus the ph3 and ph7 crossing, both at 50%.

.tran 2p 5.3n
.option method=trap noinit

.control
run
let supply  = v(vdd_tdc)[0]
let half    = supply / 2
let low     = supply / 10
let top     = supply * 0.9
meas tran edge          when v(ref)=$&half rise=2
meas tran resolve_s     trig v(ref) val=$&half rise=2 targ v(lag) val=$&low td=4n fall=1
meas tran valid_s       trig v(ref) val=$&half rise=2 targ v(worst) val=$&half td=4n fall=last
meas tran settled_s     trig v(ref) val=$&half rise=2 targ v(worst) val=$&low td=4n fall=last
meas tran first_edge    when v(ref)=$&half rise=1
meas tran held_v        max v(held) from=1n to=4.1n
meas tran lead_s        trig v(st0) val=$&half rise=1 targ v(ref) val=$&half rise=2
meas tran state_high    find v(st0) when v(ref)=$&half rise=2
meas tran state_errors  find v(errors) at=5.2n
meas tran current       avg i(vtdc) from=1.2n to=5.2n
meas tran kick_v        max v(kick) from=4.15n to=4.25n
meas tran fall_live     when v(ph3)=$&half fall=1 td=4.25n
meas tran fall_quiet    when v(quiet3)=$&half fall=1 td=4.25n
meas tran vref_v        min v(xtdc.vref) from=1n to=5.3n
meas tran rise_s        trig v(ph3) val=$&low rise=1 td=3.9n targ v(ph3) val=$&top rise=1 td=3.9n
meas tran fall_s        trig v(ph3) val=$&top fall=1 td=3.9n targ v(ph3) val=$&low fall=1 td=3.9n

let resolve_ps    = resolve_s * 1e12
let valid_ps      = valid_s * 1e12
let settled_ps    = settled_s * 1e12
let held_mv       = held_v * 1e3
let lead_ps       = lead_s * 1e12
let margin_mv     = (supply - state_high) * 1e3
let power_uw      = -current * supply * 1e6
let kick_mv       = kick_v * 1e3
let kick_ps       = (fall_live - fall_quiet) * 1e12
let vref_mv       = (half - vref_v) * 1e3
let rise_ps       = rise_s * 1e12
let fall_ps       = fall_s * 1e12
set resolve_ps    = "$&resolve_ps"
set valid_ps      = "$&valid_ps"
set settled_ps    = "$&settled_ps"
set held_mv       = "$&held_mv"
set lead_ps       = "$&lead_ps"
set margin_mv     = "$&margin_mv"
set errors        = "$&state_errors"
set power_uw      = "$&power_uw"
set kick_mv       = "$&kick_mv"
set kick_ps       = "$&kick_ps"
set vref_mv       = "$&vref_mv"
set rise_ps       = "$&rise_ps"
set fall_ps       = "$&fall_ps"
set half          = "$&half"
set low           = "$&low"
set high          = "$&supply"

* threshold search over the ph3 crossing
set early      = 152e-12
set late       = 184e-12
set below      = 0
set above      = 0
set open       = 0
set slowest    = 0
set count      = 0
while $count < 8
  let centre = ($early + $late) / 2
  set centre = "$&centre"
  alterparam ref_start = $centre
  reset
  tran 2p 5.3n
  meas tran edge     when v(ref)=$half rise=2
  let window = edge - 40e-12
  meas tran cross    when v(d37)=0 rise=1 td=$&window
  let check = edge + 1e-9
  meas tran q_end    find v(q3) at=$&check
  meas tran qb_end   find v(xtdc.x3.qb) at=$&check
  meas tran s_end    find v(xtdc.x3.sense) at=$&check
  meas tran sb_end   find v(xtdc.x3.sense_b) at=$&check
  let offset = (edge - cross) * 1e12
  let gap = min(abs(q_end - qb_end), abs(s_end - sb_end))
  if gap < 0.8 * $high
    let open = $open + 1
    set open = "$&open"
  else
    meas tran settle trig v(ref) val=$half rise=2 targ v(lag) val=$low td=4n fall=1
    let settle = max(settle * 1e12, $slowest)
    set slowest = "$&settle"
  end
  if q_end > $half
    set late = "$centre"
    set above = "$&offset"
  else
    set early = "$centre"
    set below = "$&offset"
  end
  let count = $count + 1
  set count = "$&count"
end
let threshold = ($below + $above) / 2
let step = $above - $below

echo tdc.threshold_ps = $&threshold
echo tdc.search_step_ps = $&step
echo tdc.unresolved_runs = $open
echo tdc.resolve_ps = $resolve_ps
echo tdc.resolve_max_ps = $slowest
echo tdc.state_lead_ps = $lead_ps
echo tdc.state_margin_mv = $margin_mv
echo tdc.decision_errors = $errors
echo tdc.power_uw = $power_uw
echo tdc.kickback_mv = $kick_mv
echo tdc.kickback_ps = $kick_ps
echo tdc.vref_dip_mv = $vref_mv
echo tdc.q_valid_ps = $valid_ps
echo tdc.q_settled_ps = $settled_ps
echo tdc.q_held_mv = $held_mv
echo tdc.phase_rise_ps = $rise_ps
echo tdc.phase_fall_ps = $fall_ps
.endc

.end
