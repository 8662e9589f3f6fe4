.subckt kfc_dco vdd vss en out
M1 out en vss vss nmos_lvt l=20n nfin=2
.ends
