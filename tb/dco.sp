dco bench: sairo_dco and sairo_bias with lane samplers and the prescaler on the buffers
.include setup.inc
.include ../ip/sairo_dco.sp

* kpen, bbq and enable sources, written by the run from its events
.include drive.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vdco vdd_dco 0 {vdd} ; DCO and bias current

.include code_pins.sp

* DRIVEN PINS
Rk6 src_k6 kpen6 200
Rk5 src_k5 kpen5 200
Rk4 src_k4 kpen4 200
Rk3 src_k3 kpen3 200
Rk2 src_k2 kpen2 200
Rk1 src_k1 kpen1 200
Rk0 src_k0 kpen0 200
Rq src_q bbq 200
Rqb src_qb bbqb 200
Ren src_en en 200

* DCO AND BIAS
xbias vdd_dco 0 en vbp sairo_bias
xdco vdd_dco 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 bbq bbqb kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LOADS
* whole = 1 (setup.inc) in the dco bench's own runs, 0 where another bench asks for the loop's loads
.include lane_loads.sp

* PRESET
* A cold start begins with the bias disabled and every node of the ring at zero, and an
* alternating start latched (ph_k = ph_k+4) with vr preset. Both starts skip the operating
* point (uic), which failed in the latched state at ss, 0.665 V and -40 C, so every node
* outside the list starts at zero. A preset start is a normal one without the operating point,
* for codes whose operating point fails, and drive.inc then starts the bias at its own point.
.if (start == 3)
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph5)={vr} v(ph6)={vr} v(ph7)={vr} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0
.elseif (start == 2)
.ic v(vbp)={vdd} v(xbias.follow)=0 v(xbias.res)=0
.ic v(xdco.vr)=0 v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)=0 v(ph6)=0 v(ph7)=0
.elseif (start == 1)
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph4)={vr} v(ph2)={vr} v(ph6)={vr} v(ph1)=0 v(ph5)=0 v(ph3)=0 v(ph7)=0
.else
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph5)={vr} v(ph6)={vr} v(ph7)={vr} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0
.endif

.csparam step={step}
.csparam tstop={tstop}
.csparam tsave={tsave}
.csparam thalf={tstop/2}
.csparam skip_op={min(start, 1)}
.csparam start_kind={start}
.control
if skip_op
  tran $&step $&tstop $&tsave $&step uic
else
  tran $&step $&tstop $&tsave $&step
end
set wr_singlescale
set wr_vecnames
wrdata dco.dat v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck) v(xdco.vr) v(xdco.xring.half_b6) v(bbq)
* Latched pairs over the first 20 ps, to show the ring left the state by itself
if start_kind = 1
  let split0 = abs(v(ph0) - v(ph4))
  let split1 = abs(v(ph1) - v(ph5))
  let split2 = abs(v(ph2) - v(ph6))
  let split3 = abs(v(ph3) - v(ph7))
  meas tran split0_max max split0 from=0 to=20p
  meas tran split1_max max split1 from=0 to=20p
  meas tran split2_max max split2 from=0 to=20p
  meas tran split3_max max split3 from=0 to=20p
  echo latched_split = $&split0_max $&split1_max $&split2_max $&split3_max
end
let idco = -i(Vdco)
meas tran idco_avg avg idco from=$&thalf to=$&tstop
echo idco_avg = $&idco_avg
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
