.subckt sairo_idac vdd vss vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 vr

* Every cell is a slvt PMOS at l = 40n biased near 0.41 uA a fin, so its weight is its fin count and
* the integral LSB is three fins. The low current density keeps the cells near weak inversion, where
* their current follows the bias replica closely as vdd moves.

* BASE
Nbase vr vbp vdd vdd pmos_slvt l=40n nfin=3000 ; band 0 at integral zero under 2.8 GHz at every crossing of process, supply, temperature and passives

* BANDS
* Band cells switch their gate between vdd and vbp. They only move during band search, so the
* charge their gates return to vbp is allowed for. The channel noise of a selected NMOS pass device
* appears on the cell gate as 4kT times its on-resistance, which the cell turns into current
* noise on vr, so the pass devices are sized with the cell and far above what speed needs.
Npg5 gate5 band5 vdd vdd pmos_lvt l=20n nfin=4 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng5 gate5 band5 vbp vss nmos_slvt l=20n nfin=1024 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband5 vr gate5 vdd vdd pmos_slvt l=40n nfin=10560 ; 32 band steps of 110 LSB, about 55 MHz each at 4 GHz
Npg4 gate4 band4 vdd vdd pmos_lvt l=20n nfin=4 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng4 gate4 band4 vbp vss nmos_slvt l=20n nfin=512 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband4 vr gate4 vdd vdd pmos_slvt l=40n nfin=5280 ; 16 band steps of 110 LSB, about 55 MHz each at 4 GHz
Npg3 gate3 band3 vdd vdd pmos_lvt l=20n nfin=4 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng3 gate3 band3 vbp vss nmos_slvt l=20n nfin=256 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband3 vr gate3 vdd vdd pmos_slvt l=40n nfin=2640 ; 8 band steps of 110 LSB, about 55 MHz each at 4 GHz
Npg2 gate2 band2 vdd vdd pmos_lvt l=20n nfin=2 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng2 gate2 band2 vbp vss nmos_slvt l=20n nfin=128 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband2 vr gate2 vdd vdd pmos_slvt l=40n nfin=1320 ; 4 band steps of 110 LSB, about 55 MHz each at 4 GHz
Npg1 gate1 band1 vdd vdd pmos_lvt l=20n nfin=2 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng1 gate1 band1 vbp vss nmos_slvt l=20n nfin=64 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband1 vr gate1 vdd vdd pmos_slvt l=40n nfin=660 ; 2 band steps of 110 LSB, about 55 MHz each at 4 GHz
Npg0 gate0 band0 vdd vdd pmos_lvt l=20n nfin=2 ; turns the cell off within a few ns, lvt keeps leakage out of vbp
Nng0 gate0 band0 vbp vss nmos_slvt l=20n nfin=32 ; one fin for every 10 cell fins keeps its on-resistance noise under the bias
Nband0 vr gate0 vdd vdd pmos_slvt l=40n nfin=330 ; 1 band steps of 110 LSB, about 55 MHz each at 4 GHz

* INTEGRAL
* Integral cells keep their gate on vbp and switch in series at the drain, because the delta-sigma
* output toggles them every reference cycle and gate switching would pump charge into vbp.
Npi_ith14 ith14_b ith14 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith14 ith14_b ith14 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith14 drain_ith14 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith14 vr ith14_b drain_ith14 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith13 ith13_b ith13 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith13 ith13_b ith13 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith13 drain_ith13 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith13 vr ith13_b drain_ith13 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith12 ith12_b ith12 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith12 ith12_b ith12 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith12 drain_ith12 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith12 vr ith12_b drain_ith12 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith11 ith11_b ith11 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith11 ith11_b ith11 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith11 drain_ith11 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith11 vr ith11_b drain_ith11 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith10 ith10_b ith10 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith10 ith10_b ith10 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith10 drain_ith10 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith10 vr ith10_b drain_ith10 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith9 ith9_b ith9 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith9 ith9_b ith9 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith9 drain_ith9 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith9 vr ith9_b drain_ith9 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith8 ith8_b ith8 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith8 ith8_b ith8 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith8 drain_ith8 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith8 vr ith8_b drain_ith8 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith7 ith7_b ith7 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith7 ith7_b ith7 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith7 drain_ith7 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith7 vr ith7_b drain_ith7 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith6 ith6_b ith6 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith6 ith6_b ith6 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith6 drain_ith6 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith6 vr ith6_b drain_ith6 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith5 ith5_b ith5 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith5 ith5_b ith5 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith5 drain_ith5 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith5 vr ith5_b drain_ith5 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith4 ith4_b ith4 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith4 ith4_b ith4 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith4 drain_ith4 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith4 vr ith4_b drain_ith4 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith3 ith3_b ith3 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith3 ith3_b ith3 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith3 drain_ith3 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith3 vr ith3_b drain_ith3 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith2 ith2_b ith2 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith2 ith2_b ith2 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith2 drain_ith2 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith2 vr ith2_b drain_ith2 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith1 ith1_b ith1 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith1 ith1_b ith1 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith1 drain_ith1 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith1 vr ith1_b drain_ith1 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ith0 ith0_b ith0 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ith0 ith0_b ith0 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ith0 drain_ith0 vbp vdd vdd pmos_slvt l=40n nfin=48 ; 16 LSB
Nsw_ith0 vr ith0_b drain_ith0 vdd pmos_slvt l=20n nfin=4 ; drops under 50 mV at the cell current
Npi_ibin3 ibin3_b ibin3 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ibin3 ibin3_b ibin3 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ibin3 drain_ibin3 vbp vdd vdd pmos_slvt l=40n nfin=24 ; 8 LSB
Nsw_ibin3 vr ibin3_b drain_ibin3 vdd pmos_slvt l=20n nfin=2 ; drops under 50 mV at the cell current
Npi_ibin2 ibin2_b ibin2 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ibin2 ibin2_b ibin2 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ibin2 drain_ibin2 vbp vdd vdd pmos_slvt l=40n nfin=12 ; 4 LSB
Nsw_ibin2 vr ibin2_b drain_ibin2 vdd pmos_slvt l=20n nfin=1 ; drops under 50 mV at the cell current
Npi_ibin1 ibin1_b ibin1 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ibin1 ibin1_b ibin1 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ibin1 drain_ibin1 vbp vdd vdd pmos_slvt l=40n nfin=6 ; 2 LSB
Nsw_ibin1 vr ibin1_b drain_ibin1 vdd pmos_slvt l=20n nfin=1 ; drops under 50 mV at the cell current
Npi_ibin0 ibin0_b ibin0 vdd vdd pmos_slvt l=20n nfin=1 ; input buffer
Nni_ibin0 ibin0_b ibin0 vss vss nmos_slvt l=20n nfin=1 ; input buffer
Ncs_ibin0 drain_ibin0 vbp vdd vdd pmos_slvt l=40n nfin=3 ; 1 LSB
Nsw_ibin0 vr ibin0_b drain_ibin0 vdd pmos_slvt l=20n nfin=1 ; drops under 50 mV at the cell current

* BIAS LINE AND OUTPUT
Cvbp vbp vss {2p*cscale} ; holds vbp through band changes and still lets the bias settle within a few ns
Cvr vr vss {cwire}

* WIRING
Cw0 gate5 vss {cwire}
Cw1 gate4 vss {cwire}
Cw2 gate3 vss {cwire}
Cw3 gate2 vss {cwire}
Cw4 gate1 vss {cwire}
Cw5 gate0 vss {cwire}
Cw6 ith14_b vss {cwire}
Cw7 drain_ith14 vss {cwire}
Cw8 ith13_b vss {cwire}
Cw9 drain_ith13 vss {cwire}
Cw10 ith12_b vss {cwire}
Cw11 drain_ith12 vss {cwire}
Cw12 ith11_b vss {cwire}
Cw13 drain_ith11 vss {cwire}
Cw14 ith10_b vss {cwire}
Cw15 drain_ith10 vss {cwire}
Cw16 ith9_b vss {cwire}
Cw17 drain_ith9 vss {cwire}
Cw18 ith8_b vss {cwire}
Cw19 drain_ith8 vss {cwire}
Cw20 ith7_b vss {cwire}
Cw21 drain_ith7 vss {cwire}
Cw22 ith6_b vss {cwire}
Cw23 drain_ith6 vss {cwire}
Cw24 ith5_b vss {cwire}
Cw25 drain_ith5 vss {cwire}
Cw26 ith4_b vss {cwire}
Cw27 drain_ith4 vss {cwire}
Cw28 ith3_b vss {cwire}
Cw29 drain_ith3 vss {cwire}
Cw30 ith2_b vss {cwire}
Cw31 drain_ith2 vss {cwire}
Cw32 ith1_b vss {cwire}
Cw33 drain_ith1 vss {cwire}
Cw34 ith0_b vss {cwire}
Cw35 drain_ith0 vss {cwire}
Cw36 ibin3_b vss {cwire}
Cw37 drain_ibin3 vss {cwire}
Cw38 ibin2_b vss {cwire}
Cw39 drain_ibin2 vss {cwire}
Cw40 ibin1_b vss {cwire}
Cw41 drain_ibin1 vss {cwire}
Cw42 ibin0_b vss {cwire}
Cw43 drain_ibin0 vss {cwire}
.ends sairo_idac
