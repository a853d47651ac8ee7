fcount bench
.include setup.inc
.include ../ip/sairo_div.sp

* Run values from setup.inc: freq (Hz), vlo and vhi (ring swing, V), start_clear_off, first_rise,
* first_fall, clear_on, clear_off, en_rise and en_fall (source edges of en and clr, s), tstop and
* tmax (largest step, s).
.param period={1/freq}
.param edge=25p

* SUPPLY
Vdd vdd 0 {vdd}

* RING PHASES
Vp sp 0 pulse({vlo} {vhi} {period/4} {edge} {edge} {period/2-edge} {period})
Bn sn 0 v = vlo + vhi - v(sp)
Rp sp inp 200
Rn sn inn 200

* MODULUS BITS FOR N = 16
* q is then a plain half of the input.
Vm3 sm3 0 {vdd}
Rm3 sm3 m3 200
Vm2 sm2 0 0
Rm2 sm2 m2 200
Vm1 sm1 0 0
Rm1 sm1 m1 200
Vm0 sm0 0 0
Rm0 sm0 m0 200
Vsw ssw 0 0
Rsw ssw sw 200

* CLEAR, FIRST COUNT, CLEAR, WINDOW
* The counter has no reset, so clr is held from the start as the sequencer holds fc_clr.
* en and clr change at falling input crossings, away from the rising ones that move q.
Ven sen 0 pwl(0 0 {first_rise} 0 {first_rise+edge} {vdd} {first_fall} {vdd} {first_fall+edge} 0
+ {en_rise} 0 {en_rise+edge} {vdd} {en_fall} {vdd} {en_fall+edge} 0)
Ren sen en 200
Vclr sclr 0 pwl(0 {vdd} {start_clear_off} {vdd} {start_clear_off+edge} 0
+ {clear_on} 0 {clear_on+edge} {vdd} {clear_off} {vdd} {clear_off+edge} 0)
Rclr sclr clr 200

* RESET LOW THROUGH TWO KIT INVERTERS
Vrst srst 0 0
Nrstn1 rstd srst 0 0 nmos_lvt l=20n nfin=1
Nrstp1 rstd srst vdd vdd pmos_lvt l=20n nfin=1
Nrstn2 rst rstd 0 0 nmos_lvt l=20n nfin=1
Nrstp2 rst rstd vdd vdd pmos_lvt l=20n nfin=1
Crstd rstd 0 {cwire}
Crst rst 0 {cwire + 1e-15*cscale}

* DIVIDER
Xdiv vdd 0 inp inn m3 m2 m1 m0 sw en clr rst div divb
+ cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sairo_div

* LOADS
Cdiv div 0 0.3f
Cdivb divb 0 0.3f

.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 0.5p $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata fcount.dat v(xdiv.q) v(en) v(clr) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
