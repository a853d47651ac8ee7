.subckt sairo_counter vdd vss ck m3 m2 m1 m0 sw rst mc div divb

* MODULUS INPUTS
* M is 6, 7 or 8, so m3, m1 and m0 decode it and m2 is not used.
Nm3n m3b m3 vss vss nmos_lvt l=20n nfin=1 ; one fin, static input
Nm3p m3b m3 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static input
Nm1n m1b m1 vss vss nmos_lvt l=20n nfin=1 ; one fin, static input, m1b = 1 selects M = 8
Nm1p m1b m1 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static input
Nm0n m0b m0 vss vss nmos_lvt l=20n nfin=1 ; one fin, static input
Nm0p m0b m0 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static input
Nswn swb sw vss vss nmos_lvt l=20n nfin=1 ; one fin, static input
Nswp swb sw vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static input
Nrsn rstb rst vss vss nmos_lvt l=20n nfin=1 ; one fin, the reset moves once per start-up
Nrsp rstb rst vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives three gates and the r inverter
Nrn r rstb vss vss nmos_lvt l=20n nfin=1 ; one fin, drives three gates
Nrp r rstb vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives three gates

* FIRST FLOP AND FEEDBACK
* Each flop inverts, so the count q1 q2 q3 q4 is s1 ~s2 s3 ~s4. Stage one of the first flop
* holds the feedback q1+ = ~((q3 | m1b & ~q2) & (q4 | m3b & m0b & q2)), which gives M = 6,
* 7 or 8 and leads every unused state back into the count.
Na1 x1 s3 g1 vss nmos_lvt l=20n nfin=1 ; one fin, stage one has a whole low phase of ck
Na2 x1 m1b g2 vss nmos_lvt l=20n nfin=1 ; one fin, M = 8 term
Na3 g2 s2 g1 vss nmos_lvt l=20n nfin=1 ; one fin, M = 8 term
Na4 g1 div vss vss nmos_lvt l=20n nfin=1 ; one fin, q4 term
Na5 g1 m3b g3 vss nmos_lvt l=20n nfin=1 ; one fin, M = 6 term
Na6 g3 m0b g4 vss nmos_lvt l=20n nfin=1 ; one fin, M = 6 term
Na7 g4 q2 vss vss nmos_lvt l=20n nfin=1 ; one fin, M = 6 term
Npa1 x1 ck h0 vdd pmos_lvt l=20n nfin=1 ; one fin, next to x1 so that a data edge in the high phase cannot share charge into it
Npa2 h1 s3 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the q3 term
Npa3 h0 m1b h1 vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the M = 8 term
Npa4 h0 s2 h1 vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the M = 8 term
Npa5 h2 div vdd vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the q4 term
Npa6 h0 m3b h2 vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the M = 6 term
Npa7 h0 m0b h2 vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the M = 6 term
Npa8 h0 q2 h2 vdd pmos_lvt l=20n nfin=1 ; one fin, dual of the M = 6 term
Na8 y1 x1 k1 vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Na9 k1 ck vss vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Npa9 y1 ck vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to precharge
Npa10 s1 y1 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Na10 s1 ck k2 vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Na11 k2 y1 vss vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates

* FLOPS 2 TO 4
Nb1 x2 s1 vss vss nmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npb1 h3 s1 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npb2 x2 ck h3 vdd pmos_lvt l=20n nfin=1 ; one fin, clock next to the output against charge sharing
Nb2 y2 x2 k3 vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Nb3 k3 ck vss vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Npb3 y2 ck vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to precharge
Npb4 s2 y2 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nb4 s2 ck k4 vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nb5 k4 y2 vss vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates

Nc1 x3 s2 vss vss nmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npc1 h4 s2 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npc2 x3 ck h4 vdd pmos_lvt l=20n nfin=1 ; one fin, clock next to the output against charge sharing
Nc2 y3 x3 k5 vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Nc3 k5 ck vss vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Npc3 y3 ck vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to precharge
Npc4 s3 y3 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nc4 s3 ck k6 vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nc5 k6 y3 vss vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates

Nd1 x4 s3 vss vss nmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npd1 h5 s3 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to settle
Npd2 x4 ck h5 vdd pmos_lvt l=20n nfin=1 ; one fin, clock next to the output against charge sharing
Nd2 y4 x4 k7 vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Nd3 k7 ck vss vss nmos_lvt l=20n nfin=1 ; one fin, q runs at half the input rate
Npd3 y4 ck vdd vdd pmos_lvt l=20n nfin=1 ; one fin, a whole low phase of q to precharge
Npd4 s4 y4 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nd4 s4 ck k8 vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates
Nd5 k8 y4 vss vss nmos_lvt l=20n nfin=1 ; one fin, drives two or three gates

* RESET
* The prescaler holds ck high in reset, so every flop is in its evaluate phase and each forced
* node is pulled the way its own stage would pull it, with no fight. The count is held at 1111,
* or at 0111 for M = 6 (m3 and m0 low), the state that raises div after exactly M cycles of ck.
* Every y node forced high has its x node low, through r or through the flop before it.
Nr1 y1 r j1 vss nmos_lvt l=20n nfin=1 ; one fin, y1 is static in reset, and r next to y1 keeps j1 off the dynamic node
Nr2 j1 m3 vss vss nmos_lvt l=20n nfin=1 ; one fin, static input, M = 8
Nr3 j1 m0 vss vss nmos_lvt l=20n nfin=1 ; one fin, static input, M = 7
Npr1 y1 rstb j2 vdd pmos_lvt l=20n nfin=1 ; one fin, y1 is static in reset, and rstb sits next to y1 as in Nr1
Npr2 j2 m3 j3 vdd pmos_lvt l=20n nfin=1 ; one fin, static input, M = 6 only
Npr3 j3 m0 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, static input, M = 6 only
Nr4 x2 r vss vss nmos_lvt l=20n nfin=1 ; one fin, s1 leaves x2 free when q1 is 0
Npr4 y2 rstb vdd vdd pmos_lvt l=20n nfin=1 ; one fin, q2 = 1
Nr5 y3 r vss vss nmos_lvt l=20n nfin=1 ; one fin, q3 = 1
Npr5 y4 rstb vdd vdd pmos_lvt l=20n nfin=1 ; one fin, q4 = 1, so div is high until the first count ends

* STATE INVERTERS
Nq2n q2 s2 vss vss nmos_lvt l=20n nfin=1 ; one fin, two gates of the feedback
Nq2p q2 s2 vdd vdd pmos_lvt l=20n nfin=1 ; one fin, two gates of the feedback

* END OF COUNT
* mc = sw & ~q1 & q2, high in state 0111 only, for one cycle of ck. The prescaler samples it
* at the end of that cycle.
Ne1 mc swb vss vss nmos_lvt l=20n nfin=1 ; one fin, against the two-fin pull-up stack
Ne2 mc s1 vss vss nmos_lvt l=20n nfin=1 ; one fin, against the two-fin pull-up stack
Ne3 mc s2 vss vss nmos_lvt l=20n nfin=1 ; one fin, against the two-fin pull-up stack
Npe1 e1 swb vdd vdd pmos_lvt l=20n nfin=2 ; three in series, two fins for a clean edge into the prescaler
Npe2 e2 s1 e1 vdd pmos_lvt l=20n nfin=2 ; as Npe1
Npe3 mc s2 e2 vdd pmos_lvt l=20n nfin=2 ; as Npe1

* OUTPUTS
* div = q4 also feeds the first flop. divb follows one inverter later.
Non1 div s4 vss vss nmos_lvt l=20n nfin=2 ; two fins for the sampler input, the feedback and the divb inverter
Npon1 div s4 vdd vdd pmos_lvt l=20n nfin=2 ; two fins for the sampler input, the feedback and the divb inverter
Non2 divb div vss vss nmos_lvt l=20n nfin=2 ; two fins for the sampler input
Npon2 divb div vdd vdd pmos_lvt l=20n nfin=2 ; two fins for the sampler input

C1 m3b vss {cwire}
C2 m1b vss {cwire}
C3 m0b vss {cwire}
C4 swb vss {cwire}
C5 x1 vss {cwire}
C6 g1 vss {cwire}
C7 g2 vss {cwire}
C8 g3 vss {cwire}
C9 g4 vss {cwire}
C10 h0 vss {cwire}
C11 h1 vss {cwire}
C12 h2 vss {cwire}
C13 y1 vss {cwire}
C14 k1 vss {cwire}
C15 s1 vss {cwire}
C16 k2 vss {cwire}
C17 x2 vss {cwire}
C18 h3 vss {cwire}
C19 y2 vss {cwire}
C20 k3 vss {cwire}
C21 s2 vss {cwire}
C22 k4 vss {cwire}
C23 x3 vss {cwire}
C24 h4 vss {cwire}
C25 y3 vss {cwire}
C26 k5 vss {cwire}
C27 s3 vss {cwire}
C28 k6 vss {cwire}
C29 x4 vss {cwire}
C30 h5 vss {cwire}
C31 y4 vss {cwire}
C32 k7 vss {cwire}
C33 s4 vss {cwire}
C34 k8 vss {cwire}
C35 q2 vss {cwire}
C36 e1 vss {cwire}
C37 e2 vss {cwire}
C38 mc vss {cwire}
C39 div vss {cwire}
C40 divb vss {cwire}
C41 rstb vss {cwire}
C42 r vss {cwire}
C43 j1 vss {cwire}
C44 j2 vss {cwire}
C45 j3 vss {cwire}
.ends sairo_counter
