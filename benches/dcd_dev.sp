* kfc_dcd development testbench
* ------------------------------------------------------------------------------
* dcd_dev.sp   duty error, settling and power of kfc_dcd
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_dcd.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param wire      = 1
.param freq      = 4.5g
.param period    = {1/freq}
.param duty_step = 0.004
* centre is the duty of the sources. The drivers add 0.3 to 0.6% of duty by
* corner, so each corner's run sets centre to put the lanes either side of
* the flip, and dcd.straddle confirms it.
.param centre    = 0.5
.param duty_i    = {centre - duty_step/2}
.param duty_q    = {centre + duty_step/2}
.param edge      = 10p
.param t_step    = {(floor(41n*freq) + 0.9)*period}
.csparam t_step  = {t_step}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDCD   vdd    0 {vdd}
VDRIVE drive  0 {vdd}

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------

.subckt dev_inverter vdd vss in out fins=1
NP  out in vdd vdd pmos_lvt l=20n nfin={fins}
NMN out in vss vss nmos_lvt l=20n nfin={fins}
.ends dev_inverter

* I clock, loaded by a copy of the pad driver input
VPI  pulse_i 0 pulse(0 {vdd} 0 {edge} {edge} {duty_i*period - edge} {period})
XI1  drive 0 pulse_i   clk_i_b   dev_inverter fins=4
XI2  drive 0 clk_i_b   clk_i     dev_inverter fins=16
XPI  drive 0 clk_i     pad_i     dev_inverter fins=16
CPI  pad_i 0 2f

* Q clock, likewise, whose duty steps up by duty_step at t_step while both pulses are low
VPQA pulse_qa 0 pulse(0 {vdd} 0 {edge} {edge} {duty_q*period - edge} {period})
VPQB pulse_qb 0 pulse(0 {vdd} 0 {edge} {edge} {(duty_q + duty_step)*period - edge} {period})
BPQ  pulse_q  0 V = time < t_step ? v(pulse_qa) : v(pulse_qb)
XQ1  drive 0 pulse_q   clk_q_b   dev_inverter fins=4
XQ2  drive 0 clk_q_b   clk_q     dev_inverter fins=16
XPQ  drive 0 clk_q     pad_q     dev_inverter fins=16
CPQ  pad_q 0 2f

* The comparator clock rises every 10 ns from 5 ns and stops after 40 ns,
* so that the duty step at t_step settles without kickback.
VPC  pulse_free 0 pulse(0 {vdd} 5n 15p 15p {5n - 15p} 10n)
BPC  pulse_cmp  0 V = time < 40.5n ? v(pulse_free) : 0
XC1  drive 0 pulse_cmp cmp_clk_b dev_inverter fins=2
XC2  drive 0 cmp_clk_b cmp_clk   dev_inverter fins=4

* chop is toggled while cmp_clk is low
VCHOP chop 0 pwl(0 0 31n 0 31.015n {vdd})

* logic inputs
CLI cmp_i 0 {0.5f*cspread}
CLQ cmp_q 0 {0.5f*cspread}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XDUT vdd 0 clk_i clk_q cmp_clk chop cmp_i cmp_q kfc_dcd

* The averages start from the operating point, 25 ns before the first checked
* decision. Held by .ic, they made the operating point fail at fast (timestep
* too small) once the chopper switches had four fins.

* ------------------------------------------------------------------------------
* Settling probe
* ------------------------------------------------------------------------------

* The Q filter output is sampled once per clock period at a fixed phase,
* which removes the ripple from the settling measurement. A second stage
* copies the sample later in the period so that held never tracks the ripple.
BDIFF  diff_q  0 V = v(xdut.xq.ref_slow) - v(xdut.xq.avg_slow)
VPROBE probe   0 pulse(0 1 {0.25*period} 1p 1p 20p {period})
VCOPY  copy    0 pulse(0 1 {0.65*period} 1p 1p 20p {period})
SSAMP  diff_q  sampled probe 0 hold_switch
CSAMP  sampled 0       1p
BBUF   sampled_buffer 0 V = v(sampled)
SHOLD  sampled_buffer held copy 0 hold_switch
CHOLD  held    0       1p
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* lower of each node pair of the I comparator
BLOWER  lower_i       0 V = min(v(xdut.xi.latch_plus), v(xdut.xi.latch_minus))
BDRAIN  lower_drain_i 0 V = min(v(xdut.xi.drain_plus), v(xdut.xi.drain_minus))

* ------------------------------------------------------------------------------
* Run and measurements
* ------------------------------------------------------------------------------

.tran 1p 56n 0 1p

.control
set filetype = binary
run

meas tran supply     find v(vdd) at=1n
let half = supply/2
let supply_uw = -i(vdcd)*v(vdd)*1e6
meas tran dcd.power_uw avg supply_uw from=25n to=35n

* input duty at clk_i and clk_q
meas tran rise_i when v(clk_i)=$&half rise=1 td=22n
meas tran fall_i when v(clk_i)=$&half fall=1 td=$&rise_i
meas tran rise_q when v(clk_q)=$&half rise=1 td=22n
meas tran fall_q when v(clk_q)=$&half fall=1 td=$&rise_q
meas tran period_i trig v(clk_i) val=$&half rise=1 td=22n targ v(clk_i) val=$&half rise=2 td=22n
let duty_i = (fall_i - rise_i)/period_i
let duty_q = (fall_q - rise_q)/period_i

* comparator inputs just before the decisions of 25 ns (chop=0) and 35 ns (chop=1)
let input_i = v(xdut.xi.in_plus) - v(xdut.xi.in_minus)
let input_q = v(xdut.xq.in_plus) - v(xdut.xq.in_minus)
meas tran u_i0 find input_i when v(pulse_cmp)=$&half rise=3
meas tran u_q0 find input_q when v(pulse_cmp)=$&half rise=3
meas tran u_i1 find input_i when v(pulse_cmp)=$&half rise=4
meas tran u_q1 find input_q when v(pulse_cmp)=$&half rise=4

* Flip duty for each chop state, interpolated between the lanes. This estimate
* reads 0.02 to 0.05% above the flip found from the decisions themselves, so a
* final figure needs a duty search on the decisions.
let flip_0 = duty_i - u_i0*(duty_q - duty_i)/(u_q0 - u_i0)
let flip_1 = duty_i - u_i1*(duty_q - duty_i)/(u_q1 - u_i1)
let error_pct = 100*((flip_0 + flip_1)/2 - 0.5)
let gain_mv = 10*(u_q0 - u_i0)/(duty_q - duty_i)
let duty_i_pct = 100*duty_i
let duty_q_pct = 100*duty_q

* decisions 1 ns after each rising edge
meas tran out_i0 find v(cmp_i) at=26n
meas tran out_q0 find v(cmp_q) at=26n
meas tran out_i1 find v(cmp_i) at=36n
meas tran out_q1 find v(cmp_q) at=36n
let decide_i0 = out_i0 gt half
let decide_q0 = out_q0 gt half
let decide_i1 = out_i1 gt half
let decide_q1 = out_q1 gt half

* I lies below the flip and Q above it in both chop states
let straddle = (flip_0 gt duty_i)*(flip_0 lt duty_q)*(flip_1 gt duty_i)*(flip_1 lt duty_q)
let correct = (decide_i0 eq 0)*(decide_q0 eq 1)*(decide_i1 eq 1)*(decide_q1 eq 0)

* The output latch must keep each decision through the precharge that
* follows it, up to the next rising edge and to the end of the run.
meas tran low_i0  min v(cmp_i) from=26n to=35n
meas tran high_i0 max v(cmp_i) from=26n to=35n
meas tran low_q0  min v(cmp_q) from=26n to=35n
meas tran high_q0 max v(cmp_q) from=26n to=35n
meas tran low_i1  min v(cmp_i) from=36n to=56n
meas tran high_i1 max v(cmp_i) from=36n to=56n
meas tran low_q1  min v(cmp_q) from=36n to=56n
meas tran high_q1 max v(cmp_q) from=36n to=56n
let hold_i0 = decide_i0 ? low_i0 gt 0.9*supply : high_i0 lt 0.1*supply
let hold_q0 = decide_q0 ? low_q0 gt 0.9*supply : high_q0 lt 0.1*supply
let hold_i1 = decide_i1 ? low_i1 gt 0.9*supply : high_i1 lt 0.1*supply
let hold_q1 = decide_q1 ? low_q1 gt 0.9*supply : high_q1 lt 0.1*supply

* decision and precharge times of the 25 ns cycle, lane I
meas tran clock_rise when v(cmp_clk)=$&half rise=3
meas tran clock_fall when v(cmp_clk)=$&half fall=1 td=$&clock_rise
meas tran decided    when v(lower_i)=$&half fall=1 td=$&clock_rise
let high_level = 0.9*supply
meas tran latch_low find v(lower_i) at=$&clock_fall
meas tran drain_low find v(lower_drain_i) at=$&clock_fall
meas tran latch_back when v(lower_i)=$&high_level rise=1 td=$&clock_fall
meas tran drain_back when v(lower_drain_i)=$&high_level rise=1 td=$&clock_fall
let decide_ps = (decided - clock_rise)*1e12
let precharge_ns = (latch_back - clock_fall)*1e9
let drain_ns = (drain_back - clock_fall)*1e9

* settling to within a tenth of the step
meas tran held_start find v(held) at=$&t_step
meas tran held_final find v(held) at=55.5n
let level = held_final - 0.1*(held_final - held_start)
meas tran settled when v(held)=$&level cross=last
let settle_ns = (settled - t_step)*1e9

echo "dcd.duty_i_pct = $&duty_i_pct"
echo "dcd.duty_q_pct = $&duty_q_pct"
echo "dcd.gain_mv_pct = $&gain_mv"
let flip_0_pct = 100*flip_0
let flip_1_pct = 100*flip_1
echo "dcd.flip_0_pct = $&flip_0_pct"
echo "dcd.flip_1_pct = $&flip_1_pct"
echo "dcd.error_pct = $&error_pct"
echo "dcd.straddle = $&straddle"
echo "dcd.correct = $&correct"
echo "dcd.cmp_i0 = $&decide_i0"
echo "dcd.cmp_q0 = $&decide_q0"
echo "dcd.cmp_i1 = $&decide_i1"
echo "dcd.cmp_q1 = $&decide_q1"
echo "dcd.hold_i0 = $&hold_i0"
echo "dcd.hold_q0 = $&hold_q0"
echo "dcd.hold_i1 = $&hold_i1"
echo "dcd.hold_q1 = $&hold_q1"
echo "dcd.decide_ps = $&decide_ps"
echo "dcd.precharge_ns = $&precharge_ns"
echo "dcd.drain_precharge_ns = $&drain_ns"
echo "dcd.settle_ns = $&settle_ns"
.endc

.end
