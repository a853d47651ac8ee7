divider reset bench
.include setup.inc

* Run values from setup.inc: freq (Hz), vlo and vhi (ring swing, V), m3 m2 m1 m0 sw (modulus
* bits), rel0 to rel7 and ast0 to ast7 (source edges of rst, s), tstop and tmax (largest step, s).
.param period={1/freq}
.param edge=25p

* SUPPLY
Vdd vdd 0 {vdd}

* RING PHASES
* Trapezoids at the ring's own levels through 200 ohm. inn is the exact complement of inp, so
* the two cross in the middle of every edge.
Vp sp 0 pulse({vlo} {vhi} {period/4} {edge} {edge} {period/2-edge} {period})
Bn sn 0 v = vlo + vhi - v(sp)
Rp sp inp 200
Rn sn inn 200

* MODULUS BITS
Vm3 sm3 0 {vdd*m3}
Rm3 sm3 m3 200
Vm2 sm2 0 {vdd*m2}
Rm2 sm2 m2 200
Vm1 sm1 0 {vdd*m1}
Rm1 sm1 m1 200
Vm0 sm0 0 {vdd*m0}
Rm0 sm0 m0 200
Vsw ssw 0 {vdd*sw}
Rsw ssw sw 200

* RESET THROUGH TWO KIT INVERTERS
* Held from power-up, then released and asserted again eight times. The route from the logic's
* driver gives a 26 ps fall and a 32 ps rise at tt.
Vrst srst 0 pwl(0 {vdd}
+ {rel0} {vdd} {rel0+edge} 0 {ast0} 0 {ast0+edge} {vdd}
+ {rel1} {vdd} {rel1+edge} 0 {ast1} 0 {ast1+edge} {vdd}
+ {rel2} {vdd} {rel2+edge} 0 {ast2} 0 {ast2+edge} {vdd}
+ {rel3} {vdd} {rel3+edge} 0 {ast3} 0 {ast3+edge} {vdd}
+ {rel4} {vdd} {rel4+edge} 0 {ast4} 0 {ast4+edge} {vdd}
+ {rel5} {vdd} {rel5+edge} 0 {ast5} 0 {ast5+edge} {vdd}
+ {rel6} {vdd} {rel6+edge} 0 {ast6} 0 {ast6+edge} {vdd}
+ {rel7} {vdd} {rel7+edge} 0 {ast7} 0 {ast7+edge} {vdd})
Nrstn1 rstd srst 0 0 nmos_lvt l=20n nfin=1
Nrstp1 rstd srst vdd vdd pmos_lvt l=20n nfin=1
Nrstn2 rst rstd 0 0 nmos_lvt l=20n nfin=1
Nrstp2 rst rstd vdd vdd pmos_lvt l=20n nfin=1
Crstd rstd 0 {cwire}
Crst rst 0 {cwire + 1e-15*cscale}

* DIVIDER
* Buffer, prescaler and counter of sairo_div. fcount sits in clear here and only loads q, so
* the two gates of its clock input stand in for it, because the whole counter would more
* than double the cost of every time step.
Xbuf vdd 0 inp inn ck sairo_phbuf
Xpre vdd 0 ck mc rst q qb sairo_prescaler
Xcnt vdd 0 q m3 m2 m1 m0 sw rst mc div divb sairo_counter
Nfcn fct q 0 0 nmos_lvt l=20n nfin=1
Nfcp fct q vdd vdd pmos_lvt l=20n nfin=1
Cfct fct 0 {cwire}
Cck ck 0 {cwire}
Cmc mc 0 {cwire}
Cq q 0 {cwire}
Cqb qb 0 {cwire}

* LOADS
* sampler inputs of the BBPD, and the divider clock driver of sairo_top
Cdiv div 0 0.3f
Cdivb divb 0 0.3f
Xdivclk vdd 0 div divclk sairo_drv
Cdivclk divclk 0 {cwire}

* The floating nodes of the TSPC stages defeat the operating point, so the run starts from
* zero node voltages as at power-up.
.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 0.5p $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata reset.dat v(inp) v(inn) v(ck) v(q) v(div) v(rst)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
