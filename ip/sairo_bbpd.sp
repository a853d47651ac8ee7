.subckt sairo_bbpd vdd vss ref div divb bbq bbqb bb

* REFERENCE BUFFER
Nrn1 refb ref vss vss nmos_slvt l=20n nfin=2 ; only load on the reference input
Nrp1 refb ref vdd vdd pmos_slvt l=20n nfin=2 ; only load on the reference input
Nrn2 ck refb vss vss nmos_slvt l=20n nfin=4 ; sampler tail and precharge plus the flop clocks
Nrp2 ck refb vdd vdd pmos_slvt l=20n nfin=4 ; sampler tail and precharge plus the flop clocks

* DIVIDER BUFFERS
* Two inverters on each divider input, as on the reference, so that the inverter delay of
* the reference path no longer adds to the offset.
Ndn1 dpx div vss vss nmos_slvt l=20n nfin=1 ; two fins of gate on the counter output, as the sampler input had
Ndp1 dpx div vdd vdd pmos_slvt l=20n nfin=1 ; two fins of gate on the counter output, as the sampler input had
Ndn2 dp dpx vss vss nmos_slvt l=20n nfin=2 ; a sharp edge into the sampler gate
Ndp2 dp dpx vdd vdd pmos_slvt l=20n nfin=2 ; a sharp edge into the sampler gate
Ndn3 dnx divb vss vss nmos_slvt l=20n nfin=1 ; matched to Ndn1
Ndp3 dnx divb vdd vdd pmos_slvt l=20n nfin=1 ; matched to Ndp1
Ndn4 dn dnx vss vss nmos_slvt l=20n nfin=2 ; matched to Ndn2
Ndp4 dn dnx vdd vdd pmos_slvt l=20n nfin=2 ; matched to Ndp2

* SAMPLER
* div above divb at the edge pulls sn low, which sets the latch (bbq = 1).
Xsa vdd vss ck dp dn sp sn sairo_sa

* SAMPLER OUTPUT INVERTERS
* The sampler sees only these gates, whose load does not depend on the latch state. A
* latch hung on the sampler outputs directly gave a state-dependent offset (hysteresis).
Nin1 snb sn vss vss nmos_slvt l=20n nfin=1 ; set drive
Nip1 snb sn vdd vdd pmos_slvt l=20n nfin=1 ; set drive
Nin2 spb sp vss vss nmos_slvt l=20n nfin=1 ; matched to Nin1
Nip2 spb sp vdd vdd pmos_slvt l=20n nfin=1 ; matched to Nip1

* NOR SR LATCH, DRIVES THE P-BANK GATING
Nqn1 bbq spb vss vss nmos_slvt l=20n nfin=2 ; reset
Nqn2 bbq bbqb vss vss nmos_slvt l=20n nfin=2 ; latch
Nqp1 qx spb vdd vdd pmos_slvt l=20n nfin=4 ; series pull-up of the ring gate load
Nqp2 bbq bbqb qx vdd pmos_slvt l=20n nfin=4 ; series pull-up of the ring gate load
Nbn1 bbqb snb vss vss nmos_slvt l=20n nfin=2 ; matched to Nqn1
Nbn2 bbqb bbq vss vss nmos_slvt l=20n nfin=2 ; matched to Nqn2
Nbp1 bx snb vdd vdd pmos_slvt l=20n nfin=4 ; matched to Nqp1
Nbp2 bbqb bbq bx vdd pmos_slvt l=20n nfin=4 ; matched to Nqp2

* RETIMING FLOP ON THE FALLING REF EDGE
* Master follows bbq while ref is high, slave passes it on while ref is low. The keepers
* are ratioed, long and rvt so that the pass gates overwrite them.
Nm1 bbq ck m vss nmos_slvt l=20n nfin=1 ; master pass gate
Nm2 bbq refb m vdd pmos_slvt l=20n nfin=1 ; master pass gate
Nm3 mb m vss vss nmos_slvt l=20n nfin=2 ; drives the slave pass gate
Nm4 mb m vdd vdd pmos_slvt l=20n nfin=2 ; drives the slave pass gate
Nm5 m mb vss vss nmos_rvt l=40n nfin=1 ; weak keeper
Nm6 m mb vdd vdd pmos_rvt l=40n nfin=1 ; weak keeper
Ns1 mb refb s vss nmos_slvt l=20n nfin=1 ; slave pass gate
Ns2 mb ck s vdd pmos_slvt l=20n nfin=1 ; slave pass gate
Ns3 bb s vss vss nmos_slvt l=20n nfin=1 ; bb to the logic
Ns4 bb s vdd vdd pmos_slvt l=20n nfin=1 ; bb to the logic
Ns5 s bb vss vss nmos_rvt l=40n nfin=1 ; weak keeper
Ns6 s bb vdd vdd pmos_rvt l=40n nfin=1 ; weak keeper

C1 refb vss {cwire}
C2 ck vss {cwire}
C3 sp vss {cwire}
C4 sn vss {cwire}
C5 spb vss {cwire}
C6 snb vss {cwire}
C7 qx vss {cwire}
C8 bx vss {cwire}
C9 bbq vss {cwire}
C10 bbqb vss {cwire}
C11 m vss {cwire}
C12 mb vss {cwire}
C13 s vss {cwire}
C14 bb vss {cwire}
C15 dpx vss {cwire}
C16 dp vss {cwire}
C17 dnx vss {cwire}
C18 dn vss {cwire}
.ends sairo_bbpd
