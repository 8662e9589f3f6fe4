kfc_div8 model fit, delays at 4 GHz
* ------------------------------------------------------------------------------
* model_div8.sp   kfc_div8 ripple and retiming delays
* ------------------------------------------------------------------------------

.include corners/tt.sp
.include ../analog/kfc_div8.sp

.param wire   = 1
.param freq   = 4g
.param period = {1/freq}
.param cycles = 20
.param ramp   = 100p
.param start  = 300p
.param tstop  = {start + cycles*period}

* ------------------------------------------------------------------------------
* Supplies and phase drivers
* ------------------------------------------------------------------------------

Vdriver  vdd_driver  0  pwl(0 0 {ramp} {vdd})
Vdivider vdd_divider 0  pwl(0 0 {ramp} {vdd})

Vclock0  clock0  0  pulse(0 {vdd} {start}              15p 15p {period/2-15p} {period})
Vclock4  clock4  0  pulse(0 {vdd} {start+period/2}     15p 15p {period/2-15p} {period})

.subckt bench_inverter in out vdd_local fins=2
NMN1  out  in  0          0          nmos_lvt l=20n nfin={fins}
NP1   out  in  vdd_local  vdd_local  pmos_lvt l=20n nfin={fins}
.ends bench_inverter

Xdrive0a  clock0  drive0  vdd_driver  bench_inverter fins=2
Xdrive0b  drive0  ph0     vdd_driver  bench_inverter fins=4
Xdrive4a  clock4  drive4  vdd_driver  bench_inverter fins=2
Xdrive4b  drive4  ph4     vdd_driver  bench_inverter fins=4

* other loads on each phase: one clock input and two TDC gates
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

.options method=trap
.tran 1p {tstop} 0 1p
.control
run
write model_div8.raw v(ph0) v(ph4) v(st0) v(st1) v(st2) v(sr0) v(sr1) v(sr2) v(div_clk)
.endc
.end
