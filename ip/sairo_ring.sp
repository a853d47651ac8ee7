.subckt sairo_ring vdd vss vr bbq bbqb kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* DELAY STAGES
Npd0 ph0 ph3 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd0 ph0 ph3 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd1 ph1 ph4 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd1 ph1 ph4 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd2 ph2 ph5 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd2 ph2 ph5 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd3 ph3 ph6 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd3 ph3 ph6 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd4 ph4 ph7 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd4 ph4 ph7 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd5 ph5 ph0 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd5 ph5 ph0 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd6 ph6 ph1 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd6 ph6 ph1 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing
Npd7 ph7 ph2 vr vr pmos_slvt l=20n nfin=256 ; with the node load, 4 GHz near vr = 0.37 V and about 22 ppm a P unit at tt
Nnd7 ph7 ph2 vss vss nmos_slvt l=20n nfin=256 ; equal to the pull-up, trip near mid-swing

* LATCHES
Npl0 ph0 ph4 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl0 ph0 ph4 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl1 ph1 ph5 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl1 ph1 ph5 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl2 ph2 ph6 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl2 ph2 ph6 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl3 ph3 ph7 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl3 ph3 ph7 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl4 ph4 ph0 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl4 ph4 ph0 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl5 ph5 ph1 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl5 ph5 ph1 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl6 ph6 ph2 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl6 ph6 ph2 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Npl7 ph7 ph3 vr vr pmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable
Nnl7 ph7 ph3 vss vss nmos_slvt l=20n nfin=192 ; three quarters of the stage, so the state with ph_k = ph_(k+4) is unstable

* NODE LOAD
* The loads are MOS capacitors from the phase node to vss. With the gate on vdd the load's charge
* grew with the supply and the ring slowed by about 2 GHz/V.
Ncl0 vss ph0 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl1 vss ph1 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl2 vss ph2 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl3 vss ph3 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl4 vss ph4 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl5 vss ph5 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl6 vss ph6 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd
Ncl7 vss ph7 vss vss nmos_slvt l=20n nfin=4500 ; 4 GHz near vr = 0.37 V at tt, gate on the phase so its charge never sees vdd

* P BANK GATING
Npq bbq_b bbq vdd vdd pmos_slvt l=20n nfin=4 ; drives the thirteen gating inputs within 20 ps
Nnq bbq_b bbq vss vss nmos_slvt l=20n nfin=4 ; drives the thirteen gating inputs within 20 ps
Nqd vss bbqb vss vss nmos_slvt l=20n nfin=8 ; gate load equal to the bbq inverter, keeps the latch outputs balanced
Npi6 dis6 kpen6 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni6 dis6 kpen6 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe6 en6 dis6 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne6 en6 dis6 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa6e half_a6 en6 vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Npa6q half_a6 bbq_b vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Nna6e half_a6 en6 stack_a6 vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Nna6q stack_a6 bbq_b vss vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Npb6e stack_b6 dis6 vdd vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Npb6q half_b6 bbq_b stack_b6 vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Nnb6e half_b6 dis6 vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Nnb6q half_b6 bbq_b vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Npi5 dis5 kpen5 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni5 dis5 kpen5 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe5 en5 dis5 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne5 en5 dis5 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa5e half_a5 en5 vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Npa5q half_a5 bbq_b vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Nna5e half_a5 en5 stack_a5 vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Nna5q stack_a5 bbq_b vss vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Npb5e stack_b5 dis5 vdd vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Npb5q half_b5 bbq_b stack_b5 vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Nnb5e half_b5 dis5 vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Nnb5q half_b5 bbq_b vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Npi4 dis4 kpen4 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni4 dis4 kpen4 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe4 en4 dis4 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne4 en4 dis4 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa4e half_a4 en4 vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Npa4q half_a4 bbq_b vdd vdd pmos_slvt l=20n nfin=2 ; half A is on when parked or when bbq is high
Nna4e half_a4 en4 stack_a4 vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Nna4q stack_a4 bbq_b vss vss nmos_slvt l=20n nfin=4 ; series pair, twice the pull-up
Npb4e stack_b4 dis4 vdd vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Npb4q half_b4 bbq_b stack_b4 vdd pmos_slvt l=20n nfin=4 ; series pair, twice the pull-down
Nnb4e half_b4 dis4 vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Nnb4q half_b4 bbq_b vss vss nmos_slvt l=20n nfin=2 ; half B is on only when enabled and bbq is high
Npi3 dis3 kpen3 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni3 dis3 kpen3 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe3 en3 dis3 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne3 en3 dis3 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa3e half_a3 en3 vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Npa3q half_a3 bbq_b vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Nna3e half_a3 en3 stack_a3 vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Nna3q stack_a3 bbq_b vss vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Npb3e stack_b3 dis3 vdd vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Npb3q half_b3 bbq_b stack_b3 vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Nnb3e half_b3 dis3 vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Nnb3q half_b3 bbq_b vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Npi2 dis2 kpen2 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni2 dis2 kpen2 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe2 en2 dis2 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne2 en2 dis2 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa2e half_a2 en2 vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Npa2q half_a2 bbq_b vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Nna2e half_a2 en2 stack_a2 vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Nna2q stack_a2 bbq_b vss vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Npb2e stack_b2 dis2 vdd vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Npb2q half_b2 bbq_b stack_b2 vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Nnb2e half_b2 dis2 vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Nnb2q half_b2 bbq_b vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Npi1 dis1 kpen1 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni1 dis1 kpen1 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npe1 en1 dis1 vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the NAND
Nne1 en1 dis1 vss vss nmos_slvt l=20n nfin=1 ; true enable for the NAND
Npa1e half_a1 en1 vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Npa1q half_a1 bbq_b vdd vdd pmos_slvt l=20n nfin=1 ; half A is on when parked or when bbq is high
Nna1e half_a1 en1 stack_a1 vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Nna1q stack_a1 bbq_b vss vss nmos_slvt l=20n nfin=2 ; series pair, twice the pull-up
Npb1e stack_b1 dis1 vdd vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Npb1q half_b1 bbq_b stack_b1 vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Nnb1e half_b1 dis1 vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Nnb1q half_b1 bbq_b vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Npi0 dis0 kpen0 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni0 dis0 kpen0 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Npb0e stack_b0 dis0 vdd vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Npb0q half_b0 bbq_b stack_b0 vdd pmos_slvt l=20n nfin=2 ; series pair, twice the pull-down
Nnb0e half_b0 dis0 vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high
Nnb0q half_b0 bbq_b vss vss nmos_slvt l=20n nfin=1 ; half B is on only when enabled and bbq is high

* P BANK
* One unit is one fin. Bit k has 2^(k-1) fins on half A and as many on half B. Bit 0 is a single
* fin on half B, so it parks off and moves the mean by half a unit.
Nk6a0 ph0 half_a6 ph0 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6b1 ph1 half_b6 ph1 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6a2 ph2 half_a6 ph2 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6b3 ph3 half_b6 ph3 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6a4 ph4 half_a6 ph4 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6b5 ph5 half_b6 ph5 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6a6 ph6 half_a6 ph6 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk6b7 ph7 half_b6 ph7 vss nmos_slvt l=20n nfin=8 ; 8 of the 64 units of bit 6
Nk5b0 ph0 half_b5 ph0 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5a1 ph1 half_a5 ph1 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5b2 ph2 half_b5 ph2 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5a3 ph3 half_a5 ph3 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5b4 ph4 half_b5 ph4 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5a5 ph5 half_a5 ph5 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5b6 ph6 half_b5 ph6 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk5a7 ph7 half_a5 ph7 vss nmos_slvt l=20n nfin=4 ; 4 of the 32 units of bit 5
Nk4a0 ph0 half_a4 ph0 vss nmos_slvt l=20n nfin=4 ; 4 of the 16 units of bit 4
Nk4a4 ph4 half_a4 ph4 vss nmos_slvt l=20n nfin=4 ; 4 of the 16 units of bit 4
Nk4b2 ph2 half_b4 ph2 vss nmos_slvt l=20n nfin=4 ; 4 of the 16 units of bit 4
Nk4b6 ph6 half_b4 ph6 vss nmos_slvt l=20n nfin=4 ; 4 of the 16 units of bit 4
Nk3a1 ph1 half_a3 ph1 vss nmos_slvt l=20n nfin=2 ; 2 of the 8 units of bit 3
Nk3a5 ph5 half_a3 ph5 vss nmos_slvt l=20n nfin=2 ; 2 of the 8 units of bit 3
Nk3b3 ph3 half_b3 ph3 vss nmos_slvt l=20n nfin=2 ; 2 of the 8 units of bit 3
Nk3b7 ph7 half_b3 ph7 vss nmos_slvt l=20n nfin=2 ; 2 of the 8 units of bit 3
Nk2a1 ph1 half_a2 ph1 vss nmos_slvt l=20n nfin=2 ; 2 of the 4 units of bit 2
Nk2b3 ph3 half_b2 ph3 vss nmos_slvt l=20n nfin=2 ; 2 of the 4 units of bit 2
Nk1a5 ph5 half_a1 ph5 vss nmos_slvt l=20n nfin=1 ; 1 of the 2 units of bit 1
Nk1b7 ph7 half_b1 ph7 vss nmos_slvt l=20n nfin=1 ; 1 of the 2 units of bit 1
Nk0b5 ph5 half_b0 ph5 vss nmos_slvt l=20n nfin=1 ; 1 of the 1 units of bit 0

* WIRING
Cw0 ph0 vss {cwire}
Cw1 ph1 vss {cwire}
Cw2 ph2 vss {cwire}
Cw3 ph3 vss {cwire}
Cw4 ph4 vss {cwire}
Cw5 ph5 vss {cwire}
Cw6 ph6 vss {cwire}
Cw7 ph7 vss {cwire}
Cw8 bbq_b vss {cwire}
Cw9 dis6 vss {cwire}
Cw10 en6 vss {cwire}
Cw11 half_a6 vss {cwire}
Cw12 stack_a6 vss {cwire}
Cw13 half_b6 vss {cwire}
Cw14 stack_b6 vss {cwire}
Cw15 dis5 vss {cwire}
Cw16 en5 vss {cwire}
Cw17 half_a5 vss {cwire}
Cw18 stack_a5 vss {cwire}
Cw19 half_b5 vss {cwire}
Cw20 stack_b5 vss {cwire}
Cw21 dis4 vss {cwire}
Cw22 en4 vss {cwire}
Cw23 half_a4 vss {cwire}
Cw24 stack_a4 vss {cwire}
Cw25 half_b4 vss {cwire}
Cw26 stack_b4 vss {cwire}
Cw27 dis3 vss {cwire}
Cw28 en3 vss {cwire}
Cw29 half_a3 vss {cwire}
Cw30 stack_a3 vss {cwire}
Cw31 half_b3 vss {cwire}
Cw32 stack_b3 vss {cwire}
Cw33 dis2 vss {cwire}
Cw34 en2 vss {cwire}
Cw35 half_a2 vss {cwire}
Cw36 stack_a2 vss {cwire}
Cw37 half_b2 vss {cwire}
Cw38 stack_b2 vss {cwire}
Cw39 dis1 vss {cwire}
Cw40 en1 vss {cwire}
Cw41 half_a1 vss {cwire}
Cw42 stack_a1 vss {cwire}
Cw43 half_b1 vss {cwire}
Cw44 stack_b1 vss {cwire}
Cw45 dis0 vss {cwire}
Cw46 half_b0 vss {cwire}
Cw47 stack_b0 vss {cwire}
.ends sairo_ring
