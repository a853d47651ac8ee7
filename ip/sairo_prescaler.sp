.subckt sairo_prescaler vdd vss ck mc rst q qb

* MODULUS CONTROL INPUT
Nmcn mcb mc vss vss nmos_lvt l=20n nfin=1 ; one fin, mc is sampled a whole prescaler cycle later
Nmcp mcb mc vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static between samples

* RESET SYNCHRONISER
* A falling-edge TSPC flop retimes rst, and A takes its output r as data at the next rising
* edge. A release close to a falling edge then has half an input cycle to settle before A
* samples it, and A's output, which clocks the counter, sees a clean level.
Nrsn rstb rst vss vss nmos_lvt l=20n nfin=1 ; one fin, the reset moves once per start-up
Nrsp rstb rst vdd vdd pmos_lvt l=20n nfin=1 ; one fin, the reset moves once per start-up
Npr1 xr rstb vdd vdd pmos_slvt l=20n nfin=1 ; one fin, stage one has half an input cycle
Nr1 xr ck nr1 vss nmos_slvt l=20n nfin=1 ; one fin, clock next to xr against charge sharing while ck is low
Nr2 nr1 rstb vss vss nmos_slvt l=20n nfin=1 ; one fin, stage one has half an input cycle
Nr3 yr ck vss vss nmos_slvt l=20n nfin=1 ; one fin, discharges yr while ck is high
Npr2 pr1 xr vdd vdd pmos_slvt l=20n nfin=1 ; one fin, yr drives only stage three
Npr3 yr ck pr1 vdd pmos_slvt l=20n nfin=1 ; one fin, yr drives only stage three
Npr4 pr2 yr vdd vdd pmos_slvt l=20n nfin=1 ; one fin, r rises only at assertion
Npr5 r ck pr2 vdd pmos_slvt l=20n nfin=1 ; clock next to r, so pr2 cannot share charge into it while ck is high
Nr4 r yr vss vss nmos_slvt l=20n nfin=2 ; two fins, r must fall early in the low phase and drives the five fins of Npa0 and Nna0

* STATE A: A+ = NOR(A, B, r)
* Stage one holds xa = NOR(a, b, r) while ck is low, and the last two stages pass it to a on the
* rising edge. In reset xa is held low, so A and B stay 0 and q stays high.
Npa0 pa0 r vdd vdd pmos_slvt l=20n nfin=4 ; four fins, so the fourth device in the stack adds about a sixth to its resistance
Npa1 pa1 a pa0 vdd pmos_slvt l=20n nfin=2 ; three in series must lift xa within half an input cycle
Npa2 pa2 b pa1 vdd pmos_slvt l=20n nfin=2 ; as Npa1
Npa3 xa ck pa2 vdd pmos_slvt l=20n nfin=2 ; clock next to xa against charge sharing in the high phase
Nna1 xa a vss vss nmos_slvt l=20n nfin=1 ; one fin, either input alone pulls the node low
Nna2 xa b vss vss nmos_slvt l=20n nfin=1 ; one fin, either input alone pulls the node low
Nna0 xa r vss vss nmos_slvt l=20n nfin=1 ; one fin, only holds xa low against a stack that r has cut
Npa4 ya ck vdd vdd pmos_slvt l=20n nfin=1 ; one fin, half an input cycle to precharge
Nna3 ya xa na1 vss nmos_slvt l=20n nfin=2 ; two in series discharge ya early in the high phase
Nna4 na1 ck vss vss nmos_slvt l=20n nfin=2 ; series with Nna3
Npa5 a ya vdd vdd pmos_slvt l=20n nfin=2 ; drives a, its own stage one and the output buffer
Nna5 a ck na2 vss nmos_slvt l=20n nfin=2 ; two in series to pull a down early in the high phase
Nna6 na2 ya vss vss nmos_slvt l=20n nfin=2 ; two in series to pull a down early in the high phase

* STATE B: B+ = A & mc
* Stage one takes ab = ~A from the first output inverter and mcb from the input inverter.
Npb1 pb1 ab vdd vdd pmos_slvt l=20n nfin=2 ; as Npa1
Npb2 pb2 mcb pb1 vdd pmos_slvt l=20n nfin=2 ; as Npa1
Npb3 xb ck pb2 vdd pmos_slvt l=20n nfin=2 ; as Npa3
Nnb1 xb ab vss vss nmos_slvt l=20n nfin=1 ; one fin, either input alone pulls the node low
Nnb2 xb mcb vss vss nmos_slvt l=20n nfin=1 ; one fin, either input alone pulls the node low
Npb4 yb ck vdd vdd pmos_slvt l=20n nfin=1 ; one fin, half an input cycle to precharge
Nnb3 yb xb nb1 vss nmos_slvt l=20n nfin=2 ; as Nna3
Nnb4 nb1 ck vss vss nmos_slvt l=20n nfin=2 ; series with Nnb3
Npb5 b yb vdd vdd pmos_slvt l=20n nfin=1 ; b only drives stage one of A
Nnb5 b ck nb2 vss nmos_slvt l=20n nfin=1 ; one fin, as Npb5
Nnb6 nb2 yb vss vss nmos_slvt l=20n nfin=1 ; one fin, as Npb5

* OUTPUT BUFFER
* q = ~A rises as A falls, so the counter has a whole prescaler cycle to settle mc.
Nbn1 ab a vss vss nmos_slvt l=20n nfin=1 ; small, a is a dynamic node
Nbp1 ab a vdd vdd pmos_slvt l=20n nfin=1 ; small, a is a dynamic node
Nbn2 qb ab vss vss nmos_slvt l=20n nfin=2 ; drives the last inverter and qb
Nbp2 qb ab vdd vdd pmos_slvt l=20n nfin=2 ; drives the last inverter and qb
Nbn3 q qb vss vss nmos_slvt l=20n nfin=4 ; clock of the counter and of fcount
Nbp3 q qb vdd vdd pmos_slvt l=20n nfin=4 ; clock of the counter and of fcount

C1 mcb vss {cwire}
C2 pa1 vss {cwire}
C3 pa2 vss {cwire}
C4 xa vss {cwire}
C5 ya vss {cwire}
C6 na1 vss {cwire}
C7 a vss {cwire}
C8 na2 vss {cwire}
C9 pb1 vss {cwire}
C10 pb2 vss {cwire}
C11 xb vss {cwire}
C12 yb vss {cwire}
C13 nb1 vss {cwire}
C14 b vss {cwire}
C15 nb2 vss {cwire}
C16 ab vss {cwire}
C17 qb vss {cwire}
C18 q vss {cwire}
C19 rstb vss {cwire}
C20 xr vss {cwire}
C21 nr1 vss {cwire}
C22 yr vss {cwire}
C23 pr1 vss {cwire}
C24 pr2 vss {cwire}
C25 r vss {cwire}
C26 pa0 vss {cwire}
.ends sairo_prescaler
