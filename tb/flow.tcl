source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib flow.tcl]

fconfigure stdout -buffering line
set began [clock milliseconds]

# FLOW
set dir [file join [spice::env DIR] flow]
set run [flow::start $dir]
flow::finish $run

# FIGURES
set figures [flow::figures $dir]
foreach name {setup_slack_slow_ps hold_slack_slow_ps setup_slack_fast_ps hold_slack_fast_ps} {
    puts [format "%s = %.2f" $name [dict get $figures $name]]
}
puts "route_violations = [dict get $figures route_violations]"
puts [format "derate_pct = %.3f" [dict get $figures derate_pct]]
puts [format "logic_power_mw = %.4f" [dict get $figures logic_power_mw]]
puts "cells = [dict get $figures cells]"
puts [format "area_um2 = %.1f" [dict get $figures area_um2]]

puts [format "cpu_s = %.1f" [spice::process_cpu_seconds]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $began) / 1000.0}]]
