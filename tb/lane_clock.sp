.subckt lane_clock vdd vss clk

* CLOCK INPUT OF A LANE SAMPLER
* The clock-input devices of sairo_sa with every drain held at the rail that it reaches in its
* own phase, so a lane buffer sees the sampler's clock gate load without the latch behind it.
Ntail vss clk vss vss nmos_slvt l=20n nfin=4 ; tail
Nhf vss clk vss vss nmos_slvt l=20n nfin=1 ; hold foot
Nrn vdd clk vdd vdd pmos_slvt l=20n nfin=1 ; precharge of outn
Nrp vdd clk vdd vdd pmos_slvt l=20n nfin=1 ; precharge of outp
Nra vdd clk vdd vdd pmos_slvt l=20n nfin=1 ; precharge of a
Nrb vdd clk vdd vdd pmos_slvt l=20n nfin=1 ; precharge of b
.ends lane_clock
