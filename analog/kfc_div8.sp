* ------------------------------------------------------------------------------
* kfc_div8.sp   divide-by-8 ripple counter retimed on ph4
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Toggle stage on the falling clock edge
* ------------------------------------------------------------------------------
* Negative-edge TSPC. The output is dynamic while clock is high. The precharged
* node carry rises as soon as out is about to fall, so it clocks the next stage
* one gate earlier than out would. It returns low when clock rises. The
* clocked supply of its pull-up (pull) is a port, so that kfc_div8 can restore
* the carry that clocks another stage.

.subckt kfc_div8_toggle_fall vdd vss clock out carry pull

* input latch, transparent while clock is high
NMN1  feed    out    vss     vss  nmos_lvt l=20n nfin=1   $ half a cycle to settle
NMN2  sense   clock  feed    vss  nmos_lvt l=20n nfin=1   $ half a cycle to settle
NP1   sense   out    vdd     vdd  pmos_lvt l=20n nfin=1   $ half a cycle to settle

* precharge-low stage
NMN3  carry   clock  vss     vss  nmos_lvt l=20n nfin=1   $ half a cycle to discharge
NP2   carry   sense  pull    vdd  pmos_lvt l=20n nfin=5   $ carry path, gate not on a clock
NP3   pull    clock  vdd     vdd  pmos_lvt l=20n nfin=4   $ carry path, limited by clock load

* output stage
NMN4  out     carry  vss     vss  nmos_lvt l=20n nfin=3   $ out fall, st2 ends the carry path
NP4   out     clock  hold    vdd  pmos_lvt l=20n nfin=2   $ series pull-up
NP5   hold    carry  vdd     vdd  pmos_lvt l=20n nfin=2   $ series pull-up

* wire loads
Cfeed   feed   vss  {0.15f*wire*cspread}
Csense  sense  vss  {0.15f*wire*cspread}
Ccarry  carry  vss  {0.15f*wire*cspread}
Cpull   pull   vss  {0.15f*wire*cspread}
Chold   hold   vss  {0.15f*wire*cspread}

.ends kfc_div8_toggle_fall

* ------------------------------------------------------------------------------
* Toggle stage on the rising clock edge
* ------------------------------------------------------------------------------
* Positive-edge TSPC. The output is dynamic while clock is low, and kfc_div8
* keeps it.

.subckt kfc_div8_toggle_rise vdd vss clock out early

* input latch, transparent while clock is low
NP1   feed    out    vdd     vdd  pmos_lvt l=20n nfin=1   $ half a cycle to settle
NP2   sense   clock  feed    vdd  pmos_lvt l=20n nfin=1   $ half a cycle to settle
NMN1  sense   out    vss     vss  nmos_lvt l=20n nfin=1   $ half a cycle to settle

* precharge-high stage
NP3   early   clock  vdd     vdd  pmos_lvt l=20n nfin=1   $ half a cycle to precharge
NMN2  early   sense  pull    vss  nmos_lvt l=20n nfin=5   $ carry path, series pair
NMN3  pull    clock  vss     vss  nmos_lvt l=20n nfin=5   $ carry path, series pair

* output stage
NP4   out     early  vdd     vdd  pmos_lvt l=20n nfin=3   $ out rise, then st1 fall
NMN4  out     clock  hold    vss  nmos_lvt l=20n nfin=2   $ off carry path, light load on carry0
NMN5  hold    early  vss     vss  nmos_lvt l=20n nfin=2   $ off carry path, light load on early1

* wire loads
Cfeed   feed   vss  {0.15f*wire*cspread}
Csense  sense  vss  {0.15f*wire*cspread}
Cearly  early  vss  {0.15f*wire*cspread}
Cpull   pull   vss  {0.15f*wire*cspread}
Chold   hold   vss  {0.15f*wire*cspread}

.ends kfc_div8_toggle_rise

* ------------------------------------------------------------------------------
* Retiming flip-flop, C2MOS master and slave
* ------------------------------------------------------------------------------
* Rising edge of rise_clock, whose complement is fall_clock. The output is
* dynamic while rise_clock is low.

.subckt kfc_div8_retime vdd vss rise_clock fall_clock d q

* master, transparent while rise_clock is low
NP1   master_p  d           vdd       vdd  pmos_lvt l=20n nfin=1   $ timing has two slots of slack
NP2   master    rise_clock  master_p  vdd  pmos_lvt l=20n nfin=1   $ light clock load
NMN1  master    fall_clock  master_n  vss  nmos_lvt l=20n nfin=1   $ light clock load
NMN2  master_n  d           vss       vss  nmos_lvt l=20n nfin=1   $ light load on st

* slave, transparent while rise_clock is high
NP3   slave_p   master      vdd       vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate
NP4   q         fall_clock  slave_p   vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate
NMN3  q         rise_clock  slave_n   vss  nmos_lvt l=20n nfin=2   $ drives TDC gate
NMN4  slave_n   master      vss       vss  nmos_lvt l=20n nfin=2   $ drives TDC gate

* wire loads
Cmaster_p  master_p  vss  {0.15f*wire*cspread}
Cmaster    master    vss  {0.15f*wire*cspread}
Cmaster_n  master_n  vss  {0.15f*wire*cspread}
Cslave_p   slave_p   vss  {0.15f*wire*cspread}
Cslave_n   slave_n   vss  {0.15f*wire*cspread}

.ends kfc_div8_retime

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt kfc_div8 vdd vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk

* clock inputs, one standard inverter on each phase
NMN1  ph0_bar  ph0  vss  vss  nmos_lvt l=20n nfin=2   $ standard clock input
NP1   ph0_bar  ph0  vdd  vdd  pmos_lvt l=20n nfin=2   $ standard clock input
NMN2  ph4_bar  ph4  vss  vss  nmos_lvt l=20n nfin=2   $ standard clock input
NP2   ph4_bar  ph4  vdd  vdd  pmos_lvt l=20n nfin=2   $ standard clock input

* ripple count
Xbit0  vdd vss ph0_bar  st0     carry0  pull0  kfc_div8_toggle_fall
Xbit1  vdd vss carry0   state1  early1         kfc_div8_toggle_rise
Xbit2  vdd vss early1   st2     carry2  pull2  kfc_div8_toggle_fall

* bit 1 output
NMN3  st1  state1  vss  vss  nmos_lvt l=20n nfin=2   $ drives TDC gate and flop
NP3   st1  state1  vdd  vdd  pmos_lvt l=20n nfin=2   $ drives TDC gate and flop

* Carry restore. Once st0 falls, bit 0's sense node cuts the pull-up and
* carry0 floats near 0.8 of the supply. That left bit 1's clocked PMOS partly
* on, its sense node crept up, and early1 drooped until bit 2 toggled. The
* feedback device pulls carry0 to the rail through bit 0's clocked pull-up,
* so the precharge never fights it. carry2 clocks nothing and is left as it is.
NMN4  carry0_bar  carry0      vss    vss  nmos_lvt l=20n nfin=1   $ smallest load on carry0
NP4   carry0_bar  carry0      vdd    vdd  pmos_lvt l=20n nfin=1   $ smallest load on carry0
NP5   carry0      carry0_bar  pull0  vdd  pmos_lvt l=20n nfin=1   $ off in the precharge

* Keepers on the two outputs that hold for more than half a ph0 period. With
* carry0 as its clock, state1 holds for 1.5 ph0 periods, and with early1, st2
* holds for 3.5. Both float long enough to droop at ff, 110 C and 0.665 V near
* the ring's lowest frequency. Each keeper holds through a long device, because
* every stage must overdrive its keeper on the carry path.

* state1 keeper
* Its gate comes from its own inverter, because four long gates on st1 made st1
* settle after st2 at slow, out of the ripple order of the divider model. The
* series devices on carry0 and carry0_bar cut it off while bit 1 drives state1,
* so bit 1 does not fight it when state1 falls.
NMN5  state1_bar  state1      vss     vss  nmos_lvt l=20n nfin=1   $ smallest load on state1
NP6   state1_bar  state1      vdd     vdd  pmos_lvt l=20n nfin=1   $ smallest load on state1
NMN6  state1      state1_bar  keep1n  vss  nmos_lvt l=70n nfin=1   $ weak, holds state1 low
NMN7  keep1n      carry0_bar  vss     vss  nmos_lvt l=20n nfin=1   $ off while carry0 is high
NP7   state1      state1_bar  keep1p  vdd  pmos_lvt l=70n nfin=1   $ weak, holds state1 high
NP8   keep1p      carry0      vdd     vdd  pmos_lvt l=20n nfin=1   $ off while carry0 is high

* st2 keeper
NMN8  st2_bar     st2         vss     vss  nmos_lvt l=20n nfin=1   $ smallest load on st2
NP9   st2_bar     st2         vdd     vdd  pmos_lvt l=20n nfin=1   $ smallest load on st2
NMN9  st2         st2_bar     keep2n  vss  nmos_lvt l=70n nfin=1   $ weak, holds st2 low
NMN10 keep2n      st2_bar     vss     vss  nmos_lvt l=70n nfin=1   $ weak, holds st2 low
NP10  st2         st2_bar     keep2p  vdd  pmos_lvt l=70n nfin=1   $ weak, holds st2 high
NP11  keep2p      st2_bar     vdd     vdd  pmos_lvt l=70n nfin=1   $ weak, holds st2 high

* retiming on ph4 rise, with ph0_bar standing in for the true ph4
Xsr0  vdd vss ph0_bar ph4_bar st0 sr0  kfc_div8_retime
Xsr1  vdd vss ph0_bar ph4_bar st1 sr1  kfc_div8_retime
Xsr2  vdd vss ph0_bar ph4_bar st2 sr2  kfc_div8_retime

* div_clk is sr2 on its own port, with no buffer
Rdiv_clk  sr2  div_clk  {100*rspread}   $ short local wire

* wire loads, internal nets only because the top level loads every route
* between blocks
Cph0_bar     ph0_bar     vss  {0.15f*wire*cspread}
Cph4_bar     ph4_bar     vss  {0.15f*wire*cspread}
Cstate1      state1      vss  {0.15f*wire*cspread}
Cstate1_bar  state1_bar  vss  {0.15f*wire*cspread}
Cst2_bar     st2_bar     vss  {0.15f*wire*cspread}
Ccarry0_bar  carry0_bar  vss  {0.15f*wire*cspread}
Ckeep1n      keep1n      vss  {0.15f*wire*cspread}
Ckeep1p      keep1p      vss  {0.15f*wire*cspread}
Ckeep2n      keep2n      vss  {0.15f*wire*cspread}
Ckeep2p      keep2p      vss  {0.15f*wire*cspread}

.ends kfc_div8
