dco presets: bare sairo_ring with vr stepped by an ideal source
.include setup.inc

* vr levels, written by the run
.include levels.inc

Vdd vdd 0 {vdd}
Vlo lo 0 0
xring vdd 0 vr lo vdd lo lo lo lo lo lo lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_ring

.ic v(ph0)={vr0} v(ph5)={vr0} v(ph6)={vr0} v(ph7)={vr0} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0

.csparam tstop={tstop}
.control
tran 2p $&tstop 0 2p
set wr_singlescale
set wr_vecnames
let iring = -i(Vvr)
wrdata ring.dat v(ph0) v(ph4) iring
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
