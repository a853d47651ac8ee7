* two nodes of a ring with a load device and a continued line
.subckt sairo_ring vdd vss vr ph0 ph1
Npd0 ph0 ph1 vr vr pmos_slvt l=20n nfin=4
Nnd0 ph0 ph1 vss vss nmos_slvt
+ l=20n nfin=4
Ncl0 ph0 vdd ph0 vss nmos_slvt l=20n nfin=8
Npd1 vr ph0 ph1 vr pmos_slvt l=20n nfin=4
Cw0 ph0 vss {cwire}
.ends sairo_ring
.subckt other a b
Nx a b a a nmos_slvt l=20n nfin=1
.ends other
