kfc_dcd decision threshold under mismatch

* ------------------------------------------------------------------------------
* dcd_offset.sp   one decision of each kfc_dcd lane from .ic
* ------------------------------------------------------------------------------

.include corners/slow.sp
.include ../analog/kfc_dcd.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param wire     = 1
.param freq     = 4.5g
.param period   = {1/freq}
.param duty_i   = 0.5
.param duty_q   = 0.5
.param chop     = 0
.param ic_shift = 0
.param edge     = 10p
.param early    = 6n
.param decide   = 8n
.param check    = {decide + 0.5n}
.param stop     = {decide + 0.6n}
.csparam early = {early}
.csparam check = {check}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDCD   vdd    0 {vdd}
VDRIVE drive  0 {vdd}

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------

.subckt offset_inverter vdd vss in out fins=1
NP  out in vdd vdd pmos_lvt l=20n nfin={fins}
NMN out in vss vss nmos_lvt l=20n nfin={fins}
.ends offset_inverter

* clocks, each loaded by a copy of the pad driver input
VPI  pulse_i 0 pulse(0 {vdd} 0 {edge} {edge} {duty_i*period - edge} {period})
XI1  drive 0 pulse_i   clk_i_b   offset_inverter fins=4
XI2  drive 0 clk_i_b   clk_i     offset_inverter fins=16
XPI  drive 0 clk_i     pad_i     offset_inverter fins=16
CPI  pad_i 0 2f

VPQ  pulse_q 0 pulse(0 {vdd} 0 {edge} {edge} {duty_q*period - edge} {period})
XQ1  drive 0 pulse_q   clk_q_b   offset_inverter fins=4
XQ2  drive 0 clk_q_b   clk_q     offset_inverter fins=16
XPQ  drive 0 clk_q     pad_q     offset_inverter fins=16
CPQ  pad_q 0 2f

* one comparator clock edge, at decide
VPC  pulse_cmp 0 pwl(0 0 {decide} 0 {decide + 15p} {vdd})
XC1  drive 0 pulse_cmp cmp_clk_b offset_inverter fins=2
XC2  drive 0 cmp_clk_b cmp_clk   offset_inverter fins=4

VCHOP chop 0 {chop*vdd}

* logic inputs
CLI cmp_i 0 {0.5f*cspread}
CLQ cmp_q 0 {0.5f*cspread}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT vdd 0 clk_i clk_q cmp_clk chop cmp_i cmp_q kfc_dcd

* The averages start where the drivers and the sharpening inverter without
* mismatch put them (ic_shift), so that mostly the mismatch is left to settle.
.ic v(xdut.xi.avg) = {vdd*(1 - duty_i - ic_shift)} v(xdut.xi.avg_slow) = {vdd*(1 - duty_i - ic_shift)}
+   v(xdut.xq.avg) = {vdd*(1 - duty_q - ic_shift)} v(xdut.xq.avg_slow) = {vdd*(1 - duty_q - ic_shift)}

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------

.tran 1p {stop} 0 1p

.control
run

meas tran supply find v(vdd) at=1n
let half = supply/2
let input_i = v(xdut.xi.in_plus) - v(xdut.xi.in_minus)
let input_q = v(xdut.xq.in_plus) - v(xdut.xq.in_minus)
meas tran early_i find input_i at=$&early
meas tran early_q find input_q at=$&early
meas tran input_i_mv find input_i when v(pulse_cmp)=$&half rise=1
meas tran input_q_mv find input_q when v(pulse_cmp)=$&half rise=1
meas tran rise_i when v(clk_i)=$&half rise=1 td=$&early
meas tran fall_i when v(clk_i)=$&half fall=1 td=$&rise_i
meas tran next_i when v(clk_i)=$&half rise=2 td=$&early
meas tran rise_q when v(clk_q)=$&half rise=1 td=$&early
meas tran fall_q when v(clk_q)=$&half fall=1 td=$&rise_q
meas tran next_q when v(clk_q)=$&half rise=2 td=$&early
let duty_i_pct = 100*(fall_i - rise_i)/(next_i - rise_i)
let duty_q_pct = 100*(fall_q - rise_q)/(next_q - rise_q)
meas tran out_i find v(cmp_i) at=$&check
meas tran out_q find v(cmp_q) at=$&check
let decide_i = out_i gt half
let decide_q = out_q gt half
let margin_i = abs(out_i - half)/half
let margin_q = abs(out_q - half)/half
let drift_i = 1000*(input_i_mv - early_i)
let drift_q = 1000*(input_q_mv - early_q)
let u_i = 1000*input_i_mv
let u_q = 1000*input_q_mv

echo "offset.decide_i = $&decide_i"
echo "offset.decide_q = $&decide_q"
echo "offset.margin_i = $&margin_i"
echo "offset.margin_q = $&margin_q"
echo "offset.duty_i_pct = $&duty_i_pct"
echo "offset.duty_q_pct = $&duty_q_pct"
echo "offset.input_i_mv = $&u_i"
echo "offset.input_q_mv = $&u_q"
echo "offset.drift_i_mv = $&drift_i"
echo "offset.drift_q_mv = $&drift_q"
.endc

.end
