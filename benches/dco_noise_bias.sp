* kfc_dco device noise at one bias point
* ------------------------------------------------------------------------------
* dco_noise_bias.sp   drain noise of kfc_dco devices at one bias
* ------------------------------------------------------------------------------

.include corners/slow.sp

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* One copy of each device type, its terminals held at the voltages that the
* ring shows at one instant of the cycle. Each drain returns through its bias
* source into a sense node that a 1000 S transconductor ties to ground. The
* sense is noiseless, so v(sense) is the drain noise current times 1 mohm and
* no other device reaches it.

.param l_forward_n    = 20n
.param nfin_forward_n = 1
.param l_forward_p    = 20n
.param nfin_forward_p = 1
.param l_cross_n      = 20n
.param nfin_cross_n   = 1
.param l_cross_p      = 20n
.param nfin_cross_p   = 1
.param l_header       = 20n
.param nfin_header    = 1
.param l_enable       = 20n
.param nfin_enable    = 1
.param l_buffer_n     = 20n
.param nfin_buffer_n  = 1
.param l_buffer_p     = 20n
.param nfin_buffer_p  = 1
.param l_coarse0      = 20n
.param nfin_coarse0   = 1
.param l_coarse1      = 20n
.param nfin_coarse1   = 1
.param l_coarse2      = 20n
.param nfin_coarse2   = 1
.param l_coarse3      = 20n
.param nfin_coarse3   = 1
.param l_coarse4      = 20n
.param nfin_coarse4   = 1
.param l_coarse5      = 20n
.param nfin_coarse5   = 1
.param l_coarse6      = 20n
.param nfin_coarse6   = 1
.param l_fine         = 20n
.param nfin_fine      = 1

.param vd_forward_n   = 0
.param vg_forward_n   = 0
.param vs_forward_n   = 0
.param vb_forward_n   = 0
.param vd_forward_p   = 0
.param vg_forward_p   = 0
.param vs_forward_p   = 0
.param vb_forward_p   = 0
.param vd_cross_n     = 0
.param vg_cross_n     = 0
.param vs_cross_n     = 0
.param vb_cross_n     = 0
.param vd_cross_p     = 0
.param vg_cross_p     = 0
.param vs_cross_p     = 0
.param vb_cross_p     = 0
.param vd_header      = 0
.param vg_header      = 0
.param vs_header      = 0
.param vb_header      = 0
.param vd_enable      = 0
.param vg_enable      = 0
.param vs_enable      = 0
.param vb_enable      = 0
.param vd_buffer_n    = 0
.param vg_buffer_n    = 0
.param vs_buffer_n    = 0
.param vb_buffer_n    = 0
.param vd_buffer_p    = 0
.param vg_buffer_p    = 0
.param vs_buffer_p    = 0
.param vb_buffer_p    = 0
.param vd_coarse0     = 0
.param vg_coarse0     = 0
.param vs_coarse0     = 0
.param vb_coarse0     = 0
.param vd_coarse1     = 0
.param vg_coarse1     = 0
.param vs_coarse1     = 0
.param vb_coarse1     = 0
.param vd_coarse2     = 0
.param vg_coarse2     = 0
.param vs_coarse2     = 0
.param vb_coarse2     = 0
.param vd_coarse3     = 0
.param vg_coarse3     = 0
.param vs_coarse3     = 0
.param vb_coarse3     = 0
.param vd_coarse4     = 0
.param vg_coarse4     = 0
.param vs_coarse4     = 0
.param vb_coarse4     = 0
.param vd_coarse5     = 0
.param vg_coarse5     = 0
.param vs_coarse5     = 0
.param vb_coarse5     = 0
.param vd_coarse6     = 0
.param vg_coarse6     = 0
.param vs_coarse6     = 0
.param vb_coarse6     = 0
.param vd_fine        = 0
.param vg_fine        = 0
.param vs_fine        = 0
.param vb_fine        = 0

* KLU gives wrong .noise results in this ngspice
.options sparse

VIN   in 0 0 ac 1
RIN   in 0 1k

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* forward inverters (NFN0)
N_forward_n  d_forward_n  g_forward_n  s_forward_n  b_forward_n  nmos_lvt l={l_forward_n} nfin={nfin_forward_n}
VD_forward_n d_forward_n  sense_forward_n {vd_forward_n}
VG_forward_n g_forward_n  0               {vg_forward_n}
VS_forward_n s_forward_n  0               {vs_forward_n}
VB_forward_n b_forward_n  0               {vb_forward_n}
GS_forward_n sense_forward_n 0               sense_forward_n 0 1000

* forward inverters (NFP0)
N_forward_p  d_forward_p  g_forward_p  s_forward_p  b_forward_p  pmos_lvt l={l_forward_p} nfin={nfin_forward_p}
VD_forward_p d_forward_p  sense_forward_p {vd_forward_p}
VG_forward_p g_forward_p  0               {vg_forward_p}
VS_forward_p s_forward_p  0               {vs_forward_p}
VB_forward_p b_forward_p  0               {vb_forward_p}
GS_forward_p sense_forward_p 0               sense_forward_p 0 1000

* cross-coupled inverters (NXN0)
N_cross_n    d_cross_n    g_cross_n    s_cross_n    b_cross_n    nmos_lvt l={l_cross_n} nfin={nfin_cross_n}
VD_cross_n   d_cross_n    sense_cross_n   {vd_cross_n}
VG_cross_n   g_cross_n    0               {vg_cross_n}
VS_cross_n   s_cross_n    0               {vs_cross_n}
VB_cross_n   b_cross_n    0               {vb_cross_n}
GS_cross_n   sense_cross_n 0               sense_cross_n 0 1000

* cross-coupled inverters (NXP0)
N_cross_p    d_cross_p    g_cross_p    s_cross_p    b_cross_p    pmos_lvt l={l_cross_p} nfin={nfin_cross_p}
VD_cross_p   d_cross_p    sense_cross_p   {vd_cross_p}
VG_cross_p   g_cross_p    0               {vg_cross_p}
VS_cross_p   s_cross_p    0               {vs_cross_p}
VB_cross_p   b_cross_p    0               {vb_cross_p}
GS_cross_p   sense_cross_p 0               sense_cross_p 0 1000

* supply header (NHEAD)
N_header     d_header     g_header     s_header     b_header     pmos_lvt l={l_header} nfin={nfin_header}
VD_header    d_header     sense_header    {vd_header}
VG_header    g_header     0               {vg_header}
VS_header    s_header     0               {vs_header}
VB_header    b_header     0               {vb_header}
GS_header    sense_header 0               sense_header 0 1000

* enable pull-down (NEN)
N_enable     d_enable     g_enable     s_enable     b_enable     nmos_lvt l={l_enable} nfin={nfin_enable}
VD_enable    d_enable     sense_enable    {vd_enable}
VG_enable    g_enable     0               {vg_enable}
VS_enable    s_enable     0               {vs_enable}
VB_enable    b_enable     0               {vb_enable}
GS_enable    sense_enable 0               sense_enable 0 1000

* phase buffers (NBN0)
N_buffer_n   d_buffer_n   g_buffer_n   s_buffer_n   b_buffer_n   nmos_lvt l={l_buffer_n} nfin={nfin_buffer_n}
VD_buffer_n  d_buffer_n   sense_buffer_n  {vd_buffer_n}
VG_buffer_n  g_buffer_n   0               {vg_buffer_n}
VS_buffer_n  s_buffer_n   0               {vs_buffer_n}
VB_buffer_n  b_buffer_n   0               {vb_buffer_n}
GS_buffer_n  sense_buffer_n 0               sense_buffer_n 0 1000

* phase buffers (NBP0)
N_buffer_p   d_buffer_p   g_buffer_p   s_buffer_p   b_buffer_p   pmos_lvt l={l_buffer_p} nfin={nfin_buffer_p}
VD_buffer_p  d_buffer_p   sense_buffer_p  {vd_buffer_p}
VG_buffer_p  g_buffer_p   0               {vg_buffer_p}
VS_buffer_p  s_buffer_p   0               {vs_buffer_p}
VB_buffer_p  b_buffer_p   0               {vb_buffer_p}
GS_buffer_p  sense_buffer_p 0               sense_buffer_p 0 1000

* coarse switch (NS0 of XC0)
N_coarse0    d_coarse0    g_coarse0    s_coarse0    b_coarse0    nmos_lvt l={l_coarse0} nfin={nfin_coarse0}
VD_coarse0   d_coarse0    sense_coarse0   {vd_coarse0}
VG_coarse0   g_coarse0    0               {vg_coarse0}
VS_coarse0   s_coarse0    0               {vs_coarse0}
VB_coarse0   b_coarse0    0               {vb_coarse0}
GS_coarse0   sense_coarse0 0               sense_coarse0 0 1000

* coarse switch (NS0 of XC1)
N_coarse1    d_coarse1    g_coarse1    s_coarse1    b_coarse1    nmos_lvt l={l_coarse1} nfin={nfin_coarse1}
VD_coarse1   d_coarse1    sense_coarse1   {vd_coarse1}
VG_coarse1   g_coarse1    0               {vg_coarse1}
VS_coarse1   s_coarse1    0               {vs_coarse1}
VB_coarse1   b_coarse1    0               {vb_coarse1}
GS_coarse1   sense_coarse1 0               sense_coarse1 0 1000

* coarse switch (NS0 of XC2)
N_coarse2    d_coarse2    g_coarse2    s_coarse2    b_coarse2    nmos_lvt l={l_coarse2} nfin={nfin_coarse2}
VD_coarse2   d_coarse2    sense_coarse2   {vd_coarse2}
VG_coarse2   g_coarse2    0               {vg_coarse2}
VS_coarse2   s_coarse2    0               {vs_coarse2}
VB_coarse2   b_coarse2    0               {vb_coarse2}
GS_coarse2   sense_coarse2 0               sense_coarse2 0 1000

* coarse switch (NS0 of XC3)
N_coarse3    d_coarse3    g_coarse3    s_coarse3    b_coarse3    nmos_lvt l={l_coarse3} nfin={nfin_coarse3}
VD_coarse3   d_coarse3    sense_coarse3   {vd_coarse3}
VG_coarse3   g_coarse3    0               {vg_coarse3}
VS_coarse3   s_coarse3    0               {vs_coarse3}
VB_coarse3   b_coarse3    0               {vb_coarse3}
GS_coarse3   sense_coarse3 0               sense_coarse3 0 1000

* coarse switch (NS0 of XC4)
N_coarse4    d_coarse4    g_coarse4    s_coarse4    b_coarse4    nmos_lvt l={l_coarse4} nfin={nfin_coarse4}
VD_coarse4   d_coarse4    sense_coarse4   {vd_coarse4}
VG_coarse4   g_coarse4    0               {vg_coarse4}
VS_coarse4   s_coarse4    0               {vs_coarse4}
VB_coarse4   b_coarse4    0               {vb_coarse4}
GS_coarse4   sense_coarse4 0               sense_coarse4 0 1000

* coarse switch (NS0 of XC5)
N_coarse5    d_coarse5    g_coarse5    s_coarse5    b_coarse5    nmos_lvt l={l_coarse5} nfin={nfin_coarse5}
VD_coarse5   d_coarse5    sense_coarse5   {vd_coarse5}
VG_coarse5   g_coarse5    0               {vg_coarse5}
VS_coarse5   s_coarse5    0               {vs_coarse5}
VB_coarse5   b_coarse5    0               {vb_coarse5}
GS_coarse5   sense_coarse5 0               sense_coarse5 0 1000

* coarse switch (NS0 of XC6)
N_coarse6    d_coarse6    g_coarse6    s_coarse6    b_coarse6    nmos_lvt l={l_coarse6} nfin={nfin_coarse6}
VD_coarse6   d_coarse6    sense_coarse6   {vd_coarse6}
VG_coarse6   g_coarse6    0               {vg_coarse6}
VS_coarse6   s_coarse6    0               {vs_coarse6}
VB_coarse6   b_coarse6    0               {vb_coarse6}
GS_coarse6   sense_coarse6 0               sense_coarse6 0 1000

* fine switch (NS0 of XF0)
N_fine       d_fine       g_fine       s_fine       b_fine       nmos_lvt l={l_fine} nfin={nfin_fine}
VD_fine      d_fine       sense_fine      {vd_fine}
VG_fine      g_fine       0               {vg_fine}
VS_fine      s_fine       0               {vs_fine}
VB_fine      b_fine       0               {vb_fine}
GS_fine      sense_fine   0               sense_fine 0 1000

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
noise v(sense_forward_n) vin dec 2 1k 10g
setplot previous
echo spectrum forward_n
print onoise_spectrum
noise v(sense_forward_p) vin dec 2 1k 10g
setplot previous
echo spectrum forward_p
print onoise_spectrum
noise v(sense_cross_n) vin dec 2 1k 10g
setplot previous
echo spectrum cross_n
print onoise_spectrum
noise v(sense_cross_p) vin dec 2 1k 10g
setplot previous
echo spectrum cross_p
print onoise_spectrum
noise v(sense_header) vin dec 2 1k 10g
setplot previous
echo spectrum header
print onoise_spectrum
noise v(sense_enable) vin dec 2 1k 10g
setplot previous
echo spectrum enable
print onoise_spectrum
noise v(sense_buffer_n) vin dec 2 1k 10g
setplot previous
echo spectrum buffer_n
print onoise_spectrum
noise v(sense_buffer_p) vin dec 2 1k 10g
setplot previous
echo spectrum buffer_p
print onoise_spectrum
noise v(sense_coarse0) vin dec 2 1k 10g
setplot previous
echo spectrum coarse0
print onoise_spectrum
noise v(sense_coarse1) vin dec 2 1k 10g
setplot previous
echo spectrum coarse1
print onoise_spectrum
noise v(sense_coarse2) vin dec 2 1k 10g
setplot previous
echo spectrum coarse2
print onoise_spectrum
noise v(sense_coarse3) vin dec 2 1k 10g
setplot previous
echo spectrum coarse3
print onoise_spectrum
noise v(sense_coarse4) vin dec 2 1k 10g
setplot previous
echo spectrum coarse4
print onoise_spectrum
noise v(sense_coarse5) vin dec 2 1k 10g
setplot previous
echo spectrum coarse5
print onoise_spectrum
noise v(sense_coarse6) vin dec 2 1k 10g
setplot previous
echo spectrum coarse6
print onoise_spectrum
noise v(sense_fine) vin dec 2 1k 10g
setplot previous
echo spectrum fine
print onoise_spectrum
.endc

.end
