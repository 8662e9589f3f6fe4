* kelforwardclock settling run on the fitted DCO, divider and TDC
* ------------------------------------------------------------------------------
* loop_settle.sp   settling run, behavioural blocks and logic
* ------------------------------------------------------------------------------
* benches/loop.py fills the marked fields from the fits of the same bench run.
* The logic reads its preset codes from kfc_preset.hex in the run folder.

.include @HEADER@

* ------------------------------------------------------------------------------
* Fitted values
* ------------------------------------------------------------------------------
.param fnom      = @F_NOMINAL@
.param fbase     = @F_BASE@
.param fstep     = @F_STEP@
.param basecode  = @BASE_CODE@
.param tdcoff    = @TDC_OFFSET@
.param stateoff  = @STATE_OFFSET@
.param dst0      = @ST0@
.param dst1      = @ST1@
.param dst2      = @ST2@
.param dsr       = @SR@
.param dclk      = @CLK@
.param tedge     = 15p
.param sharp     = {2.2/(3.14159265358979*tedge*fnom)}

Vdd     vdd    0 {vdd}
Vss     vss    0 0

* ------------------------------------------------------------------------------
* DCO phase
* ------------------------------------------------------------------------------
* The phase in cycles is fnom*time + v(dev). Only the offset from fnom is
* integrated, because a node at hundreds of volts would lose the fraction
* of a cycle to the solver's relative tolerance.
Bcode   code   0 V = (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7)
+ + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15)
+ + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23)
+ + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31))/{vdd}
Bdev    0      dev I = 1e-9*({fbase} - {fstep}*(v(code) - {basecode}) - {fnom})
Cdev    dev    0   1n
Rdev    dev    0   1e15
.ic v(dev)=0

* eight phases, slot k starting where ph[k] crosses ph[k+4] upwards
Bph0    ph0    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 0/8))))
Bph1    ph1    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 1/8))))
Bph2    ph2    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 2/8))))
Bph3    ph3    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 3/8))))
Bph4    ph4    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 4/8))))
Bph5    ph5    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 5/8))))
Bph6    ph6    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 6/8))))
Bph7    ph7    0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) - 7/8))))

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* The count steps at each ph0 rise and bit j settles dst<j> cycles later. The
* retimed copy is taken at each ph4 rise, and div_clk is its MSB.
Bdivclk div_clk 0 V = {vdd}*(0.5 - 0.5*tanh(4*{sharp}*sin(pi*({fnom}*time + v(dev) - 0.5 - {dclk})/4)))
Cdivclk div_clk 0 0.65f

* ------------------------------------------------------------------------------
* TDC
* ------------------------------------------------------------------------------
* Each sampler sees its input as it stands tdcoff (phases) or stateoff (state)
* cycles after the REF edge, the fitted threshold of the transistor samplers.
Bs0     s0     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 0/8))))
Bs1     s1     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 1/8))))
Bs2     s2     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 2/8))))
Bs3     s3     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 3/8))))
Bs4     s4     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 4/8))))
Bs5     s5     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 5/8))))
Bs6     s6     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 6/8))))
Bs7     s7     0 V = {vdd}*(0.5 + 0.5*tanh(0.5*{sharp}*sin(2*pi*({fnom}*time + v(dev) + {tdcoff} - 7/8))))
Bs8     s8     0 V = {vdd}*(0.5 - 0.5*tanh(1*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - {dst0}))))
Bs9     s9     0 V = {vdd}*(0.5 - 0.5*tanh(2*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - {dst1})/2)))
Bs10    s10    0 V = {vdd}*(0.5 - 0.5*tanh(4*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - {dst2})/4)))
Bs11    s11    0 V = {vdd}*(0.5 - 0.5*tanh(1*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - 0.5 - {dsr}))))
Bs12    s12    0 V = {vdd}*(0.5 - 0.5*tanh(2*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - 0.5 - {dsr})/2)))
Bs13    s13    0 V = {vdd}*(0.5 - 0.5*tanh(4*{sharp}*sin(pi*({fnom}*time + v(dev) + {stateoff} - 0.5 - {dsr})/4)))

* ------------------------------------------------------------------------------
* Reference source and its driver
* ------------------------------------------------------------------------------
Vrefsrc refsrc 0 @REF_SOURCE@
xrefdrv refsrc refmid vdd vss ref_inverter_small
xrefbuf refmid ref    vdd vss ref_inverter_large
Cref    ref    0   2f

.subckt ref_inverter_small in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=4
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=4
.ends
.subckt ref_inverter_large in out vdd vss
Nrp     out    in     vdd    vdd   pmos_lvt  l=20n  nfin=16
Nrn     out    in     vss    vss   nmos_lvt  l=20n  nfin=16
.ends

* ------------------------------------------------------------------------------
* Samplers
* ------------------------------------------------------------------------------
.model to_logic adc_bridge(in_low=@THRESHOLD@ in_high=@THRESHOLD@
+ rise_delay=1e-12 fall_delay=1e-12)
.model tdc_flop d_dff(clk_delay=@CLK_Q@ set_delay=1e-12 reset_delay=1e-12
+ ic=1 rise_delay=1e-12 fall_delay=1e-12)

Aref    [ref] [d_ref] to_logic
Asense
+ [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13]
+ [d_s0 d_s1 d_s2 d_s3 d_s4 d_s5 d_s6 d_s7 d_s8 d_s9 d_s10 d_s11 d_s12 d_s13]
+ to_logic
Aq0     d_s0   d_ref null null d_q0   null tdc_flop
Aq1     d_s1   d_ref null null d_q1   null tdc_flop
Aq2     d_s2   d_ref null null d_q2   null tdc_flop
Aq3     d_s3   d_ref null null d_q3   null tdc_flop
Aq4     d_s4   d_ref null null d_q4   null tdc_flop
Aq5     d_s5   d_ref null null d_q5   null tdc_flop
Aq6     d_s6   d_ref null null d_q6   null tdc_flop
Aq7     d_s7   d_ref null null d_q7   null tdc_flop
Aq8     d_s8   d_ref null null d_q8   null tdc_flop
Aq9     d_s9   d_ref null null d_q9   null tdc_flop
Aq10    d_s10  d_ref null null d_q10  null tdc_flop
Aq11    d_s11  d_ref null null d_q11  null tdc_flop
Aq12    d_s12  d_ref null null d_q12  null tdc_flop
Aq13    d_s13  d_ref null null d_q13  null tdc_flop

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
* The port order is that of benches/loop.sp, with the TDC word already digital.
Vrstn   rstn   0 @RELEASE@
.model to_analog dac_bridge(out_low=0 out_high=@VDD@ out_undef=@THRESHOLD@
+ input_load=1e-15 t_rise=15e-12 t_fall=15e-12)
.model kfc_logic d_cosim(simulation="@COSIM@" delay=50e-12)

Ain     [refsrc div_clk rstn] [d_refsrc d_div_clk d_rstn] to_logic
Alogic
+ [d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_rstn
+ d_div_clk d_refsrc]
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23
+ d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ kfc_logic
Aout
+ [d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23
+ d_f22 d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0]
+ [c6 c5 c4 c3 c2 c1 c0 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15
+ f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+ to_analog

* ------------------------------------------------------------------------------
* Bridge loads
* ------------------------------------------------------------------------------
Cl_c0   c0     0   0.5f
Cl_c1   c1     0   0.5f
Cl_c2   c2     0   0.5f
Cl_c3   c3     0   0.5f
Cl_c4   c4     0   0.5f
Cl_c5   c5     0   0.5f
Cl_c6   c6     0   0.5f
Cl_f0   f0     0   0.5f
Cl_f1   f1     0   0.5f
Cl_f2   f2     0   0.5f
Cl_f3   f3     0   0.5f
Cl_f4   f4     0   0.5f
Cl_f5   f5     0   0.5f
Cl_f6   f6     0   0.5f
Cl_f7   f7     0   0.5f
Cl_f8   f8     0   0.5f
Cl_f9   f9     0   0.5f
Cl_f10  f10    0   0.5f
Cl_f11  f11    0   0.5f
Cl_f12  f12    0   0.5f
Cl_f13  f13    0   0.5f
Cl_f14  f14    0   0.5f
Cl_f15  f15    0   0.5f
Cl_f16  f16    0   0.5f
Cl_f17  f17    0   0.5f
Cl_f18  f18    0   0.5f
Cl_f19  f19    0   0.5f
Cl_f20  f20    0   0.5f
Cl_f21  f21    0   0.5f
Cl_f22  f22    0   0.5f
Cl_f23  f23    0   0.5f
Cl_f24  f24    0   0.5f
Cl_f25  f25    0   0.5f
Cl_f26  f26    0   0.5f
Cl_f27  f27    0   0.5f
Cl_f28  f28    0   0.5f
Cl_f29  f29    0   0.5f
Cl_f30  f30    0   0.5f
Cl_f31  f31    0   0.5f

.control
set filetype=binary
tran 1p @STOP@ 0 @STEP@
write run.raw time @SAVES@
rusage totiter
.endc
.end
