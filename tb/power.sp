power bench: every analog block at 4.0 GHz on its own supply branch
.include setup.inc
.include ../ip/sairo_dco.sp
.include ../ip/sairo_div.sp
.include ../ip/sairo_bbpd.sp

* SUPPLY BRANCHES
* Each block takes its supply from vdd through its own 0 V source, whose current is the block's.
Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vdco vdd vdd_dco 0
Vlane_buffers vdd vdd_lane_buffers 0
Vdiv vdd vdd_div 0 ; divider buffer, prescaler, counter and ripple counter
Vbbpd vdd vdd_bbpd 0
Vlane_samplers vdd vdd_lane_samplers 0 ; outside the IP
Vdrivers vdd vdd_drivers 0 ; reference driver and logic input gates, outside the IP

* LOGIC PINS
.include code_pins.sp

xk6 kpen6 code_pin on={floor(kp/64) - 2*floor(kp/128)}
xk5 kpen5 code_pin on={floor(kp/32) - 2*floor(kp/64)}
xk4 kpen4 code_pin on={floor(kp/16) - 2*floor(kp/32)}
xk3 kpen3 code_pin on={floor(kp/8) - 2*floor(kp/16)}
xk2 kpen2 code_pin on={floor(kp/4) - 2*floor(kp/8)}
xk1 kpen1 code_pin on={floor(kp/2) - 2*floor(kp/4)}
xk0 kpen0 code_pin on={kp - 2*floor(kp/2)}

* m is n[4:1] and sw is n[0].
xm3 m3 code_pin on={floor(n/16) - 2*floor(n/32)}
xm2 m2 code_pin on={floor(n/8) - 2*floor(n/16)}
xm1 m1 code_pin on={floor(n/4) - 2*floor(n/8)}
xm0 m0 code_pin on={floor(n/2) - 2*floor(n/4)}
xsw sw code_pin on={n - 2*floor(n/2)}

* In lock the sequencer runs its frequency checks back to back, so the ripple counter counts
* for 32 of every 37 cycles and is cleared for 3.
xen fc_en code_pin on=1
xclr fc_clr code_pin on=0
xrst div_rst code_pin on=0
xbiasen bias_en code_pin on=1

* REFERENCE
* 250 MHz through a kit-device driver. The flat vertices after each rise are breakpoints that
* hold the step at 1 ps or less while the detector's sampler meets its clock edge.
Vref src_ref 0 pwl(0 0 {tref} 0 {tref+20p} {vdd} {tref+22.5p} {vdd} {tref+25p} {vdd}
+ {tref+27.5p} {vdd} {tref+30p} {vdd} {tref+32.5p} {vdd} {tref+35p} {vdd}
+ {tref+2n} {vdd} {tref+2n+20p} 0 {tref+4n} 0) r={tref}
Xref vdd_drivers 0 src_ref ref sairo_drv
Cref ref 0 {cwire}

* BIAS AND DCO
xbias vdd_bias 0 bias_en vbp sairo_bias
xdco vdd_dco 0 vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 bbq bbqb kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LANE BUFFERS
xlane0 vdd_lane_buffers 0 ph0 ph4 lane0 sairo_phbuf
xlane1 vdd_lane_buffers 0 ph1 ph5 lane1 sairo_phbuf
xlane2 vdd_lane_buffers 0 ph2 ph6 lane2 sairo_phbuf
xlane3 vdd_lane_buffers 0 ph3 ph7 lane3 sairo_phbuf
xlane4 vdd_lane_buffers 0 ph4 ph0 lane4 sairo_phbuf
xlane5 vdd_lane_buffers 0 ph5 ph1 lane5 sairo_phbuf
xlane6 vdd_lane_buffers 0 ph6 ph2 lane6 sairo_phbuf
xlane7 vdd_lane_buffers 0 ph7 ph3 lane7 sairo_phbuf
Clane0 lane0 0 {cwire}
Clane1 lane1 0 {cwire}
Clane2 lane2 0 {cwire}
Clane3 lane3 0 {cwire}
Clane4 lane4 0 {cwire}
Clane5 lane5 0 {cwire}
Clane6 lane6 0 {cwire}
Clane7 lane7 0 {cwire}

* DIVIDER AND DETECTOR
xdiv vdd_div 0 ph0 ph4 m3 m2 m1 m0 sw fc_en fc_clr div_rst div divb
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sairo_div
xbbpd vdd_bbpd 0 ref div divb bbq bbqb bb sairo_bbpd
Ccnt9 cnt9 0 {cwire}
Ccnt8 cnt8 0 {cwire}
Ccnt7 cnt7 0 {cwire}
Ccnt6 cnt6 0 {cwire}
Ccnt5 cnt5 0 {cwire}
Ccnt4 cnt4 0 {cwire}
Ccnt3 cnt3 0 {cwire}
Ccnt2 cnt2 0 {cwire}
Ccnt1 cnt1 0 {cwire}
Ccnt0 cnt0 0 {cwire}

* DIVIDER CLOCK DRIVER
Xdivclk vdd_div 0 div divclk sairo_drv
Cdivclk divclk 0 {cwire}

* LOGIC INPUT GATES
Xgate_bb vdd_drivers 0 bb gate_bb sairo_drv
Xgate_div vdd_drivers 0 divclk gate_div sairo_drv
Cgate_bb gate_bb 0 {cwire}
Cgate_div gate_div 0 {cwire}

* LANE SAMPLERS
* Static complementary data, with odd lanes swapped so that both outputs of the lanes fall.
Vdp src_dp 0 {vdd}
Rdp src_dp dp 200
Vdn src_dn 0 0
Rdn src_dn dn 200
Cdp dp 0 {cwire}
Cdn dn 0 {cwire}
xsa0 vdd_lane_samplers 0 lane0 dp dn outp0 outn0 sairo_sa
xsa1 vdd_lane_samplers 0 lane1 dn dp outp1 outn1 sairo_sa
xsa2 vdd_lane_samplers 0 lane2 dp dn outp2 outn2 sairo_sa
xsa3 vdd_lane_samplers 0 lane3 dn dp outp3 outn3 sairo_sa
xsa4 vdd_lane_samplers 0 lane4 dp dn outp4 outn4 sairo_sa
xsa5 vdd_lane_samplers 0 lane5 dn dp outp5 outn5 sairo_sa
xsa6 vdd_lane_samplers 0 lane6 dp dn outp6 outn6 sairo_sa
xsa7 vdd_lane_samplers 0 lane7 dn dp outp7 outn7 sairo_sa

* PRESET
* The operating point does not converge with the divider in the deck, so the run starts from
* these nodes (uic). vbp comes from the bias's own operating point, and the bias settles
* within 0.5 ns. Every driver starts in the state of its low input.
.ic v(xdco.vr)={vr} v(vbp)={vbp}
+ v(ph0)={vr} v(ph5)={vr} v(ph6)={vr} v(ph7)={vr} v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0
+ v(xref.mid)={vdd} v(xgate_bb.mid)={vdd} v(xgate_div.mid)={vdd} v(xdivclk.mid)={vdd}

.save i(vdd) i(vbias) i(vdco) i(vlane_buffers) i(vdiv) i(vbbpd) i(vlane_samplers) i(vdrivers)
.save v(lane0) v(xdco.vr) v(ref) v(div) v(bbq) v(bb)
.csparam step={step}
.csparam tstop={tstop}
.control
tran $&step $&tstop 0 $&step uic
set wr_singlescale
set wr_vecnames
wrdata power.dat i(vdd) i(vbias) i(vdco) i(vlane_buffers) i(vdiv) i(vbbpd) i(vlane_samplers) i(vdrivers) v(lane0) v(xdco.vr) v(ref) v(div) v(bbq) v(bb)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
