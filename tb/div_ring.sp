ring swing for the divider
.include setup.inc
.include ../ip/sairo_dco.sp
.include lane_clock.sp

* Run values from setup.inc: b5 to b0 (band), t14 to t0 and u3 to u0 (integral code, thermometer
* and binary), vr0 (preset of the ring supply, V), tstart, tstop and tmax (s).

* SUPPLY AND STATIC PINS
Vdd vdd 0 {vdd}
Vhi shi 0 {vdd}
Rhi shi hi 200
Vlo slo 0 0
Rlo slo lo 200

* CODE BITS
Vb5 sb5 0 {vdd*b5}
Rb5 sb5 band5 200
Vb4 sb4 0 {vdd*b4}
Rb4 sb4 band4 200
Vb3 sb3 0 {vdd*b3}
Rb3 sb3 band3 200
Vb2 sb2 0 {vdd*b2}
Rb2 sb2 band2 200
Vb1 sb1 0 {vdd*b1}
Rb1 sb1 band1 200
Vb0 sb0 0 {vdd*b0}
Rb0 sb0 band0 200
Vt14 st14 0 {vdd*t14}
Rt14 st14 ith14 200
Vt13 st13 0 {vdd*t13}
Rt13 st13 ith13 200
Vt12 st12 0 {vdd*t12}
Rt12 st12 ith12 200
Vt11 st11 0 {vdd*t11}
Rt11 st11 ith11 200
Vt10 st10 0 {vdd*t10}
Rt10 st10 ith10 200
Vt9 st9 0 {vdd*t9}
Rt9 st9 ith9 200
Vt8 st8 0 {vdd*t8}
Rt8 st8 ith8 200
Vt7 st7 0 {vdd*t7}
Rt7 st7 ith7 200
Vt6 st6 0 {vdd*t6}
Rt6 st6 ith6 200
Vt5 st5 0 {vdd*t5}
Rt5 st5 ith5 200
Vt4 st4 0 {vdd*t4}
Rt4 st4 ith4 200
Vt3 st3 0 {vdd*t3}
Rt3 st3 ith3 200
Vt2 st2 0 {vdd*t2}
Rt2 st2 ith2 200
Vt1 st1 0 {vdd*t1}
Rt1 st1 ith1 200
Vt0 st0 0 {vdd*t0}
Rt0 st0 ith0 200
Vu3 su3 0 {vdd*u3}
Ru3 su3 ibin3 200
Vu2 su2 0 {vdd*u2}
Ru2 su2 ibin2 200
Vu1 su1 0 {vdd*u1}
Ru1 su1 ibin1 200
Vu0 su0 0 {vdd*u0}
Ru0 su0 ibin0 200

* DCO AND BIAS
* P bank parked with bbq low, as in the DCO bench's frequency runs
xbias vdd 0 hi vbp sairo_bias
xdco vdd 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0 ibin3 ibin2 ibin1 ibin0
+ lo hi lo lo lo lo lo lo lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* PHASE BUFFERS
xlane0 vdd 0 ph0 ph4 lane0 sairo_phbuf
xlane1 vdd 0 ph1 ph5 lane1 sairo_phbuf
xlane2 vdd 0 ph2 ph6 lane2 sairo_phbuf
xlane3 vdd 0 ph3 ph7 lane3 sairo_phbuf
xlane4 vdd 0 ph4 ph0 lane4 sairo_phbuf
xlane5 vdd 0 ph5 ph1 lane5 sairo_phbuf
xlane6 vdd 0 ph6 ph2 lane6 sairo_phbuf
xlane7 vdd 0 ph7 ph3 lane7 sairo_phbuf
xdivbuf vdd 0 ph0 ph4 divck sairo_phbuf
Clane0 lane0 0 {cwire}
Clane1 lane1 0 {cwire}
Clane2 lane2 0 {cwire}
Clane3 lane3 0 {cwire}
Clane4 lane4 0 {cwire}
Clane5 lane5 0 {cwire}
Clane6 lane6 0 {cwire}
Clane7 lane7 0 {cwire}
Cdivck divck 0 {cwire}

* LANE SAMPLERS
* A whole sampler on lane 0 and the clock-input devices alone on lanes 1 to 7, as in the loop
* deck, which keeps the run short enough for every divider bench.
xsa0 vdd 0 lane0 hi lo outp0 outn0 sairo_sa
xclk1 vdd 0 lane1 lane_clock
xclk2 vdd 0 lane2 lane_clock
xclk3 vdd 0 lane3 lane_clock
xclk4 vdd 0 lane4 lane_clock
xclk5 vdd 0 lane5 lane_clock
xclk6 vdd 0 lane6 lane_clock
xclk7 vdd 0 lane7 lane_clock

* PRESCALER
* Held in reset, so the divider buffer drives its real clock gates while q stays static.
xpre vdd 0 divck lo hi q qb sairo_prescaler
Cq q 0 {cwire}
Cqb qb 0 {cwire}

* PRESET
* The operating point's search starts at the bias point, without which it failed at ss, -40 C
* and passives 15 % low.
.nodeset v(vbp)={bias_vbp} v(xbias.follow)={bias_follow} v(xbias.res)={bias_res} v(xbias.set)={bias_set}
.ic v(xdco.vr)={vr0} v(ph0)={vr0} v(ph5)={vr0} v(ph6)={vr0} v(ph7)={vr0} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0

.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran $&tmax $&tstop $&tstart $&tmax
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(ph0) v(ph4) v(xdco.vr) v(divck)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
