source [file join [file dirname [info script]] lib div.tcl]

# With the argument reset, the script runs only the reset run (bench divrst), and with low the
# 3.0 GHz counts and the ripple counter (bench divlow).
set run [expr {[llength $argv] ? [lindex $argv 0] : "count"}]
if {$run ni {count low reset}} { error "div: unknown run '$run', use count, low or reset" }

set corner [spice::env CORNER]
set started [clock seconds]
# Count runs side by side, each ngspice on one thread
set parallel 5

if {$run eq "reset"} {
    # RESET RELEASE
    set vr [div::vr $corner 4.0]
    set errors 0
    set spread 0.0
    foreach n {16 13} {
        set result [div::reset_run reset_n$n 4.0 $vr $n]
        foreach entry [dict get $result edges] {
            if {[dict exists $entry first_s]} {
                puts stderr [format "N = %d, vr = %s V: release at %.4f ns, first div edge %.2f ps later, %d input cycles" \
                    $n $vr [expr {[dict get $entry release] * 1e9}] [expr {[dict get $entry first_s] * 1e12}] \
                    [dict get $entry cycles]]
            } else {
                puts stderr [format "N = %d: release at %.4f ns, no div edge" $n [expr {[dict get $entry release] * 1e9}]]
            }
        }
        set first($n) [dict get $result first_edge_ns]
        set spreads($n) [dict get $result first_edge_spread_ps]
        set spread [expr {max($spread, $spreads($n))}]
        incr errors [dict get $result first_count_errors]
        set fall [dict get $result rst_fall_ps]
    }
    puts [format "first_edge_ns = %.4f" $first(16)]
    puts [format "first_edge_ns_n13 = %.4f" $first(13)]
    puts [format "first_edge_spread_ps = %.1f" $spread]
    puts [format "first_edge_spread_ps_n16 = %.1f" $spreads(16)]
    puts [format "first_edge_spread_ps_n13 = %.1f" $spreads(13)]
    puts "first_count_errors = $errors"
    puts [format "rst_fall_ps = %.1f" $fall]
    puts "bench_s = [expr {[clock seconds] - $started}]"
    exit 0
}

# DIVISION COUNTS
set freq [expr {$run eq "count" ? 4.4 : 3.0}]
set name [string map {. g} $freq]
set vr [phbuf::vr $corner $freq]
set jobs {}
for {set n 12} {$n <= 16} {incr n} {
    lappend jobs [div::count_job n${n}_$name $freq $vr $n]
}
if {$run eq "low"} {
    set fcount_vr [phbuf::vr $corner 4.4]
    lappend jobs [div::fcount_job fcount 4.4 $fcount_vr]
}
set runs [div::run_jobs $jobs $parallel]

set missed 0
set cpu 0.0
foreach info $runs {
    set cpu [expr {$cpu + [dict get $info cpu_s]}]
}
foreach job [lrange $jobs 0 4] info [lrange $runs 0 4] n {12 13 14 15 16} {
    set result [div::count_result [lindex $job 0] $freq $n]
    puts stderr [format "N = %d at %s GHz, vr = %s V, %d steps a cycle, %.0f s CPU: %s" $n $freq $vr \
        [dict get $info steps] [dict get $info cpu_s] [dict get $result counts]]
    incr missed [dict get $result miscounts]
    if {$n == 16 && [dict exists $result duty_pct]} {
        set duty [dict get $result duty_pct]
        set delay [dict get $result delay_ps]
    }
}

if {$run eq "count"} {
    puts "miscounts = $missed"
    puts "miscounts_4g4 = $missed"
    if {[info exists duty]} {
        puts [format "div_duty_pct = %.1f" $duty]
        puts [format "div_delay_ps = %.1f" $delay]
    }
} else {
    # FCOUNT
    set result [div::fcount_result [lindex $jobs end 0] 4.4]
    puts stderr "fcount at 4.4 GHz, vr = $fcount_vr V, [dict get [lindex $runs end] steps] steps a cycle:\
        [dict get $result first] before the clear, [dict get $result cleared] after it,\
        [dict get $result count] after the window, [dict get $result expected] expected"
    puts "miscounts_3g0 = $missed"
    puts "fcount_errors = [dict get $result errors]"
}
puts "div_parallel = $parallel"
puts [format "div_cpu_s = %.1f" $cpu]
puts "bench_s = [expr {[clock seconds] - $started}]"
