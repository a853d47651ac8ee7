.subckt sairo_top vdd vss ref bias_en
+ kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0
+ m3 m2 m1 m0 sw fc_en fc_clr div_rst
+ bb divclk cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ lane0 lane1 lane2 lane3 lane4 lane5 lane6 lane7

* BIAS AND DCO
xbias vdd vss bias_en vbp sairo_bias
xdco vdd vss vbp band5 band4 band3 band2 band1 band0
+ ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7 ith6 ith5 ith4 ith3 ith2 ith1 ith0
+ ibin3 ibin2 ibin1 ibin0 bbq bbqb kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco

* LANE BUFFERS
xlane0 vdd vss ph0 ph4 lane0 sairo_phbuf
xlane1 vdd vss ph1 ph5 lane1 sairo_phbuf
xlane2 vdd vss ph2 ph6 lane2 sairo_phbuf
xlane3 vdd vss ph3 ph7 lane3 sairo_phbuf
xlane4 vdd vss ph4 ph0 lane4 sairo_phbuf
xlane5 vdd vss ph5 ph1 lane5 sairo_phbuf
xlane6 vdd vss ph6 ph2 lane6 sairo_phbuf
xlane7 vdd vss ph7 ph3 lane7 sairo_phbuf

* DIVIDER AND DETECTOR
xdiv vdd vss ph0 ph4 m3 m2 m1 m0 sw fc_en fc_clr div_rst div divb cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sairo_div
xbbpd vdd vss ref div divb bbq bbqb bb sairo_bbpd

* LOGIC CLOCK
* The logic's missing-reference detector and its lock gate run on the divider output.
Xdivclk vdd vss div divclk sairo_drv
Cw0 divclk vss {cwire}
.ends sairo_top
