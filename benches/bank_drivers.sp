* ------------------------------------------------------------------------------
* bank_drivers.sp   the logic's output buffers on the DCO's bank codes
* ------------------------------------------------------------------------------
* Each bank bit leaves the logic through the flow's buffer, BUFx2 of the kit
* (benches/kitcell.py writes it into the run folder from the kit's netlist),
* and reaches kfc_dco over a local net of 0.15 fF. The buffers sit on the
* logic's supply, vddl, and their inputs come from the d_cosim bridges or the
* bench's sources, so the bank sees the cell's own source impedance and edges.

.subckt kfc_bank_drivers vddl vss
+ cin0 cin1 cin2 cin3 cin4 cin5 cin6
+ fin0 fin1 fin2 fin3 fin4 fin5 fin6 fin7 fin8 fin9 fin10 fin11 fin12 fin13 fin14 fin15
+ fin16 fin17 fin18 fin19 fin20 fin21 fin22 fin23 fin24 fin25 fin26 fin27 fin28 fin29
+ fin30 fin31
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31

* coarse bits
XBC0   cin0   vddl vss c0   BUFx2_ASAP7_75t_R
CWC0   c0   vss {0.15f*wire*cspread}
XBC1   cin1   vddl vss c1   BUFx2_ASAP7_75t_R
CWC1   c1   vss {0.15f*wire*cspread}
XBC2   cin2   vddl vss c2   BUFx2_ASAP7_75t_R
CWC2   c2   vss {0.15f*wire*cspread}
XBC3   cin3   vddl vss c3   BUFx2_ASAP7_75t_R
CWC3   c3   vss {0.15f*wire*cspread}
XBC4   cin4   vddl vss c4   BUFx2_ASAP7_75t_R
CWC4   c4   vss {0.15f*wire*cspread}
XBC5   cin5   vddl vss c5   BUFx2_ASAP7_75t_R
CWC5   c5   vss {0.15f*wire*cspread}
XBC6   cin6   vddl vss c6   BUFx2_ASAP7_75t_R
CWC6   c6   vss {0.15f*wire*cspread}

* fine bits
XBF0   fin0   vddl vss f0   BUFx2_ASAP7_75t_R
CWF0   f0   vss {0.15f*wire*cspread}
XBF1   fin1   vddl vss f1   BUFx2_ASAP7_75t_R
CWF1   f1   vss {0.15f*wire*cspread}
XBF2   fin2   vddl vss f2   BUFx2_ASAP7_75t_R
CWF2   f2   vss {0.15f*wire*cspread}
XBF3   fin3   vddl vss f3   BUFx2_ASAP7_75t_R
CWF3   f3   vss {0.15f*wire*cspread}
XBF4   fin4   vddl vss f4   BUFx2_ASAP7_75t_R
CWF4   f4   vss {0.15f*wire*cspread}
XBF5   fin5   vddl vss f5   BUFx2_ASAP7_75t_R
CWF5   f5   vss {0.15f*wire*cspread}
XBF6   fin6   vddl vss f6   BUFx2_ASAP7_75t_R
CWF6   f6   vss {0.15f*wire*cspread}
XBF7   fin7   vddl vss f7   BUFx2_ASAP7_75t_R
CWF7   f7   vss {0.15f*wire*cspread}
XBF8   fin8   vddl vss f8   BUFx2_ASAP7_75t_R
CWF8   f8   vss {0.15f*wire*cspread}
XBF9   fin9   vddl vss f9   BUFx2_ASAP7_75t_R
CWF9   f9   vss {0.15f*wire*cspread}
XBF10  fin10  vddl vss f10  BUFx2_ASAP7_75t_R
CWF10  f10  vss {0.15f*wire*cspread}
XBF11  fin11  vddl vss f11  BUFx2_ASAP7_75t_R
CWF11  f11  vss {0.15f*wire*cspread}
XBF12  fin12  vddl vss f12  BUFx2_ASAP7_75t_R
CWF12  f12  vss {0.15f*wire*cspread}
XBF13  fin13  vddl vss f13  BUFx2_ASAP7_75t_R
CWF13  f13  vss {0.15f*wire*cspread}
XBF14  fin14  vddl vss f14  BUFx2_ASAP7_75t_R
CWF14  f14  vss {0.15f*wire*cspread}
XBF15  fin15  vddl vss f15  BUFx2_ASAP7_75t_R
CWF15  f15  vss {0.15f*wire*cspread}
XBF16  fin16  vddl vss f16  BUFx2_ASAP7_75t_R
CWF16  f16  vss {0.15f*wire*cspread}
XBF17  fin17  vddl vss f17  BUFx2_ASAP7_75t_R
CWF17  f17  vss {0.15f*wire*cspread}
XBF18  fin18  vddl vss f18  BUFx2_ASAP7_75t_R
CWF18  f18  vss {0.15f*wire*cspread}
XBF19  fin19  vddl vss f19  BUFx2_ASAP7_75t_R
CWF19  f19  vss {0.15f*wire*cspread}
XBF20  fin20  vddl vss f20  BUFx2_ASAP7_75t_R
CWF20  f20  vss {0.15f*wire*cspread}
XBF21  fin21  vddl vss f21  BUFx2_ASAP7_75t_R
CWF21  f21  vss {0.15f*wire*cspread}
XBF22  fin22  vddl vss f22  BUFx2_ASAP7_75t_R
CWF22  f22  vss {0.15f*wire*cspread}
XBF23  fin23  vddl vss f23  BUFx2_ASAP7_75t_R
CWF23  f23  vss {0.15f*wire*cspread}
XBF24  fin24  vddl vss f24  BUFx2_ASAP7_75t_R
CWF24  f24  vss {0.15f*wire*cspread}
XBF25  fin25  vddl vss f25  BUFx2_ASAP7_75t_R
CWF25  f25  vss {0.15f*wire*cspread}
XBF26  fin26  vddl vss f26  BUFx2_ASAP7_75t_R
CWF26  f26  vss {0.15f*wire*cspread}
XBF27  fin27  vddl vss f27  BUFx2_ASAP7_75t_R
CWF27  f27  vss {0.15f*wire*cspread}
XBF28  fin28  vddl vss f28  BUFx2_ASAP7_75t_R
CWF28  f28  vss {0.15f*wire*cspread}
XBF29  fin29  vddl vss f29  BUFx2_ASAP7_75t_R
CWF29  f29  vss {0.15f*wire*cspread}
XBF30  fin30  vddl vss f30  BUFx2_ASAP7_75t_R
CWF30  f30  vss {0.15f*wire*cspread}
XBF31  fin31  vddl vss f31  BUFx2_ASAP7_75t_R
CWF31  f31  vss {0.15f*wire*cspread}

.ends kfc_bank_drivers
