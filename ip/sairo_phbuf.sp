.subckt sairo_phbuf vdd vss inp inn out

* MIRROR COMPARATOR
Nmi mir inp vss vss nmos_slvt l=20n nfin=8 ; eight fins halve the threshold offset of two, which gave 2.4 to 2.7 ps worst spacing
Nmx x inn vss vss nmos_slvt l=20n nfin=8 ; matched to Nmi
Npd mir mir vdd vdd pmos_slvt l=20n nfin=8 ; diode of the mirror, sized with the pair since its offset moves the trip too
Npm x mir vdd vdd pmos_slvt l=20n nfin=8 ; unity mirror, so x trips at the input crossing

* RESTORING INVERTERS
Nn1 y x vss vss nmos_slvt l=20n nfin=3 ; trip below mid-supply evens out the slower mirror edge of x
Np1 y x vdd vdd pmos_slvt l=20n nfin=2 ; two thirds of Nn1
Nn2 out y vss vss nmos_slvt l=20n nfin=3 ; drives a sampler or the prescaler clock
Np2 out y vdd vdd pmos_slvt l=20n nfin=3 ; drives a sampler or the prescaler clock

C1 mir vss {cwire}
C2 x vss {cwire}
C3 y vss {cwire}
C4 out vss {cwire}
.ends sairo_phbuf
