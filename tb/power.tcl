source [file join [file dirname [info script]] lib power.tcl]
source [file join [file dirname [info script]] lib flow.tcl]

fconfigure stdout -buffering line
set began [clock milliseconds]
set vdd [spice::env VDD]
set corner [spice::env CORNER]

# LOGIC
# The flow runs beside the transistor runs and is stopped if the bench ends early.
set flow_run [flow::start [file join [spice::env DIR] flow]]
trace add execution exit enter [list apply {{run args} { flow::stop $run }} $flow_run]

# CODES FOR 4.0 GHz
dco::characterize
set codes [dco::codes_for 4.0e9]
set band [dict get $codes band]
set integ [dict get $codes integ]
set vr [dict get [dco::measure_code $band $integ] vr]
set vbp [loop::bias_vbp]
puts "band = $band"
puts "integ = $integ"
puts "kp = $power::kp"
puts "n = $power::n"

# RUN
set t0 $power::start
set t1 [expr {$t0 + $power::cycles * $power::period}]
set params [list band $band integ $integ kp $power::kp n $power::n vr $vr vbp $vbp tref $power::tref]
# The run goes a little past the window, so that rounding of its end time cannot cut it.
set tstop [expr {$t1 + 20e-12}]
set run [power::simulate power_2p5 [concat $params [list step $power::step]] $tstop]
set step $power::step
if {[dict get $run stopped]} {
    puts stderr [format "power %s: the %.1f ps run stopped at %.4f ns; running the same deck at a %.1f ps largest step" \
        $corner [expr {$power::step * 1e12}] [expr {[dict get $run tend] * 1e9}] [expr {$power::retry_step * 1e12}]]
    puts [format "stopped_ns = %.4f" [expr {[dict get $run tend] * 1e9}]]
    puts [format "stopped_cpu_s = %.1f" [dict get $run cpu]]
    set step $power::retry_step
    set run [power::simulate power_1p0 [concat $params [list step $step]] $tstop]
    if {[dict get $run stopped]} {
        error [format "power %s: the %.1f ps retry stopped as well, at %.4f ns" $corner \
            [expr {$step * 1e12}] [expr {[dict get $run tend] * 1e9}]]
    }
}
puts [format "step_ps = %.1f" [expr {$step * 1e12}]]
puts [format "cpu_s = %.1f" [dict get $run cpu]]

# SHARES
set table [dict get $run table]
set shares [power::shares $table $vdd $t0 $t1 $power::period $power::blocks $power::apart]
foreach name [concat $power::blocks $power::apart] {
    puts [format "%s_mw = %.4f" $name [dict get $shares ${name}_mw]]
}
foreach name $power::blocks {
    puts [format "%s_pct = %.2f" $name [dict get $shares ${name}_pct]]
}
set analog [dict get $shares total_mw]
puts [format "analog_mw = %.4f" $analog]
puts [format "supply_mw = %.4f" [dict get $shares supply_mw]]

# LOGIC POWER
# Typical Liberty corner of the routed logic, from the flow's own run
flow::finish $flow_run
set logic [flow::total_power_mw [file join [spice::env DIR] flow power_typical.rpt]]
puts [format "logic_mw = %.4f" $logic]
puts [format "total_mw = %.4f" [expr {$analog + $logic}]]
puts "logic_included = 1"

# CONDITIONS IN THE WINDOW
# The frequency of lane 0, the drift of vr over the window and the detector's decisions
set half [expr {$vdd / 2.0}]
set lane [power::edges $table v(lane0) $half $t0 $t1]
if {[llength $lane] < 20} { error "power $corner: [llength $lane] lane 0 edges in the window" }
set f [expr {([llength $lane] - 1) / ([lindex $lane end] - [lindex $lane 0])}]
puts [format "f_ghz = %.4f" [expr {$f / 1e9}]]
set first [power::mean [dict get $table time] [dict get $table v(xdco.vr)] $t0 [expr {$t0 + $power::period}]]
set last [power::mean [dict get $table time] [dict get $table v(xdco.vr)] [expr {$t1 - $power::period}] $t1]
puts [format "vr_drift_mv = %.3f" [expr {1e3 * ($last - $first)}]]
puts "div_edges = [llength [power::edges $table v(div) $half $t0 $t1]]"
set changes 0
foreach edge {rise fall} {
    foreach t [measure::crossings [dict get $table time] [dict get $table v(bbq)] $half $edge] {
        if {$t >= $t0 && $t <= $t1} { incr changes }
    }
}
puts "bbq_changes = $changes"

puts [format "bench_cpu_s = %.1f" [spice::process_cpu_seconds]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $began) / 1000.0}]]
