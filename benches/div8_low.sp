kfc_div8 lowest working frequency testbench
* ------------------------------------------------------------------------------
* div8_low.sp   divider count at one frequency of the low sweep
* ------------------------------------------------------------------------------

* The wire load defaults to 1 ahead of the header, so that a header setting
* wire=2 overrides it, since the last .param of a name wins.
.param wire=1
.include corners/tt.sp
.include ../analog/kfc_div8.sp

.param freq   = 1g
.param period = {1/freq}
.param cycles = 26
.param ramp   = 100p
.param start  = 300p
.param tstop  = {start + cycles*period}
.param step   = {min(period/50, 4p)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdriver  vdd_driver  0  pwl(0 0 {ramp} {vdd})
Vdivider vdd_divider 0  pwl(0 0 {ramp} {vdd})

* ------------------------------------------------------------------------------
* Phase drivers
* ------------------------------------------------------------------------------
* Real edges and source impedance, as the ring gives them. The pulse edges are
* fixed at 15 ps, so the inverters set the edge rate at every frequency.

Vclock0  clock0  0  pulse(0 {vdd} {start}           15p 15p {period/2-15p} {period})
Vclock4  clock4  0  pulse(0 {vdd} {start+period/2}  15p 15p {period/2-15p} {period})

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
* Divider and its next stage
* ------------------------------------------------------------------------------

Xdut  vdd_divider 0 ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk  kfc_div8

* one TDC sampler gate and its route on each state bit
NMS0  0  st0  0  0  nmos_lvt l=20n nfin=2
NMS1  0  st1  0  0  nmos_lvt l=20n nfin=2
NMS2  0  st2  0  0  nmos_lvt l=20n nfin=2
NMR0  0  sr0  0  0  nmos_lvt l=20n nfin=2
NMR1  0  sr1  0  0  nmos_lvt l=20n nfin=2
NMR2  0  sr2  0  0  nmos_lvt l=20n nfin=2
Cst0  st0  0  {0.15f*wire*cspread}
Cst1  st1  0  {0.15f*wire*cspread}
Cst2  st2  0  {0.15f*wire*cspread}
Csr0  sr0  0  {0.15f*wire*cspread}
Csr1  sr1  0  {0.15f*wire*cspread}
Csr2  sr2  0  {0.15f*wire*cspread}

* logic input and its route
Cdiv_clk  div_clk  0  {(0.5f+0.15f*wire)*cspread}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* Gear at a 4 ps maximum step. At 5 ps both trap and gear stalled with too
* small a step on the first driver inverter at fast, shortly after a ph0 rise.
.tran {step} {tstop} 0 {step}
.option method=gear

.control
run
write div8_low.raw v(ph0) v(ph4) v(st0) v(st1) v(st2) v(sr0) v(sr1) v(sr2) v(div_clk) v(vdd_divider)
rusage totiter tranpoints
quit
.endc

.end
