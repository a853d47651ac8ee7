* LANE AND DIVIDER BUFFERS
* The nine buffers on ph0..ph7 as sairo_top and sairo_div place them. With whole = 1 every lane clocks a whole
* sairo_sa, and with whole = 0 only lane 0 does and lanes 1 to 7 carry lane_clock, as in the loop
* deck. The divider buffer clocks sairo_prescaler.
.include lane_clock.sp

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
* Static complementary data, so every sampler resolves the same way each cycle
Vdp src_dp 0 {vdd}
Rdp src_dp dp 200
Vdn src_dn 0 0
Rdn src_dn dn 200
xsa0 vdd 0 lane0 dp dn outp0 outn0 sairo_sa
.if (whole == 1)
xsa1 vdd 0 lane1 dp dn outp1 outn1 sairo_sa
xsa2 vdd 0 lane2 dp dn outp2 outn2 sairo_sa
xsa3 vdd 0 lane3 dp dn outp3 outn3 sairo_sa
xsa4 vdd 0 lane4 dp dn outp4 outn4 sairo_sa
xsa5 vdd 0 lane5 dp dn outp5 outn5 sairo_sa
xsa6 vdd 0 lane6 dp dn outp6 outn6 sairo_sa
xsa7 vdd 0 lane7 dp dn outp7 outn7 sairo_sa
.else
xsa1 vdd 0 lane1 lane_clock
xsa2 vdd 0 lane2 lane_clock
xsa3 vdd 0 lane3 lane_clock
xsa4 vdd 0 lane4 lane_clock
xsa5 vdd 0 lane5 lane_clock
xsa6 vdd 0 lane6 lane_clock
xsa7 vdd 0 lane7 lane_clock
.endif

* PRESCALER
* Held in reset, so the divider buffer drives its real clock gates while q stays static.
Vpre_rst src_pre_rst 0 {vdd}
Rpre_rst src_pre_rst pre_rst 200
Vpre_mc src_pre_mc 0 0
Rpre_mc src_pre_mc pre_mc 200
xpre vdd 0 divck pre_mc pre_rst q qb sairo_prescaler
Cq q 0 {cwire}
Cqb qb 0 {cwire}
