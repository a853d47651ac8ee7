.subckt sairo_drv vdd vss in out

Nn1 mid in vss vss nmos_slvt l=20n nfin=1 ; one fin, the only load on the net it senses
Np1 mid in vdd vdd pmos_slvt l=20n nfin=1 ; one fin, the only load on the net it senses
Nn2 out mid vss vss nmos_slvt l=20n nfin=4 ; fan-out of 4, drives the 36-fin band5 gates within about 40 ps
Np2 out mid vdd vdd pmos_slvt l=20n nfin=4 ; fan-out of 4, drives the 36-fin band5 gates within about 40 ps

C1 mid vss {cwire}
.ends sairo_drv
