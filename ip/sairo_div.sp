.subckt sairo_div vdd vss inp inn m3 m2 m1 m0 sw en clr rst div divb cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* LEVEL-RESTORING BUFFER
Xbuf vdd vss inp inn ck sairo_phbuf

* DUAL-MODULUS PRESCALER AND COUNTER
* rst holds both, and fcount keeps its own clear.
Xpre vdd vss ck mc rst q qb sairo_prescaler
Xcnt vdd vss q m3 m2 m1 m0 sw rst mc div divb sairo_counter

* BAND-SEARCH COUNTER
Xfc vdd vss q en clr cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sairo_fcount

C1 ck vss {cwire}
C2 mc vss {cwire}
C3 q vss {cwire}
C4 qb vss {cwire}
.ends sairo_div
