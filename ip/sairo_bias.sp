.subckt sairo_bias vdd vss en vbp

* ENABLE
Npe1 en_b en vdd vdd pmos_slvt l=20n nfin=4 ; input buffer, drives Nnoff and the true enable
Nne1 en_b en vss vss nmos_slvt l=20n nfin=4 ; input buffer, drives Nnoff and the true enable
Npe2 en_t en_b vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the start-up and the pull-up
Nne2 en_t en_b vss vss nmos_slvt l=20n nfin=1 ; true enable for the start-up and the pull-up
Npoff vbp en_t vdd vdd pmos_lvt l=20n nfin=2 ; holds every DAC cell off while disabled
Nnoff follow en_b vss vss nmos_slvt l=20n nfin=64 ; cuts the follower while disabled, and must outpull the copy at ss, -40 C and passives 15 % low or the bias stays on

* REFERENCE
* The current is the gate-source voltage of Nref over the resistors, and it is set in Npset, a
* replica of the DAC cells whose drain sits near the ring's vr. Npset and the cells see the same
* change of drain-source voltage when vdd moves, so the loop moves vbp until both carry the set
* current again, and the DCO's frequency stays put. A diode-connected reference would leave every
* cell's output conductance acting on the full step. Nref is an lvt at l = 40n near 1.7 uA a fin,
* where its gate-source voltage at a fixed current barely moves from -40 to 125 C.
* Npset's channel noise reaches vr scaled by the DAC-to-replica fin ratio, so it is made large
* against the DAC at the cost of bias current. The diode only closes the loop.
Npdiode vbp vbp vdd vdd pmos_slvt l=40n nfin=7680 ; load of the loop, holds vbp a gate-source voltage under vdd
Npset set vbp vdd vdd pmos_slvt l=40n nfin=7680 ; 3.1 mA at the DAC cells' 0.41 uA a fin, near the DAC current at the tt codes
Rtop set res {31*rscale} ; puts the drain of Npset near the ring's vr at 4 GHz
Npcopy follow vbp vdd vdd pmos_slvt l=40n nfin=1536 ; 1/5 of Npset, load of Nref
Nref follow res vss vss nmos_lvt l=40n nfin=368 ; sets 0.30 V across the resistor at 1.7 uA a fin
Nfollow vbp follow vss vss nmos_slvt l=20n nfin=640 ; closes the loop around Nref and sinks the diode's 3.1 mA
Rref res vss {95*rscale} ; 0.30 V over 95 ohm gives 3.1 mA, 0.41 uA for each fin of Npset
Cfollow follow vss {2p*cscale} ; dominant pole of the loop, which oscillated at 9 to 13 GHz without it

* START-UP
* The inverter trips near 0.15 V, far under the 0.30 V on res, so it only acts while no current
* flows. It pulls vbp down and lifts follow towards its working level, because the copy alone
* charged Cfollow from the kicked current in up to 8 ns at ss and -40 C.
Npst kick res vdd vdd pmos_rvt l=40n nfin=1 ; weak pull-up puts the trip point low
Nnst kick res vss vss nmos_slvt l=20n nfin=2 ; strong pull-down puts the trip point low
Nkick vbp kick start vss nmos_rvt l=20n nfin=32 ; pulls vbp and its 2 pF down within a few ns, rvt keeps its leakage out of the bias when off
Nstart start en_t vss vss nmos_slvt l=20n nfin=16 ; no start-up while disabled
Nlift lift kick vdd vss nmos_slvt l=20n nfin=64 ; source follower, lifts follow to about a threshold under vdd within a nanosecond
Nlift_en follow en_t lift vss nmos_lvt l=20n nfin=64 ; no lift while disabled, lvt keeps its leakage off follow

* WIRING
Cw0 en_b vss {cwire}
Cw1 en_t vss {cwire}
Cw2 vbp vss {cwire}
Cw3 follow vss {cwire}
Cw4 res vss {cwire}
Cw5 kick vss {cwire}
Cw6 start vss {cwire}
Cw7 lift vss {cwire}
.ends sairo_bias
