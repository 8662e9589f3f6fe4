* ------------------------------------------------------------------------------
* kfc_dcd.sp   duty-cycle detector for clk_i and clk_q
* ------------------------------------------------------------------------------

.subckt kfc_dcd vdd vss clk_i clk_q cmp_clk chop cmp_i cmp_q

* chop complement
NMCHOPP chopb chop vdd vdd pmos_lvt l=20n nfin=1    $ drives four switch gates
NMCHOPN chopb chop vss vss nmos_lvt l=20n nfin=1
CWCHOPB chopb vss {0.15f*wire*cspread}

* detectors
XI vdd vss clk_i cmp_clk chop chopb cmp_i kfc_dcd_lane
XQ vdd vss clk_q cmp_clk chop chopb cmp_q kfc_dcd_lane

.ends kfc_dcd

* ------------------------------------------------------------------------------
* One detector lane
* ------------------------------------------------------------------------------

.subckt kfc_dcd_lane vdd vss clk cmp_clk chop chopb cmp

* sharpening inverter
NMSHP sharp clk vdd vss pmos_lvt l=20n nfin=1       $ light load on the clock
NMSHN sharp clk vss vss nmos_lvt l=20n nfin=1

* first pole
RAVG  sharp    avg      {100k*rspread}
CAVG  avg      vss      {12f*cspread}

* The divider legs run through an on PMOS and an on NMOS of the sharpening
* inverter's size, so the on-resistance split of that inverter, up to 3.6k
* at slow, is copied into the reference instead of showing up as duty error.
NMREFP ref_high vss vdd vdd pmos_lvt l=20n nfin=1   $ copy of NMSHP
NMREFN ref_low  vdd vss vss nmos_lvt l=20n nfin=1   $ copy of NMSHN
RREFH ref_high ref      {100k*rspread}
RREFL ref      ref_low  {100k*rspread}
CREF  ref      vss      {24f*cspread}              $ half the source resistance of avg

* chopper
NMSW1 plus  ref chopb vss nmos_lvt l=20n nfin=1    $ no dc current, 12k at mid-rail
NMSW2 minus avg chopb vss nmos_lvt l=20n nfin=1
NMSW3 plus  avg chop  vss nmos_lvt l=20n nfin=1
NMSW4 minus ref chop  vss nmos_lvt l=20n nfin=1

* second pole
RPLUS  plus     in_plus  {200k*rspread}
RMINUS minus    in_minus {200k*rspread}
CPLUS  in_plus  vss      {6f*cspread}
CMINUS in_minus vss      {6f*cspread}

* StrongARM comparator
NMTAIL tail        cmp_clk  vss         vss nmos_lvt l=20n nfin=4   $ fast integration
NMINP  drain_plus  in_plus  tail        vss nmos_lvt l=20n nfin=2   $ small kickback
NMINM  drain_minus in_minus tail        vss nmos_lvt l=20n nfin=2
NMLNP  latch_plus  cmp      drain_plus  vss nmos_lvt l=20n nfin=2
NMLNM  cmp         latch_plus drain_minus vss nmos_lvt l=20n nfin=2
NMLPP  latch_plus  cmp      vdd         vdd pmos_lvt l=20n nfin=2
NMLPM  cmp         latch_plus vdd       vdd pmos_lvt l=20n nfin=2
NMPRP  latch_plus  cmp_clk  vdd         vdd pmos_lvt l=20n nfin=1   $ 5 ns to precharge
NMPRM  cmp         cmp_clk  vdd         vdd pmos_lvt l=20n nfin=1
NMPDP  drain_plus  cmp_clk  vdd         vdd pmos_lvt l=20n nfin=1
NMPDM  drain_minus cmp_clk  vdd         vdd pmos_lvt l=20n nfin=1

* Load latch_plus like cmp, which drives one logic input, to keep the latch balanced.
CDUMMY latch_plus vss {0.5f*cspread}

* wire loads
CW1  sharp       vss {0.15f*wire*cspread}
CW2  avg         vss {0.15f*wire*cspread}
CW3  ref         vss {0.15f*wire*cspread}
CW4  ref_high    vss {0.15f*wire*cspread}
CW5  ref_low     vss {0.15f*wire*cspread}
CW6  plus        vss {0.15f*wire*cspread}
CW7  minus       vss {0.15f*wire*cspread}
CW8  in_plus     vss {0.15f*wire*cspread}
CW9  in_minus    vss {0.15f*wire*cspread}
CW10 tail        vss {0.15f*wire*cspread}
CW11 drain_plus  vss {0.15f*wire*cspread}
CW12 drain_minus vss {0.15f*wire*cspread}
CW13 latch_plus  vss {0.15f*wire*cspread}
CW14 cmp         vss {0.15f*wire*cspread}

.ends kfc_dcd_lane
