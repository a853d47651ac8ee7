* sairo_phbuf
.subckt sairo_phbuf vdd vss inp inn out
Nmi mir inp vss vss nmos_slvt l=20n nfin=4
Npd mir mir vdd vdd pmos_slvt l=20n nfin=1
Nn2 out y vss vss nmos_slvt
+ l=20n nfin=16
C1 mir vss {cwire}
.ends sairo_phbuf
