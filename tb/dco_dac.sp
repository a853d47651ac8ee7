dco presets: sairo_idac currents of the base, all bands and the full integral code against vr
.include setup.inc

Vdd vdd 0 {vdd}
Vlo lo 0 0
xbias vdd 0 vdd vbp sairo_bias

* band 0 integral 0
xdac_base vdd 0 vbp lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo out_base sairo_idac
Vbase out_base vr 0

* band 63 integral 0
xdac_band vdd 0 vbp vdd vdd vdd vdd vdd vdd
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo out_band sairo_idac
Vband out_band vr 0

* band 0 integral 255
xdac_integ vdd 0 vbp lo lo lo lo lo lo
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd out_integ sairo_idac
Vinteg out_integ vr 0

Vvr vr 0 0.45

.control
dc Vvr 0.2 0.7 0.01
set wr_singlescale
set wr_vecnames
wrdata dac.dat i(Vbase) i(Vband) i(Vinteg)
* The bias point, which no vr moves, as a starting guess for the operating point of the DCO runs
let vbp0 = v(vbp)[0]
let follow0 = v(xbias.follow)[0]
let res0 = v(xbias.res)[0]
let set0 = v(xbias.set)[0]
echo bias_vbp = $&vbp0
echo bias_follow = $&follow0
echo bias_res = $&res0
echo bias_set = $&set0
echo tran_end = 1
.endc
.end
