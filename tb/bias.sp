bias settling
.include setup.inc

* Run values from setup.inc: band0 (band from the start), band1 to band4 (bands from event1 to
* event4, s), integ (integral code), vr (DAC output, V), enable_at, disable_at and tstop (s).
.func bit(code,k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.func level(code,k) {vdd*bit(code,k)}
.func thermometer(code,k) {vdd*min(max(floor(code/16) - k, 0), 1)}

* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven src_en 0 pwl(0 0 {enable_at} 0 {enable_at+20p} {vdd} {disable_at} {vdd} {disable_at+20p} 0)
Ren src_en en 200

* DAC OUTPUT
* Held near the 4 GHz level of every corner
Vvr vr 0 {vr}

* BAND BITS THROUGH THE LOGIC'S DRIVERS
Vb5 src_b5 0 pwl(0 {level(band0,5)}
+ {event1} {level(band0,5)} {event1+20p} {level(band1,5)} {event2} {level(band1,5)} {event2+20p} {level(band2,5)}
+ {event3} {level(band2,5)} {event3+20p} {level(band3,5)} {event4} {level(band3,5)} {event4+20p} {level(band4,5)})
Rb5 src_b5 in_b5 200
xdrv5 vdd 0 in_b5 band5 sairo_drv
Vb4 src_b4 0 pwl(0 {level(band0,4)}
+ {event1} {level(band0,4)} {event1+20p} {level(band1,4)} {event2} {level(band1,4)} {event2+20p} {level(band2,4)}
+ {event3} {level(band2,4)} {event3+20p} {level(band3,4)} {event4} {level(band3,4)} {event4+20p} {level(band4,4)})
Rb4 src_b4 in_b4 200
xdrv4 vdd 0 in_b4 band4 sairo_drv
Vb3 src_b3 0 pwl(0 {level(band0,3)}
+ {event1} {level(band0,3)} {event1+20p} {level(band1,3)} {event2} {level(band1,3)} {event2+20p} {level(band2,3)}
+ {event3} {level(band2,3)} {event3+20p} {level(band3,3)} {event4} {level(band3,3)} {event4+20p} {level(band4,3)})
Rb3 src_b3 in_b3 200
xdrv3 vdd 0 in_b3 band3 sairo_drv
Vb2 src_b2 0 pwl(0 {level(band0,2)}
+ {event1} {level(band0,2)} {event1+20p} {level(band1,2)} {event2} {level(band1,2)} {event2+20p} {level(band2,2)}
+ {event3} {level(band2,2)} {event3+20p} {level(band3,2)} {event4} {level(band3,2)} {event4+20p} {level(band4,2)})
Rb2 src_b2 in_b2 200
xdrv2 vdd 0 in_b2 band2 sairo_drv
Vb1 src_b1 0 pwl(0 {level(band0,1)}
+ {event1} {level(band0,1)} {event1+20p} {level(band1,1)} {event2} {level(band1,1)} {event2+20p} {level(band2,1)}
+ {event3} {level(band2,1)} {event3+20p} {level(band3,1)} {event4} {level(band3,1)} {event4+20p} {level(band4,1)})
Rb1 src_b1 in_b1 200
xdrv1 vdd 0 in_b1 band1 sairo_drv
Vb0 src_b0 0 pwl(0 {level(band0,0)}
+ {event1} {level(band0,0)} {event1+20p} {level(band1,0)} {event2} {level(band1,0)} {event2+20p} {level(band2,0)}
+ {event3} {level(band2,0)} {event3+20p} {level(band3,0)} {event4} {level(band3,0)} {event4+20p} {level(band4,0)})
Rb0 src_b0 in_b0 200
xdrv0 vdd 0 in_b0 band0 sairo_drv

* INTEGRAL CODE
Vt14 src_t14 0 {thermometer(integ,14)}
Rt14 src_t14 ith14 200
Vt13 src_t13 0 {thermometer(integ,13)}
Rt13 src_t13 ith13 200
Vt12 src_t12 0 {thermometer(integ,12)}
Rt12 src_t12 ith12 200
Vt11 src_t11 0 {thermometer(integ,11)}
Rt11 src_t11 ith11 200
Vt10 src_t10 0 {thermometer(integ,10)}
Rt10 src_t10 ith10 200
Vt9 src_t9 0 {thermometer(integ,9)}
Rt9 src_t9 ith9 200
Vt8 src_t8 0 {thermometer(integ,8)}
Rt8 src_t8 ith8 200
Vt7 src_t7 0 {thermometer(integ,7)}
Rt7 src_t7 ith7 200
Vt6 src_t6 0 {thermometer(integ,6)}
Rt6 src_t6 ith6 200
Vt5 src_t5 0 {thermometer(integ,5)}
Rt5 src_t5 ith5 200
Vt4 src_t4 0 {thermometer(integ,4)}
Rt4 src_t4 ith4 200
Vt3 src_t3 0 {thermometer(integ,3)}
Rt3 src_t3 ith3 200
Vt2 src_t2 0 {thermometer(integ,2)}
Rt2 src_t2 ith2 200
Vt1 src_t1 0 {thermometer(integ,1)}
Rt1 src_t1 ith1 200
Vt0 src_t0 0 {thermometer(integ,0)}
Rt0 src_t0 ith0 200
Vu3 src_u3 0 {level(integ,3)}
Ru3 src_u3 ibin3 200
Vu2 src_u2 0 {level(integ,2)}
Ru2 src_u2 ibin2 200
Vu1 src_u1 0 {level(integ,1)}
Ru1 src_u1 ibin1 200
Vu0 src_u0 0 {level(integ,0)}
Ru0 src_u0 ibin0 200

* BIAS AND DAC
xbias vdd 0 en vbp sairo_bias
xidac vdd 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0 ibin3 ibin2 ibin1 ibin0 vr sairo_idac

* PRESET
* Bias off and its filter empty, as at power-up
.ic v(vbp)={vdd} v(xbias.follow)=0 v(xbias.res)=0

.csparam tstop={tstop}
.control
tran 5p $&tstop 0 20p
set wr_singlescale
set wr_vecnames
let idac = i(Vvr)
wrdata settle.dat v(vbp) v(en) idac
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
