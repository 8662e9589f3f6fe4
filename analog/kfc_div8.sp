* ------------------------------------------------------------------------------
* kfc_div8.sp   divide-by-8 ripple counter retimed on ph4
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Toggle stage, negative-edge TSPC
* ------------------------------------------------------------------------------
* The output is dynamic while clock is high. It feeds its own input, the next
* stage's clock and the TDC, so it is never loaded by anything but gates.

.subckt kfc_div8_toggle vdd vss clock out

* input latch, transparent while clock is high
NMN1  feed_n  out    vss     vss  nmos_lvt l=20n nfin=2   $ minimum, off critical path
NMN2  sense   clock  feed_n  vss  nmos_lvt l=20n nfin=2   $ minimum
NMP1  sense   out    vdd     vdd  pmos_lvt l=20n nfin=2   $ minimum

* precharge-low stage
NMN3  charge  clock  vss     vss  nmos_lvt l=20n nfin=2   $ minimum
NMP2  charge  sense  pull    vdd  pmos_lvt l=20n nfin=2   $ series pull-up, carry path
NMP3  pull    clock  vdd     vdd  pmos_lvt l=20n nfin=2   $ series pull-up, carry path

* output stage
NMN4  out     charge vss     vss  nmos_lvt l=20n nfin=2   $ falling edge clocks next stage
NMP4  out     clock  hold    vdd  pmos_lvt l=20n nfin=2   $ series pull-up
NMP5  hold    charge vdd     vdd  pmos_lvt l=20n nfin=2   $ series pull-up

* wire loads
Cfeed    feed_n  vss  {0.15f*wire*cspread}
Csense   sense   vss  {0.15f*wire*cspread}
Ccharge  charge  vss  {0.15f*wire*cspread}
Cpull    pull    vss  {0.15f*wire*cspread}
Chold    hold    vss  {0.15f*wire*cspread}
Cout     out     vss  {0.15f*wire*cspread}

.ends kfc_div8_toggle

* ------------------------------------------------------------------------------
* Retiming flip-flop, C2MOS master and slave
* ------------------------------------------------------------------------------
* Rising edge of rise_clock, whose complement is fall_clock. The output is
* dynamic while rise_clock is low.

.subckt kfc_div8_retime vdd vss rise_clock fall_clock d q

* master, transparent while rise_clock is low
NMP1  master_p  d           vdd       vdd  pmos_lvt l=20n nfin=1   $ timing has two slots of slack
NMP2  master    rise_clock  master_p  vdd  pmos_lvt l=20n nfin=1   $ light clock load
NMN1  master    fall_clock  master_n  vss  nmos_lvt l=20n nfin=1   $ light clock load
NMN2  master_n  d           vss       vss  nmos_lvt l=20n nfin=1   $ light load on st

* slave, transparent while rise_clock is high
NMP3  slave_p   master      vdd       vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate
NMP4  q         fall_clock  slave_p   vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate
NMN3  q         rise_clock  slave_n   vss  nmos_lvt l=20n nfin=2   $ drives TDC gate
NMN4  slave_n   master      vss       vss  nmos_lvt l=20n nfin=2   $ drives TDC gate

* wire loads
Cmaster_p  master_p  vss  {0.15f*wire*cspread}
Cmaster    master    vss  {0.15f*wire*cspread}
Cmaster_n  master_n  vss  {0.15f*wire*cspread}
Cslave_p   slave_p   vss  {0.15f*wire*cspread}
Cslave_n   slave_n   vss  {0.15f*wire*cspread}
Cq         q         vss  {0.15f*wire*cspread}

.ends kfc_div8_retime

* ------------------------------------------------------------------------------
* Retiming flip-flop with a second output
* ------------------------------------------------------------------------------
* Two slave data pairs share the clocked devices, so q and copy carry the same
* level on separate nets. The outputs are dynamic while rise_clock is low.

.subckt kfc_div8_retime_split vdd vss rise_clock fall_clock d q copy

* master, transparent while rise_clock is low
NMP1  master_p  d           vdd       vdd  pmos_lvt l=20n nfin=1   $ timing has two slots of slack
NMP2  master    rise_clock  master_p  vdd  pmos_lvt l=20n nfin=1   $ light clock load
NMN1  master    fall_clock  master_n  vss  nmos_lvt l=20n nfin=1   $ light clock load
NMN2  master_n  d           vss       vss  nmos_lvt l=20n nfin=1   $ light load on st

* shared slave clock devices
NMP3  slave_p   fall_clock  vdd       vdd  pmos_lvt l=20n nfin=2   $ feeds both outputs
NMN3  slave_n   rise_clock  vss       vss  nmos_lvt l=20n nfin=2   $ feeds both outputs

* slave data pairs
NMP4  q         master      slave_p   vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate
NMN4  q         master      slave_n   vss  nmos_lvt l=20n nfin=2   $ drives TDC gate
NMP5  copy      master      slave_p   vdd  pmos_lvt l=20n nfin=2   $ drives logic input
NMN5  copy      master      slave_n   vss  nmos_lvt l=20n nfin=2   $ drives logic input

* wire loads
Cmaster_p  master_p  vss  {0.15f*wire*cspread}
Cmaster    master    vss  {0.15f*wire*cspread}
Cmaster_n  master_n  vss  {0.15f*wire*cspread}
Cslave_p   slave_p   vss  {0.15f*wire*cspread}
Cslave_n   slave_n   vss  {0.15f*wire*cspread}
Cq         q         vss  {0.15f*wire*cspread}
Ccopy      copy      vss  {0.15f*wire*cspread}

.ends kfc_div8_retime_split

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt kfc_div8 vdd vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk

* clock inputs, one standard inverter on each phase
NMN1  ph0_bar  ph0  vss  vss  nmos_lvt l=20n nfin=2   $ standard clock input
NMP1  ph0_bar  ph0  vdd  vdd  pmos_lvt l=20n nfin=2   $ standard clock input
NMN2  ph4_bar  ph4  vss  vss  nmos_lvt l=20n nfin=2   $ standard clock input
NMP2  ph4_bar  ph4  vdd  vdd  pmos_lvt l=20n nfin=2   $ standard clock input

* ripple count, bit k toggles on the falling edge of bit k-1
Xbit0  vdd vss ph0_bar  st0  kfc_div8_toggle
Xbit1  vdd vss st0      st1  kfc_div8_toggle
Xbit2  vdd vss st1      st2  kfc_div8_toggle

* retiming on ph4 rise, with ph0_bar standing in for the true ph4
Xsr0  vdd vss ph0_bar ph4_bar st0 sr0          kfc_div8_retime
Xsr1  vdd vss ph0_bar ph4_bar st1 sr1          kfc_div8_retime
Xsr2  vdd vss ph0_bar ph4_bar st2 sr2 div_clk  kfc_div8_retime_split

* wire loads
Cph0_bar  ph0_bar  vss  {0.15f*wire*cspread}
Cph4_bar  ph4_bar  vss  {0.15f*wire*cspread}

.ends kfc_div8
