resistor divider as a plain deck read from its own folder
.include setup.inc
v1 in 0 pulse(0 {vin} 100p 20p 20p 480p 1n)
xdiv in out divider
c1 out 0 1f
.csparam tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
tran 1p $&tstop
meas tran t_rise when v(out)=0.2625 rise=1
echo t_rise = $&t_rise
let tend = time[length(time)-1]
echo tran_end = $&tend
.endc
.end
