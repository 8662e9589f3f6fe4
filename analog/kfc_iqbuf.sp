* ==============================================================================
* kfc_iqbuf.sp   I/Q clock buffer with duty-cycle trim
* ==============================================================================

* ------------------------------------------------------------------------------
* Trimmed chain
* ------------------------------------------------------------------------------

.subckt kfc_iqbuf_chain vdd vss in t0 t1 t2 t3 t4 t5 out

* clock input
NMIN    first     in      vss     vss  nmos_lvt l=20n nfin=2   $ one standard clock input
NPIN    first     in      vdd     vdd  pmos_lvt l=20n nfin=2   $ one standard clock input

* skew stage
NMSKEW  lower     first   vss     vss  nmos_lvt l=20n nfin=12  $ stronger than any leg setting
NPSKEW  upper     first   vdd     vdd  pmos_lvt l=20n nfin=12  $ stronger than any leg setting
RNBASE  lower     skew    {5.5k*rspread}
RPBASE  upper     skew    {5.5k*rspread}

* Each leg is a switch in series with a resistor. The switch sits on the skew
* node, so that one leg of every bit loads it whatever the code. The resistors
* set the weights because the switches alone are far too strong. A 1 speeds
* the fall of the skew node and slows its rise, so the duty cycle of the
* output rises with the code.

* pull-down legs, on for a 1
NMLEG0  skew      t0      legn0   vss  nmos_lvt l=20n nfin=1   $ binary, equal current density
RNLEG0  legn0     lower   {50k*rspread}
NMLEG1  skew      t1      legn1   vss  nmos_lvt l=20n nfin=2   $ binary, equal current density
RNLEG1  legn1     lower   {25k*rspread}
NMLEG2  skew      t2      legn2   vss  nmos_lvt l=20n nfin=4   $ binary, equal current density
RNLEG2  legn2     lower   {12.5k*rspread}
NMLEG3  skew      t3      legn3   vss  nmos_lvt l=20n nfin=8   $ binary, equal current density
RNLEG3  legn3     lower   {6.25k*rspread}
NMLEG4  skew      t4      legn4   vss  nmos_lvt l=20n nfin=16  $ binary, equal current density
RNLEG4  legn4     lower   {3.125k*rspread}
NMLEG5  skew      t5      legn5   vss  nmos_lvt l=20n nfin=32  $ binary, equal current density
RNLEG5  legn5     lower   {1.5625k*rspread}

* pull-up legs, on for a 0
NPLEG0  skew      t0      legp0   vdd  pmos_lvt l=20n nfin=1   $ binary, equal current density
RPLEG0  legp0     upper   {50k*rspread}
NPLEG1  skew      t1      legp1   vdd  pmos_lvt l=20n nfin=2   $ binary, equal current density
RPLEG1  legp1     upper   {25k*rspread}
NPLEG2  skew      t2      legp2   vdd  pmos_lvt l=20n nfin=4   $ binary, equal current density
RPLEG2  legp2     upper   {12.5k*rspread}
NPLEG3  skew      t3      legp3   vdd  pmos_lvt l=20n nfin=8   $ binary, equal current density
RPLEG3  legp3     upper   {6.25k*rspread}
NPLEG4  skew      t4      legp4   vdd  pmos_lvt l=20n nfin=16  $ binary, equal current density
RPLEG4  legp4     upper   {3.125k*rspread}
NPLEG5  skew      t5      legp5   vdd  pmos_lvt l=20n nfin=32  $ binary, equal current density
RPLEG5  legp5     upper   {1.5625k*rspread}

* output driver
NMOUT   out       skew    vss     vss  nmos_lvt l=20n nfin=8   $ fanout 2 into the pad copy
NPOUT   out       skew    vdd     vdd  pmos_lvt l=20n nfin=8   $ fanout 2 into the pad copy

* pad driver input stage
NMPAD   pad       out     vss     vss  nmos_lvt l=20n nfin=16  $ copy of the pad input
NPPAD   pad       out     vdd     vdd  pmos_lvt l=20n nfin=16  $ copy of the pad input

* wire loads
CWFIRST  first     vss     {0.15f*wire*cspread}
CWLOWER  lower     vss     {0.15f*wire*cspread}
CWUPPER  upper     vss     {0.15f*wire*cspread}
CWSKEW   skew      vss     {0.15f*wire*cspread}
CWLEGN0  legn0     vss     {0.15f*wire*cspread}
CWLEGN1  legn1     vss     {0.15f*wire*cspread}
CWLEGN2  legn2     vss     {0.15f*wire*cspread}
CWLEGN3  legn3     vss     {0.15f*wire*cspread}
CWLEGN4  legn4     vss     {0.15f*wire*cspread}
CWLEGN5  legn5     vss     {0.15f*wire*cspread}
CWLEGP0  legp0     vss     {0.15f*wire*cspread}
CWLEGP1  legp1     vss     {0.15f*wire*cspread}
CWLEGP2  legp2     vss     {0.15f*wire*cspread}
CWLEGP3  legp3     vss     {0.15f*wire*cspread}
CWLEGP4  legp4     vss     {0.15f*wire*cspread}
CWLEGP5  legp5     vss     {0.15f*wire*cspread}
CWOUT    out       vss     {0.15f*wire*cspread}
CWPAD    pad       vss     {0.15f*wire*cspread}

.ends kfc_iqbuf_chain

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------

.subckt kfc_iqbuf vdd vss ph0 ph2 ti0 ti1 ti2 ti3 ti4 ti5 tq0 tq1 tq2 tq3 tq4 tq5
+ clk_i clk_q

* Both chains invert, so clk_i is the complement of ph0.
XI  vdd vss ph0 ti0 ti1 ti2 ti3 ti4 ti5 clk_i kfc_iqbuf_chain
XQ  vdd vss ph2 tq0 tq1 tq2 tq3 tq4 tq5 clk_q kfc_iqbuf_chain

.ends kfc_iqbuf
