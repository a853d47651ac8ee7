bbpd bench, divider from sairo_counter
.include setup.inc
.include ../ip/sairo_bbpd.sp

* Run values from setup.inc: ref0 to ref3 (reference edges, s), tstop and tmax (largest step, s).
.param period=4n
.param edge=20p
.param flat=2.5p
.param ref_shift=1.37p

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* Four cycles, each starting at ref0 to ref3 with the edge written from 0 to 100 %. The six flat
* vertices after each rising edge are breakpoints, which hold the time step at 1 ps or less while
* the sampler's clock edge passes. At ff a whole 2.5 ps step that landed on that edge made Newton
* diverge in the StrongARM, and every shorter retry of ngspice started from the diverged point.
* The falling edge, which clocks the retiming flop, has the same vertices, because a tt run at
* 2.5 ps stopped on it in the same way.
* The falling edges start a little after the half period (ref_shift), where no run of
* equal 2.5 ps steps from another vertex can end. A time point reached by adding steps can land a
* rounding unit short of a vertex, and ngspice then drops that vertex and every later one of the
* source as breakpoints (ss_cold, falling edge of the fourth cycle).
Vref sref 0 pwl(0 0
+ {ref0} 0 {ref0+edge} {vdd} {ref0+edge+1*flat} {vdd} {ref0+edge+2*flat} {vdd} {ref0+edge+3*flat} {vdd}
+ {ref0+edge+4*flat} {vdd} {ref0+edge+5*flat} {vdd} {ref0+edge+6*flat} {vdd} {ref0+period/2+ref_shift} {vdd} {ref0+period/2+ref_shift+edge} 0
+ {ref0+period/2+ref_shift+edge+1*flat} 0 {ref0+period/2+ref_shift+edge+2*flat} 0 {ref0+period/2+ref_shift+edge+3*flat} 0 {ref0+period/2+ref_shift+edge+4*flat} 0 {ref0+period/2+ref_shift+edge+5*flat} 0 {ref0+period/2+ref_shift+edge+6*flat} 0
+ {ref1} 0 {ref1+edge} {vdd} {ref1+edge+1*flat} {vdd} {ref1+edge+2*flat} {vdd} {ref1+edge+3*flat} {vdd}
+ {ref1+edge+4*flat} {vdd} {ref1+edge+5*flat} {vdd} {ref1+edge+6*flat} {vdd} {ref1+period/2+ref_shift} {vdd} {ref1+period/2+ref_shift+edge} 0
+ {ref1+period/2+ref_shift+edge+1*flat} 0 {ref1+period/2+ref_shift+edge+2*flat} 0 {ref1+period/2+ref_shift+edge+3*flat} 0 {ref1+period/2+ref_shift+edge+4*flat} 0 {ref1+period/2+ref_shift+edge+5*flat} 0 {ref1+period/2+ref_shift+edge+6*flat} 0
+ {ref2} 0 {ref2+edge} {vdd} {ref2+edge+1*flat} {vdd} {ref2+edge+2*flat} {vdd} {ref2+edge+3*flat} {vdd}
+ {ref2+edge+4*flat} {vdd} {ref2+edge+5*flat} {vdd} {ref2+edge+6*flat} {vdd} {ref2+period/2+ref_shift} {vdd} {ref2+period/2+ref_shift+edge} 0
+ {ref2+period/2+ref_shift+edge+1*flat} 0 {ref2+period/2+ref_shift+edge+2*flat} 0 {ref2+period/2+ref_shift+edge+3*flat} 0 {ref2+period/2+ref_shift+edge+4*flat} 0 {ref2+period/2+ref_shift+edge+5*flat} 0 {ref2+period/2+ref_shift+edge+6*flat} 0
+ {ref3} 0 {ref3+edge} {vdd} {ref3+edge+1*flat} {vdd} {ref3+edge+2*flat} {vdd} {ref3+edge+3*flat} {vdd}
+ {ref3+edge+4*flat} {vdd} {ref3+edge+5*flat} {vdd} {ref3+edge+6*flat} {vdd} {ref3+period/2+ref_shift} {vdd} {ref3+period/2+ref_shift+edge} 0
+ {ref3+period/2+ref_shift+edge+1*flat} 0 {ref3+period/2+ref_shift+edge+2*flat} 0 {ref3+period/2+ref_shift+edge+3*flat} 0 {ref3+period/2+ref_shift+edge+4*flat} 0 {ref3+period/2+ref_shift+edge+5*flat} 0 {ref3+period/2+ref_shift+edge+6*flat} 0)
Xref vdd 0 sref ref sairo_drv
Cref ref 0 {cwire}

* DETECTOR
Xbbpd vdd 0 ref div divb bbq bbqb bb sairo_bbpd
Cq bbq 0 2f
Cqb bbqb 0 2f

* LOGIC INPUT GATES
Xgate_ref vdd 0 ref gate_ref sairo_drv
Cgate_ref gate_ref 0 {cwire}
Xgate_bb vdd 0 bb gate_bb sairo_drv
Cgate_bb gate_bb 0 {cwire}

* DIVIDER CLOCK DRIVER
* as sairo_top places it on div
Xdivclk vdd 0 div divclk sairo_drv
Cdivclk divclk 0 {cwire}

* COUNTER
* M = 8 from a 2 GHz clock through a kit-device driver gives div and divb every 4 ns.
Vck sck 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
Xck vdd 0 sck ck sairo_drv
Cck ck 0 {cwire}
Xcnt vdd 0 ck vdd 0 0 0 0 0 mc div divb sairo_counter

* The TSPC stages have floating nodes, so the run starts from zero as at power-up.
* DRIVERS START WITH THEIR INPUTS LOW
.ic v(xref.mid)={vdd} v(xgate_ref.mid)={vdd} v(xgate_bb.mid)={vdd} v(xdivclk.mid)={vdd} v(xck.mid)={vdd}

.csparam tstop={tstop}
.csparam tmax={tmax}
.control
tran 0.5p $&tstop 0 $&tmax uic
set wr_singlescale
set wr_vecnames
wrdata bbpd.dat v(ref) v(div) v(divb) v(bbq) v(bbqb) v(bb)
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
