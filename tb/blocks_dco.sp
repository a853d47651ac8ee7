blocks bench: sairo_dco and sairo_bias with the loop's lane loads, bbq and ibin3 through drivers
.include setup.inc
.include ../ip/sairo_dco.sp

* bbq, bbqb and ibin3 sources, written by the run from its events
.include drive.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vdco vdd_dco 0 {vdd}
Ven src_en 0 {vdd}
Ren src_en en 200
Btemp tsense 0 v = temper
Rtemp tsense 0 1meg

.include code_pins.sp

* P BANK ENABLES
xk6 kpen6 code_pin on={floor(kpen/64) - 2*floor(kpen/128)}
xk5 kpen5 code_pin on={floor(kpen/32) - 2*floor(kpen/64)}
xk4 kpen4 code_pin on={floor(kpen/16) - 2*floor(kpen/32)}
xk3 kpen3 code_pin on={floor(kpen/8) - 2*floor(kpen/16)}
xk2 kpen2 code_pin on={floor(kpen/4) - 2*floor(kpen/8)}
xk1 kpen1 code_pin on={floor(kpen/2) - 2*floor(kpen/4)}
xk0 kpen0 code_pin on={kpen - 2*floor(kpen/2)}

* DRIVEN PINS
* The detector's output and the logic's ibin3 come through kit-device drivers. ibin3 is driven
* as istep, and the code pin's own ibin3 net is left unused.
Xdrv_bbq vdd 0 src_bbq bbq sairo_drv
Xdrv_bbqb vdd 0 src_bbqb bbqb sairo_drv
Xdrv_istep vdd 0 src_istep istep sairo_drv
Cbbq bbq 0 {cwire}
Cbbqb bbqb 0 {cwire}
Cistep istep 0 {cwire}

* DCO AND BIAS
xbias vdd_dco 0 en vbp sairo_bias
xdco vdd_dco 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ istep ibin2 ibin1 ibin0 bbq bbqb kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LOADS
.param whole=0 ; the loop deck's lane loads
.include lane_loads.sp

* PRESET
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph5)={vr} v(ph6)={vr} v(ph7)={vr} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0
.ic v(xdrv_bbq.mid)={vdd*(1 - bbq0)} v(xdrv_bbqb.mid)={vdd*bbq0}
.ic v(xdrv_istep.mid)={vdd*(1 - floor(integ/8) + 2*floor(integ/16))}

.csparam step={step}
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam celsius={celsius}
.control
option temp=$&celsius
tran $&step $&tstop $&tsave $&step
set wr_singlescale
set wr_vecnames
wrdata blocks.dat v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(xdco.vr) v(bbq) v(istep)
meas tran run_temp avg v(tsense) from=0 to=$&tstop
meas tran run_vdd avg v(vdd) from=0 to=$&tstop
echo run_temp = $&run_temp
echo run_vdd = $&run_vdd
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
