* ------------------------------------------------------------------------------
* kfc_analog.sp   analog top level of the forwarded clock
* ------------------------------------------------------------------------------

.subckt kfc_analog
+ vdd vss en ref c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ti0 ti1 ti2 ti3
+ ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 cmp_clk chop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11
+ q12 q13 div_clk clk_i clk_q cmp_i cmp_q

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xdco vdd vss en
+ c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 ph0 ph1 ph2 ph3 ph4 ph5 ph6
+ ph7
+ kfc_dco

xdiv vdd vss ph0 ph4 st0 st1 st2 sr0 sr1 sr2 div_clk kfc_div8

xtdc vdd vss ref
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 st0 st1 st2 sr0 sr1 sr2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9
+ q10 q11 q12 q13
+ kfc_tdc

xiq vdd vss ph0 ph2
+ ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5 clk_i clk_q
+ kfc_iqbuf

xdcd vdd vss clk_i clk_q cmp_clk chop cmp_i cmp_q kfc_dcd

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------

* phase routing to the TDC, divider and I/Q buffer
Cw_ph0      ph0      vss {1f*wire*cspread}
Cw_ph1      ph1      vss {1f*wire*cspread}
Cw_ph2      ph2      vss {1f*wire*cspread}
Cw_ph3      ph3      vss {1f*wire*cspread}
Cw_ph4      ph4      vss {1f*wire*cspread}
Cw_ph5      ph5      vss {1f*wire*cspread}
Cw_ph6      ph6      vss {1f*wire*cspread}
Cw_ph7      ph7      vss {1f*wire*cspread}

* local nets
Cw_st0      st0      vss {0.15f*wire*cspread}
Cw_st1      st1      vss {0.15f*wire*cspread}
Cw_st2      st2      vss {0.15f*wire*cspread}
Cw_sr0      sr0      vss {0.15f*wire*cspread}
Cw_sr1      sr1      vss {0.15f*wire*cspread}
Cw_sr2      sr2      vss {0.15f*wire*cspread}
Cw_clk_i    clk_i    vss {0.15f*wire*cspread}
Cw_clk_q    clk_q    vss {0.15f*wire*cspread}

* logic inputs, one standard-cell pin and its wire
Cl_q0       q0       vss {(0.5f+0.15f*wire)*cspread}
Cl_q1       q1       vss {(0.5f+0.15f*wire)*cspread}
Cl_q2       q2       vss {(0.5f+0.15f*wire)*cspread}
Cl_q3       q3       vss {(0.5f+0.15f*wire)*cspread}
Cl_q4       q4       vss {(0.5f+0.15f*wire)*cspread}
Cl_q5       q5       vss {(0.5f+0.15f*wire)*cspread}
Cl_q6       q6       vss {(0.5f+0.15f*wire)*cspread}
Cl_q7       q7       vss {(0.5f+0.15f*wire)*cspread}
Cl_q8       q8       vss {(0.5f+0.15f*wire)*cspread}
Cl_q9       q9       vss {(0.5f+0.15f*wire)*cspread}
Cl_q10      q10      vss {(0.5f+0.15f*wire)*cspread}
Cl_q11      q11      vss {(0.5f+0.15f*wire)*cspread}
Cl_q12      q12      vss {(0.5f+0.15f*wire)*cspread}
Cl_q13      q13      vss {(0.5f+0.15f*wire)*cspread}
Cl_div_clk  div_clk  vss {(0.5f+0.15f*wire)*cspread}
Cl_cmp_i    cmp_i    vss {(0.5f+0.15f*wire)*cspread}
Cl_cmp_q    cmp_q    vss {(0.5f+0.15f*wire)*cspread}

.ends kfc_analog
