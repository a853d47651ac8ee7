.subckt sairo_bias vdd vss en vbp

* ENABLE
Npe1 en_b en vdd vdd pmos_slvt l=20n nfin=4 ; input buffer, drives the 16-fin Nnoff
Nne1 en_b en vss vss nmos_slvt l=20n nfin=4 ; input buffer, drives the 16-fin Nnoff
Npe2 en_t en_b vdd vdd pmos_slvt l=20n nfin=1 ; true enable for the start-up and the pull-up
Nne2 en_t en_b vss vss nmos_slvt l=20n nfin=1 ; true enable for the start-up and the pull-up
Npoff vbp en_t vdd vdd pmos_lvt l=20n nfin=2 ; holds every DAC cell off while disabled
Nnoff follow en_b vss vss nmos_slvt l=20n nfin=16 ; cuts the follower while disabled, and must outpull the 512-fin copy or the bias stays on

* REFERENCE
* The current is the gate-source voltage of Nref over the resistor. Nref is an lvt at l = 40n near
* 1.7 uA a fin, where its gate-source voltage at a fixed current barely moves from -40 to 125 C.
* The diode's channel noise reaches vr scaled by the DAC-to-diode fin ratio, so the diode is made
* large against the DAC at the cost of bias current. The copy branch adds less noise and stays
* smaller, which keeps Nref at the same current density and res at the same voltage.
Npdiode vbp vbp vdd vdd pmos_slvt l=40n nfin=2560 ; load of the loop, holds vbp a gate-source voltage under vdd
Npset set vbp vdd vdd pmos_slvt l=40n nfin=2560 ; 3.1 mA, 1/1.9 of the DAC at the tt codes, cuts the mirrored noise 20 times
Rtop set res {25*rscale} ; puts the drain of Npset near the ring's vr at 4 GHz
Npcopy follow vbp vdd vdd pmos_slvt l=40n nfin=512 ; 1/5 of Npset, load of Nref
Nref follow res vss vss nmos_lvt l=40n nfin=368 ; sets 0.30 V across the resistor at 1.7 uA a fin
Nfollow vbp follow vss vss nmos_slvt l=20n nfin=640 ; closes the loop around Nref and sinks the diode's 3.1 mA
Rref res vss {95*rscale} ; 0.30 V over 95 ohm gives 3.1 mA, 1.22 uA for each fin of Npset

* START-UP
* The inverter trips near 0.15 V, far under the 0.30 V on res, so it only pulls vbp down while no
* current flows.
Npst kick res vdd vdd pmos_rvt l=40n nfin=1 ; weak pull-up puts the trip point low
Nnst kick res vss vss nmos_slvt l=20n nfin=2 ; strong pull-down puts the trip point low
Nkick vbp kick start vss nmos_rvt l=20n nfin=32 ; pulls vbp and its 2 pF down within a few ns, rvt keeps its leakage out of the bias when off
Nstart start en_t vss vss nmos_slvt l=20n nfin=16 ; no start-up while disabled

* WIRING
Cw0 en_b vss {cwire}
Cw1 en_t vss {cwire}
Cw2 vbp vss {cwire}
Cw3 follow vss {cwire}
Cw4 res vss {cwire}
Cw5 kick vss {cwire}
Cw6 start vss {cwire}
.ends sairo_bias
