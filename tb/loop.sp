SAIRO whole loop
.include setup.inc
.include ../ip/sairo_dco.sp
.include ../ip/sairo_bbpd.sp
.include ../ip/sairo_div.sp
.include ../ip/sairo_top.sp
.include lane_clock.sp

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
* Vref, written for each run, drives sref. Its first edge loads the straps, and each later
* edge carries flat vertices that hold the step at the detector's clock edge.
.include reference.inc
* The reference reaches the detector through a kit-device driver. A source behind 200 ohm
* left ref with a sub-picosecond time constant, where the ff offset runs stopped.
Xref vdd 0 sref ref sairo_drv
Cref ref 0 {cwire}
Vrst srst 0 pwl(0 0 {reset_time} 0 {reset_time+20p} {vdd})
Rrst srst rstn 200

* ANALOG
Xtop vdd 0 ref bias_en
+ kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0
+ m3 m2 m1 m0 sw fc_en fc_clr div_rst
+ bb divclk cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7 sairo_top

* LANE SAMPLERS
* Lane 0, where the spur is read, clocks a whole sampler with static data behind 200 ohm.
Xsa0 vdd 0 lane0 sa0_inp sa0_inn sa0_outp sa0_outn sairo_sa
Vsa0_inp sa0_hi 0 {vdd}
Rsa0_inp sa0_hi sa0_inp 200
Vsa0_inn sa0_lo 0 0
Rsa0_inn sa0_lo sa0_inn 200
* The other lanes carry the sampler's clock-input devices alone, to hold the run's CPU.
Xsa1 vdd 0 lane1 lane_clock
Xsa2 vdd 0 lane2 lane_clock
Xsa3 vdd 0 lane3 lane_clock
Xsa4 vdd 0 lane4 lane_clock
Xsa5 vdd 0 lane5 lane_clock
Xsa6 vdd 0 lane6 lane_clock
Xsa7 vdd 0 lane7 lane_clock
Clane0 lane0 0 {cwire}
Clane1 lane1 0 {cwire}
Clane2 lane2 0 {cwire}
Clane3 lane3 0 {cwire}
Clane4 lane4 0 {cwire}
Clane5 lane5 0 {cwire}
Clane6 lane6 0 {cwire}
Clane7 lane7 0 {cwire}

* LOGIC INPUT GATES
* The logic sees the reference, bb and the divider clock as a logic input loads them.
Xgate_ref vdd 0 ref gate_ref sairo_drv
Cgate_ref gate_ref 0 {cwire}
Xgate_bb vdd 0 bb gate_bb sairo_drv
Cgate_bb gate_bb 0 {cwire}
Xgate_div vdd 0 divclk gate_div sairo_drv
Cgate_div gate_div 0 {cwire}

* STRAPS
* Each strap bit is a source at vdd or 0, taken LSB first from the strap values of the run.
Vsband0 sband0 0 {vdd*(floor(strap_band/1)-2*floor(strap_band/2))}
Vsband1 sband1 0 {vdd*(floor(strap_band/2)-2*floor(strap_band/4))}
Vsband2 sband2 0 {vdd*(floor(strap_band/4)-2*floor(strap_band/8))}
Vsband3 sband3 0 {vdd*(floor(strap_band/8)-2*floor(strap_band/16))}
Vsband4 sband4 0 {vdd*(floor(strap_band/16)-2*floor(strap_band/32))}
Vsband5 sband5 0 {vdd*(floor(strap_band/32)-2*floor(strap_band/64))}
Vsinteg0 sinteg0 0 {vdd*(floor(strap_integ/1)-2*floor(strap_integ/2))}
Vsinteg1 sinteg1 0 {vdd*(floor(strap_integ/2)-2*floor(strap_integ/4))}
Vsinteg2 sinteg2 0 {vdd*(floor(strap_integ/4)-2*floor(strap_integ/8))}
Vsinteg3 sinteg3 0 {vdd*(floor(strap_integ/8)-2*floor(strap_integ/16))}
Vsinteg4 sinteg4 0 {vdd*(floor(strap_integ/16)-2*floor(strap_integ/32))}
Vsinteg5 sinteg5 0 {vdd*(floor(strap_integ/32)-2*floor(strap_integ/64))}
Vsinteg6 sinteg6 0 {vdd*(floor(strap_integ/64)-2*floor(strap_integ/128))}
Vsinteg7 sinteg7 0 {vdd*(floor(strap_integ/128)-2*floor(strap_integ/256))}
Vskp0 skp0 0 {vdd*(floor(strap_kp/1)-2*floor(strap_kp/2))}
Vskp1 skp1 0 {vdd*(floor(strap_kp/2)-2*floor(strap_kp/4))}
Vskp2 skp2 0 {vdd*(floor(strap_kp/4)-2*floor(strap_kp/8))}
Vskp3 skp3 0 {vdd*(floor(strap_kp/8)-2*floor(strap_kp/16))}
Vskp4 skp4 0 {vdd*(floor(strap_kp/16)-2*floor(strap_kp/32))}
Vskp5 skp5 0 {vdd*(floor(strap_kp/32)-2*floor(strap_kp/64))}
Vskp6 skp6 0 {vdd*(floor(strap_kp/64)-2*floor(strap_kp/128))}
Vski0 ski0 0 {vdd*(floor(strap_ki/1)-2*floor(strap_ki/2))}
Vski1 ski1 0 {vdd*(floor(strap_ki/2)-2*floor(strap_ki/4))}
Vski2 ski2 0 {vdd*(floor(strap_ki/4)-2*floor(strap_ki/8))}
Vski3 ski3 0 {vdd*(floor(strap_ki/8)-2*floor(strap_ki/16))}
Vski4 ski4 0 {vdd*(floor(strap_ki/16)-2*floor(strap_ki/32))}
Vski5 ski5 0 {vdd*(floor(strap_ki/32)-2*floor(strap_ki/64))}
Vski6 ski6 0 {vdd*(floor(strap_ki/64)-2*floor(strap_ki/128))}
Vski7 ski7 0 {vdd*(floor(strap_ki/128)-2*floor(strap_ki/256))}
Vski8 ski8 0 {vdd*(floor(strap_ki/256)-2*floor(strap_ki/512))}
Vski9 ski9 0 {vdd*(floor(strap_ki/512)-2*floor(strap_ki/1024))}
Vsmode0 smode0 0 {vdd*(floor(strap_mode/1)-2*floor(strap_mode/2))}
Vsmode1 smode1 0 {vdd*(floor(strap_mode/2)-2*floor(strap_mode/4))}
Vsn0 sn0 0 {vdd*(floor(strap_n/1)-2*floor(strap_n/2))}
Vsn1 sn1 0 {vdd*(floor(strap_n/2)-2*floor(strap_n/4))}
Vsn2 sn2 0 {vdd*(floor(strap_n/4)-2*floor(strap_n/8))}
Vsn3 sn3 0 {vdd*(floor(strap_n/8)-2*floor(strap_n/16))}
Vsn4 sn4 0 {vdd*(floor(strap_n/16)-2*floor(strap_n/32))}
* strap_skip starts acquisition from the straps at reset release.
Vsskip sskip 0 {vdd*strap_skip}

* PIN DRIVERS
* Every logic output that is a pin of sairo_top reaches it through a kit-device driver.
Xdrv_kpen0 vdd 0 logic_kpen0 kpen0 sairo_drv
Ckpen0 kpen0 0 {cwire}
Xdrv_kpen1 vdd 0 logic_kpen1 kpen1 sairo_drv
Ckpen1 kpen1 0 {cwire}
Xdrv_kpen2 vdd 0 logic_kpen2 kpen2 sairo_drv
Ckpen2 kpen2 0 {cwire}
Xdrv_kpen3 vdd 0 logic_kpen3 kpen3 sairo_drv
Ckpen3 kpen3 0 {cwire}
Xdrv_kpen4 vdd 0 logic_kpen4 kpen4 sairo_drv
Ckpen4 kpen4 0 {cwire}
Xdrv_kpen5 vdd 0 logic_kpen5 kpen5 sairo_drv
Ckpen5 kpen5 0 {cwire}
Xdrv_kpen6 vdd 0 logic_kpen6 kpen6 sairo_drv
Ckpen6 kpen6 0 {cwire}
Xdrv_band0 vdd 0 logic_band0 band0 sairo_drv
Cband0 band0 0 {cwire}
Xdrv_band1 vdd 0 logic_band1 band1 sairo_drv
Cband1 band1 0 {cwire}
Xdrv_band2 vdd 0 logic_band2 band2 sairo_drv
Cband2 band2 0 {cwire}
Xdrv_band3 vdd 0 logic_band3 band3 sairo_drv
Cband3 band3 0 {cwire}
Xdrv_band4 vdd 0 logic_band4 band4 sairo_drv
Cband4 band4 0 {cwire}
Xdrv_band5 vdd 0 logic_band5 band5 sairo_drv
Cband5 band5 0 {cwire}
Xdrv_ith0 vdd 0 logic_ith0 ith0 sairo_drv
Cith0 ith0 0 {cwire}
Xdrv_ith1 vdd 0 logic_ith1 ith1 sairo_drv
Cith1 ith1 0 {cwire}
Xdrv_ith2 vdd 0 logic_ith2 ith2 sairo_drv
Cith2 ith2 0 {cwire}
Xdrv_ith3 vdd 0 logic_ith3 ith3 sairo_drv
Cith3 ith3 0 {cwire}
Xdrv_ith4 vdd 0 logic_ith4 ith4 sairo_drv
Cith4 ith4 0 {cwire}
Xdrv_ith5 vdd 0 logic_ith5 ith5 sairo_drv
Cith5 ith5 0 {cwire}
Xdrv_ith6 vdd 0 logic_ith6 ith6 sairo_drv
Cith6 ith6 0 {cwire}
Xdrv_ith7 vdd 0 logic_ith7 ith7 sairo_drv
Cith7 ith7 0 {cwire}
Xdrv_ith8 vdd 0 logic_ith8 ith8 sairo_drv
Cith8 ith8 0 {cwire}
Xdrv_ith9 vdd 0 logic_ith9 ith9 sairo_drv
Cith9 ith9 0 {cwire}
Xdrv_ith10 vdd 0 logic_ith10 ith10 sairo_drv
Cith10 ith10 0 {cwire}
Xdrv_ith11 vdd 0 logic_ith11 ith11 sairo_drv
Cith11 ith11 0 {cwire}
Xdrv_ith12 vdd 0 logic_ith12 ith12 sairo_drv
Cith12 ith12 0 {cwire}
Xdrv_ith13 vdd 0 logic_ith13 ith13 sairo_drv
Cith13 ith13 0 {cwire}
Xdrv_ith14 vdd 0 logic_ith14 ith14 sairo_drv
Cith14 ith14 0 {cwire}
Xdrv_ibin0 vdd 0 logic_ibin0 ibin0 sairo_drv
Cibin0 ibin0 0 {cwire}
Xdrv_ibin1 vdd 0 logic_ibin1 ibin1 sairo_drv
Cibin1 ibin1 0 {cwire}
Xdrv_ibin2 vdd 0 logic_ibin2 ibin2 sairo_drv
Cibin2 ibin2 0 {cwire}
Xdrv_ibin3 vdd 0 logic_ibin3 ibin3 sairo_drv
Cibin3 ibin3 0 {cwire}
Xdrv_m0 vdd 0 logic_m0 m0 sairo_drv
Cm0 m0 0 {cwire}
Xdrv_m1 vdd 0 logic_m1 m1 sairo_drv
Cm1 m1 0 {cwire}
Xdrv_m2 vdd 0 logic_m2 m2 sairo_drv
Cm2 m2 0 {cwire}
Xdrv_m3 vdd 0 logic_m3 m3 sairo_drv
Cm3 m3 0 {cwire}
Xdrv_sw vdd 0 logic_sw sw sairo_drv
Csw sw 0 {cwire}
Xdrv_fc_en vdd 0 logic_fc_en fc_en sairo_drv
Cfc_en fc_en 0 {cwire}
Xdrv_fc_clr vdd 0 logic_fc_clr fc_clr sairo_drv
Cfc_clr fc_clr 0 {cwire}
Xdrv_bias_en vdd 0 logic_bias_en bias_en sairo_drv
Cbias_en bias_en 0 {cwire}
Xdrv_div_rst vdd 0 logic_div_rst div_rst sairo_drv
Cdiv_rst div_rst 0 {cwire}

* LOGIC
* Every XSPICE delay is set here, since each defaults to 1 ns. The logic's outputs move a
* flop's clock-to-output (30 ps) after its clock, which keeps them beyond the largest time
* step: at 1 ps the solver met "XSPICE time is behind vtime" at reference edges.
* The input delay is kept off the 2.5 ps step grid, and no small multiple of it lies on
* the grid. At 5 ps an input event landed within rounding of a reference breakpoint at
* ff, where ngspice found no step, and 1 ps comes back to the grid after five delays.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.37e-12 fall_delay=1.37e-12)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20p t_fall=20p)
* The run's logic model, d_cosim on the library that 'make cosim' builds
.include logic.inc
* din and dout are LSB first on the bridges. d_cosim takes both vectors MSB first.
Ain [gate_ref rstn gate_bb
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
+ sband0 sband1 sband2 sband3 sband4 sband5
+ sinteg0 sinteg1 sinteg2 sinteg3 sinteg4 sinteg5 sinteg6 sinteg7
+ skp0 skp1 skp2 skp3 skp4 skp5 skp6
+ ski0 ski1 ski2 ski3 ski4 ski5 ski6 ski7 ski8 ski9
+ smode0 smode1 sn0 sn1 sn2 sn3 sn4 gate_div sskip]
+ [dclk drst dbb
+ dcnt0 dcnt1 dcnt2 dcnt3 dcnt4 dcnt5 dcnt6 dcnt7 dcnt8 dcnt9
+ dsband0 dsband1 dsband2 dsband3 dsband4 dsband5
+ dsinteg0 dsinteg1 dsinteg2 dsinteg3 dsinteg4 dsinteg5 dsinteg6 dsinteg7
+ dskp0 dskp1 dskp2 dskp3 dskp4 dskp5 dskp6
+ dski0 dski1 dski2 dski3 dski4 dski5 dski6 dski7 dski8 dski9
+ dsmode0 dsmode1 dsn0 dsn1 dsn2 dsn3 dsn4 ddivclk dskip] logic_in
Alogic [dskip ddivclk dsn4 dsn3 dsn2 dsn1 dsn0 dsmode1 dsmode0
+ dski9 dski8 dski7 dski6 dski5 dski4 dski3 dski2 dski1 dski0
+ dskp6 dskp5 dskp4 dskp3 dskp2 dskp1 dskp0
+ dsinteg7 dsinteg6 dsinteg5 dsinteg4 dsinteg3 dsinteg2 dsinteg1 dsinteg0
+ dsband5 dsband4 dsband3 dsband2 dsband1 dsband0
+ dcnt9 dcnt8 dcnt7 dcnt6 dcnt5 dcnt4 dcnt3 dcnt2 dcnt1 dcnt0 dbb drst dclk]
+ [doword7 doword6 doword5 doword4 doword3 doword2 doword1 doword0 dolock ddiv_rst dogear
+ doki9 doki8 doki7 doki6 doki5 doki4 doki3 doki2 doki1 doki0
+ dbias_en dfc_clr dfc_en dsw dm3 dm2 dm1 dm0 dibin3 dibin2 dibin1 dibin0
+ dith14 dith13 dith12 dith11 dith10 dith9 dith8 dith7 dith6 dith5 dith4 dith3 dith2 dith1 dith0
+ dband5 dband4 dband3 dband2 dband1 dband0
+ dkpen6 dkpen5 dkpen4 dkpen3 dkpen2 dkpen1 dkpen0] logic
Aout [dkpen0 dkpen1 dkpen2 dkpen3 dkpen4 dkpen5 dkpen6
+ dband0 dband1 dband2 dband3 dband4 dband5
+ dith0 dith1 dith2 dith3 dith4 dith5 dith6 dith7 dith8 dith9 dith10 dith11 dith12 dith13 dith14
+ dibin0 dibin1 dibin2 dibin3 dm0 dm1 dm2 dm3 dsw dfc_en dfc_clr dbias_en
+ doki0 doki1 doki2 doki3 doki4 doki5 doki6 doki7 doki8 doki9
+ dogear ddiv_rst dolock doword0 doword1 doword2 doword3 doword4 doword5 doword6 doword7]
+ [logic_kpen0 logic_kpen1 logic_kpen2 logic_kpen3 logic_kpen4 logic_kpen5 logic_kpen6
+ logic_band0 logic_band1 logic_band2 logic_band3 logic_band4 logic_band5
+ logic_ith0 logic_ith1 logic_ith2 logic_ith3 logic_ith4 logic_ith5 logic_ith6 logic_ith7
+ logic_ith8 logic_ith9 logic_ith10 logic_ith11 logic_ith12 logic_ith13 logic_ith14
+ logic_ibin0 logic_ibin1 logic_ibin2 logic_ibin3 logic_m0 logic_m1 logic_m2 logic_m3
+ logic_sw logic_fc_en logic_fc_clr logic_bias_en
+ oki0 oki1 oki2 oki3 oki4 oki5 oki6 oki7 oki8 oki9
+ ogear logic_div_rst olock oword0 oword1 oword2 oword3 oword4 oword5 oword6 oword7] logic_out

* OBSERVED OUTPUTS
Coki0 oki0 0 1f
Coki1 oki1 0 1f
Coki2 oki2 0 1f
Coki3 oki3 0 1f
Coki4 oki4 0 1f
Coki5 oki5 0 1f
Coki6 oki6 0 1f
Coki7 oki7 0 1f
Coki8 oki8 0 1f
Coki9 oki9 0 1f
Cogear ogear 0 1f
Colock olock 0 1f
Coword0 oword0 0 1f
Coword1 oword1 0 1f
Coword2 oword2 0 1f
Coword3 oword3 0 1f
Coword4 oword4 0 1f
Coword5 oword5 0 1f
Coword6 oword6 0 1f
Coword7 oword7 0 1f

* PRESETS
* The ring runs from its settled control voltage with half of its phases high, and the bias
* starts settled. Every driver input starts low, so each driver starts in that state. From
* all nodes at zero the drivers pulsed their outputs, gate_ref clocked the logic at 1 ps, and
* at ff the solver failed at the first real clock edge.
.ic v(xtop.xdco.vr)={vr} v(xtop.vbp)={vbp}
+ v(xtop.ph0)={vr} v(xtop.ph5)={vr} v(xtop.ph6)={vr} v(xtop.ph7)={vr}
+ v(xtop.ph1)=0 v(xtop.ph2)=0 v(xtop.ph3)=0 v(xtop.ph4)=0
+ v(xref.mid)={vdd} v(xgate_ref.mid)={vdd} v(xgate_bb.mid)={vdd} v(xgate_div.mid)={vdd}
+ v(xtop.xdivclk.mid)={vdd}
+ v(xdrv_kpen0.mid)={vdd} v(xdrv_kpen1.mid)={vdd} v(xdrv_kpen2.mid)={vdd} v(xdrv_kpen3.mid)={vdd}
+ v(xdrv_kpen4.mid)={vdd} v(xdrv_kpen5.mid)={vdd} v(xdrv_kpen6.mid)={vdd} v(xdrv_band0.mid)={vdd}
+ v(xdrv_band1.mid)={vdd} v(xdrv_band2.mid)={vdd} v(xdrv_band3.mid)={vdd} v(xdrv_band4.mid)={vdd}
+ v(xdrv_band5.mid)={vdd} v(xdrv_ith0.mid)={vdd} v(xdrv_ith1.mid)={vdd} v(xdrv_ith2.mid)={vdd}
+ v(xdrv_ith3.mid)={vdd} v(xdrv_ith4.mid)={vdd} v(xdrv_ith5.mid)={vdd} v(xdrv_ith6.mid)={vdd}
+ v(xdrv_ith7.mid)={vdd} v(xdrv_ith8.mid)={vdd} v(xdrv_ith9.mid)={vdd} v(xdrv_ith10.mid)={vdd}
+ v(xdrv_ith11.mid)={vdd} v(xdrv_ith12.mid)={vdd} v(xdrv_ith13.mid)={vdd} v(xdrv_ith14.mid)={vdd}
+ v(xdrv_ibin0.mid)={vdd} v(xdrv_ibin1.mid)={vdd} v(xdrv_ibin2.mid)={vdd} v(xdrv_ibin3.mid)={vdd}
+ v(xdrv_m0.mid)={vdd} v(xdrv_m1.mid)={vdd} v(xdrv_m2.mid)={vdd} v(xdrv_m3.mid)={vdd}
+ v(xdrv_sw.mid)={vdd} v(xdrv_fc_en.mid)={vdd} v(xdrv_fc_clr.mid)={vdd} v(xdrv_bias_en.mid)={vdd}
+ v(xdrv_div_rst.mid)={vdd}

.csparam tstep={tstep}
.csparam tstop={tstop}
.control
listing e
tran $&tstep $&tstop 0 $&tstep uic
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref) v(xtop.div) v(xtop.bbq) v(bb) v(lane0) v(xtop.xdco.vr) v(ogear) v(olock) v(div_rst) v(kpen6) v(kpen5) v(kpen4) v(kpen3) v(kpen2) v(kpen1) v(kpen0) v(oki9) v(oki8) v(oki7) v(oki6) v(oki5) v(oki4) v(oki3) v(oki2) v(oki1) v(oki0) v(oword7) v(oword6) v(oword5) v(oword4) v(oword3) v(oword2) v(oword1) v(oword0) v(band5) v(band4) v(band3) v(band2) v(band1) v(band0) v(ith14) v(ith13) v(ith12) v(ith11) v(ith10) v(ith9) v(ith8) v(ith7) v(ith6) v(ith5) v(ith4) v(ith3) v(ith2) v(ith1) v(ith0) v(ibin3) v(ibin2) v(ibin1) v(ibin0)
rusage trantime
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
