phases bench: ring, lane buffers and lane samplers at 4.0 GHz
.include setup.inc
.include ../ip/sairo_dco.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vdco vdd_dco 0 {vdd} ; ring, DAC and bias
Vbuf vdd_buf 0 {vdd} ; the nine phase buffers
Vhi src_hi 0 {vdd}
Rhi src_hi hi 200
Vlo src_lo 0 0
Rlo src_lo lo 200

.include code_pins.sp

* BIAS ENABLE
* Low until enable_time in a cold start
Ven src_en 0 pwl(0 {vdd*(1 - cold)} {enable_time} {vdd*(1 - cold)} {enable_time + 20p} {vdd})
Ren src_en en 200

* DCO AND BIAS
* P bank parked (kpen 0) and bbq low
xbias vdd_dco 0 en vbp sairo_bias
xdco vdd_dco 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 lo hi lo lo lo lo lo lo lo
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LANE AND DIVIDER BUFFERS
xlane0 vdd_buf 0 ph0 ph4 lane0 sairo_phbuf
xlane1 vdd_buf 0 ph1 ph5 lane1 sairo_phbuf
xlane2 vdd_buf 0 ph2 ph6 lane2 sairo_phbuf
xlane3 vdd_buf 0 ph3 ph7 lane3 sairo_phbuf
xlane4 vdd_buf 0 ph4 ph0 lane4 sairo_phbuf
xlane5 vdd_buf 0 ph5 ph1 lane5 sairo_phbuf
xlane6 vdd_buf 0 ph6 ph2 lane6 sairo_phbuf
xlane7 vdd_buf 0 ph7 ph3 lane7 sairo_phbuf
xdivbuf vdd_buf 0 ph0 ph4 divck sairo_phbuf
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
* Static complementary data, so every sampler resolves the same way each cycle
Vdp src_dp 0 {vdd}
Rdp src_dp dp 200
Vdn src_dn 0 0
Rdn src_dn dn 200
Cdp dp 0 {cwire}
Cdn dn 0 {cwire}
xsa0 vdd 0 lane0 dp dn outp0 outn0 sairo_sa
xsa1 vdd 0 lane1 dp dn outp1 outn1 sairo_sa
xsa2 vdd 0 lane2 dp dn outp2 outn2 sairo_sa
xsa3 vdd 0 lane3 dp dn outp3 outn3 sairo_sa
xsa4 vdd 0 lane4 dp dn outp4 outn4 sairo_sa
xsa5 vdd 0 lane5 dp dn outp5 outn5 sairo_sa
xsa6 vdd 0 lane6 dp dn outp6 outn6 sairo_sa
xsa7 vdd 0 lane7 dp dn outp7 outn7 sairo_sa

* PRESCALER
* Held in reset, so the divider buffer drives its real clock gates while q stays static
xpre vdd 0 divck lo hi q qb sairo_prescaler
Cq q 0 {cwire}
Cqb qb 0 {cwire}

* PRESET
* The ring starts latched (ph_k = ph_k+4) with vr preset, or cold with vr and the bias at
* their disabled values. Both skip the operating point (uic), which did not converge under
* mismatch in either state (cold at tt, latched at ff), so every other node starts at zero.
.if (cold == 1)
.ic v(vbp)={vdd} v(xbias.follow)=0 v(xbias.res)=0
.ic v(xdco.vr)=0 v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)=0 v(ph6)=0 v(ph7)=0
.else
.ic v(xdco.vr)={vr} v(ph0)={vr} v(ph4)={vr} v(ph2)={vr} v(ph6)={vr} v(ph1)=0 v(ph5)=0 v(ph3)=0 v(ph7)=0
.endif

.csparam step={step}
.csparam tstop={tstop}
.csparam tsave={tsave}
.control
tran $&step $&tstop $&tsave $&step uic
set wr_singlescale
set wr_vecnames
wrdata phases.dat v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck) v(xdco.vr)
let ibuf = -i(Vbuf)
let idco = -i(Vdco)
meas tran ibuf_avg avg ibuf from=$&tsave to=$&tstop
meas tran idco_avg avg idco from=$&tsave to=$&tstop
echo ibuf_avg = $&ibuf_avg
echo idco_avg = $&idco_avg
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
