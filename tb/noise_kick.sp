noise kick run: sairo_dco and sairo_bias with the loop's lane loads and charge kicks on the ring
.include setup.inc
.include ../ip/sairo_dco.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdco vdd_dco 0 {vdd}
Vhi src_hi 0 {vdd}
Rhi src_hi hi 200
Vlo src_lo 0 0
Rlo src_lo lo 200

.include code_pins.sp

* DCO AND BIAS
* P bank parked with bbq low
xbias vdd_dco 0 hi vbp sairo_bias
xdco vdd_dco 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 lo hi lo lo lo lo lo lo lo
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LOADS
.param whole=0 ; the loop deck's lane loads
.include lane_loads.sp

* KICKS
* Triangular current pulses into ph0..ph7 and vr, written by the run from its plan
.include kicks.inc

* PRESET
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph5)={vr} v(ph6)={vr} v(ph7)={vr} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0

.csparam step={step}
.csparam tstop={tstop}
.control
tran $&step $&tstop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata kick.dat v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(xdco.vr)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
