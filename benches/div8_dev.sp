kfc_div8 development testbench
* ------------------------------------------------------------------------------
* div8_dev.sp   divider count, delays and power at 4.5 GHz
* ------------------------------------------------------------------------------

.include corners/tt.sp
.param wire=1

.param freq   = 4.5g
.param period = {1/freq}
.param cycles = 40
.param ramp   = 100p
.param start  = 300p
.param tstop  = {start + cycles*period}

.include ../analog/kfc_div8.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Both supplies ramp from zero and no node is initialised, so the divider
* starts from whatever state the ramp leaves it in.

Vdriver  vdd_driver  0  pwl(0 0 {ramp} {vdd})
Vdivider vdd_divider 0  pwl(0 0 {ramp} {vdd})

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------

Vclock0  clock0  0  pulse(0 {vdd} {start}              15p 15p {period/2-15p} {period})
Vclock4  clock4  0  pulse(0 {vdd} {start+period/2}     15p 15p {period/2-15p} {period})

.subckt bench_inverter in out vdd_local fins=2
NMN1  out  in  0          0          nmos_lvt l=20n nfin={fins}
NP1   out  in  vdd_local  vdd_local  pmos_lvt l=20n nfin={fins}
.ends bench_inverter

Xdrive0a  clock0  drive0  vdd_driver  bench_inverter fins=2
Xdrive0b  drive0  ph0     vdd_driver  bench_inverter fins=6
Xdrive4a  clock4  drive4  vdd_driver  bench_inverter fins=2
Xdrive4b  drive4  ph4     vdd_driver  bench_inverter fins=6

* other loads on each phase: one standard clock input and two TDC gates
Xother0  ph0  other0  vdd_driver  bench_inverter fins=2
Xother4  ph4  other4  vdd_driver  bench_inverter fins=2
NMT01  0  ph0  0  0  nmos_lvt l=20n nfin=2
NMT02  0  ph0  0  0  nmos_lvt l=20n nfin=2
NMT41  0  ph4  0  0  nmos_lvt l=20n nfin=2
NMT42  0  ph4  0  0  nmos_lvt l=20n nfin=2
Cother0  other0  0  {0.15f*wire*cspread}
Cother4  other4  0  {0.15f*wire*cspread}
Cph0     ph0     0  {1f*wire*cspread}
Cph4     ph4     0  {1f*wire*cspread}

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------

Xdut  vdd_divider 0 ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk  kfc_div8

* one TDC sampler gate and the route to it on each state bit
NMS0  0  st0  0  0  nmos_lvt l=20n nfin=2
NMS1  0  st1  0  0  nmos_lvt l=20n nfin=2
NMS2  0  st2  0  0  nmos_lvt l=20n nfin=2
NMR0  0  sr0  0  0  nmos_lvt l=20n nfin=2
NMR1  0  sr1  0  0  nmos_lvt l=20n nfin=2
NMR2  0  sr2  0  0  nmos_lvt l=20n nfin=2
Cst0      st0      0  {0.15f*wire*cspread}
Cst1      st1      0  {0.15f*wire*cspread}
Cst2      st2      0  {0.15f*wire*cspread}
Csr0      sr0      0  {0.15f*wire*cspread}
Csr1      sr1      0  {0.15f*wire*cspread}
Csr2      sr2      0  {0.15f*wire*cspread}

* logic input and its route
Cdiv_clk  div_clk  0  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 1p {tstop} 0 1p
.option method=trap

* ripple, ph0 rise to st2 fall in the 7 to 0 carry
.meas tran carry_at  when v(st2)={vdd/2} fall=last
.meas tran ph0_at    when v(ph0)={vdd/2} rise=last
.meas tran div8.ripple_ps param='(carry_at - ph0_at + ceil((ph0_at - carry_at)/period)*period)*1e12'

* retiming, ph4 rise to sr2, slower of the two edges
.meas tran sr2_rise_at  when v(sr2)={vdd/2} rise=last
.meas tran sr2_fall_at  when v(sr2)={vdd/2} fall=last
.meas tran ph4_at       when v(ph4)={vdd/2} rise=last
.meas tran retime_rise  param='sr2_rise_at - ph4_at + ceil((ph4_at - sr2_rise_at)/period)*period'
.meas tran retime_fall  param='sr2_fall_at - ph4_at + ceil((ph4_at - sr2_fall_at)/period)*period'
.meas tran div8.retime_ps param='max(retime_rise, retime_fall)*1e12'

* divider supply over the last 16 cycles
.meas tran divider_current avg i(Vdivider) from={tstop-16*period} to={tstop}
.meas tran div8.power_uw param='-divider_current*vdd*1e6'

* div8_check.py reads the raw file and prints div8.count_errors. Run the deck
* in a scratch folder, since the file is written to the working directory.
.control
run
write div8_dev.raw v(ph0) v(ph4) v(st0) v(st1) v(st2) v(sr0) v(sr1) v(sr2) v(div_clk) v(vdd_divider)
quit
.endc

.end
