* ------------------------------------------------------------------------------
* kfc_dcd.sp   duty-cycle detector for clk_i and clk_q
* ------------------------------------------------------------------------------

.subckt kfc_dcd vdd vss clk_i clk_q cmp_clk chop cmp_i cmp_q

* chop complement
NPCHOP  chopb chop vdd vdd pmos_lvt l=20n nfin=1   $ four switch gates, no hurry
NMCHOPN chopb chop vss vss nmos_lvt l=20n nfin=1   $ pairs with NPCHOP
CWCHOPB chopb vss {0.15f*wire*cspread}

* detectors
XI vdd vss clk_i cmp_clk chop chopb cmp_i kfc_dcd_lane
XQ vdd vss clk_q cmp_clk chop chopb cmp_q kfc_dcd_lane

.ends kfc_dcd

* ------------------------------------------------------------------------------
* Detector lane
* ------------------------------------------------------------------------------

.subckt kfc_dcd_lane vdd vss clk cmp_clk chop chopb cmp

* sharpening inverter
NPSHP sharp clk vdd vdd pmos_lvt l=20n nfin=1   $ light load on the clock
NMSHN sharp clk vss vss nmos_lvt l=20n nfin=1   $ light load on the clock

* first pole
RAVG  sharp    avg      {100k*rspread}
CAVG  avg      vss      {12f*cspread}

* The divider legs run through an on PMOS and an on NMOS of the sharpening
* inverter's size, so the on-resistance split of that inverter (up to 3.6k
* at slow) is copied into the reference instead of showing up as duty error.
NPREFP ref_high vss vdd vdd pmos_lvt l=20n nfin=1   $ copy of NPSHP
NMREFN ref_low  vdd vss vss nmos_lvt l=20n nfin=1   $ copy of NMSHN
RREFH  ref_high ref_mid  {100k*rspread}
RREFL  ref_mid  ref_low  {100k*rspread}

* The series resistor raises the reference source impedance to that of avg,
* so the common-mode kickback of the comparator decays alike on both sides.
RREF   ref_mid  ref      {50k*rspread}
CREF   ref      vss      {12f*cspread}

* second pole
RAVG2  avg      avg_slow {200k*rspread}
RREF2  ref      ref_slow {200k*rspread}
CAVG2  avg_slow vss      {6f*cspread}
CREF2  ref_slow vss      {6f*cspread}

* chopper
NMSW1 in_plus  chopb ref_slow vss nmos_lvt l=20n nfin=1   $ no dc current, 12k at mid-rail
NMSW2 in_minus chopb avg_slow vss nmos_lvt l=20n nfin=1   $ same as NMSW1
NMSW3 in_plus  chop  avg_slow vss nmos_lvt l=20n nfin=1   $ same as NMSW1
NMSW4 in_minus chop  ref_slow vss nmos_lvt l=20n nfin=1   $ same as NMSW1

* StrongARM comparator
NMTAIL tail        cmp_clk     vss         vss nmos_lvt l=20n nfin=4   $ tail
NMINP  drain_plus  in_plus     tail        vss nmos_lvt l=20n nfin=2   $ small kickback
NMINM  drain_minus in_minus    tail        vss nmos_lvt l=20n nfin=2   $ small kickback
NMLNP  latch_plus  latch_minus drain_plus  vss nmos_lvt l=20n nfin=2   $ regeneration
NMLNM  latch_minus latch_plus  drain_minus vss nmos_lvt l=20n nfin=2   $ regeneration
NPLP   latch_plus  latch_minus vdd         vdd pmos_lvt l=20n nfin=2   $ holds the high side
NPLM   latch_minus latch_plus  vdd         vdd pmos_lvt l=20n nfin=2   $ holds the high side
NPPRP  latch_plus  cmp_clk     vdd         vdd pmos_lvt l=20n nfin=1   $ precharge
NPPRM  latch_minus cmp_clk     vdd         vdd pmos_lvt l=20n nfin=1   $ precharge
NPPDP  drain_plus  cmp_clk     vdd         vdd pmos_lvt l=20n nfin=1   $ clears the last decision
NPPDM  drain_minus cmp_clk     vdd         vdd pmos_lvt l=20n nfin=1   $ clears the last decision

* output latch
NPOSP  cmp       latch_plus  vdd       vdd pmos_lvt l=20n nfin=1   $ sets cmp as latch_plus falls
NPOKP  cmp       cmp_b       vdd       vdd pmos_lvt l=20n nfin=1   $ keeper
NMOKP  cmp       cmp_b       out_set   vss nmos_lvt l=20n nfin=2   $ stacked, matches the pull-up
NMOSP  out_set   latch_plus  vss       vss nmos_lvt l=20n nfin=2   $ stacked, matches the pull-up
NPOSM  cmp_b     latch_minus vdd       vdd pmos_lvt l=20n nfin=1   $ sets cmp_b as latch_minus falls
NPOKM  cmp_b     cmp         vdd       vdd pmos_lvt l=20n nfin=1   $ keeper
NMOKM  cmp_b     cmp         out_reset vss nmos_lvt l=20n nfin=2   $ stacked, matches the pull-up
NMOSM  out_reset latch_minus vss       vss nmos_lvt l=20n nfin=2   $ stacked, matches the pull-up

* cmp_b carries a copy of the logic input on cmp to keep the latch balanced
CDUMMY cmp_b vss {0.5f*cspread}

* wire loads
CW1  sharp       vss {0.15f*wire*cspread}
CW2  avg         vss {0.15f*wire*cspread}
CW3  ref_high    vss {0.15f*wire*cspread}
CW4  ref_low     vss {0.15f*wire*cspread}
CW5  ref_mid     vss {0.15f*wire*cspread}
CW6  ref         vss {0.15f*wire*cspread}
CW7  avg_slow    vss {0.15f*wire*cspread}
CW8  ref_slow    vss {0.15f*wire*cspread}
CW9  in_plus     vss {0.15f*wire*cspread}
CW10 in_minus    vss {0.15f*wire*cspread}
CW11 tail        vss {0.15f*wire*cspread}
CW12 drain_plus  vss {0.15f*wire*cspread}
CW13 drain_minus vss {0.15f*wire*cspread}
CW14 latch_plus  vss {0.15f*wire*cspread}
CW15 latch_minus vss {0.15f*wire*cspread}
CW16 cmp         vss {0.15f*wire*cspread}
CW17 cmp_b       vss {0.15f*wire*cspread}
CW18 out_set     vss {0.15f*wire*cspread}
CW19 out_reset   vss {0.15f*wire*cspread}

.ends kfc_dcd_lane
