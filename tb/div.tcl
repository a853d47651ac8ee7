source [file join [file dirname [info script]] lib div.tcl]

# With the argument reset, the script runs only the reset run (bench divrst), and with low the
# 3.0 GHz counts and the ripple counter (bench divlow).
set run [expr {[llength $argv] ? [lindex $argv 0] : "count"}]
if {$run ni {count low reset}} { error "div: unknown run '$run', use count, low or reset" }

set started [clock seconds]
# Count runs side by side, each ngspice on one thread
set parallel 5
# A shared machine can hold the bench to fewer ngspice at once
if {[info exists ::env(DIV_PARALLEL)]} {
    set parallel $::env(DIV_PARALLEL)
    if {![string is integer -strict $parallel] || $parallel < 1} { error "div: DIV_PARALLEL '$parallel' is not a count" }
}

# RING SWING
set freqs [dict get {count {4.4} low {3.0 4.4} reset {4.0}} $run]
set swings [div::swing $freqs]
set unreached {}
set ring_cpu 0.0
dict for {freq swing} $swings {
    set tag [string map {. g} $freq]
    set ring_cpu [expr {$ring_cpu + [dict get $swing cpu_s]}]
    puts [format "ring_f_%s_ghz = %.4f" $tag [expr {[dict get $swing f_hz] / 1e9}]]
    if {[dict exists $swing error]} {
        puts stderr "div: no divider run at $freq GHz: [dict get $swing error]"
        lappend unreached $freq
        continue
    }
    puts [format "ring_vhi_%s_v = %.4f" $tag [dict get $swing vhi]]
    puts [format "ring_vlo_%s_v = %.4f" $tag [dict get $swing vlo]]
    puts stderr [format "ring at band %d integral %d: %.4f GHz, vr %.4f V, phases %.4f to %.4f V (vhi at %s GHz), %.1f s CPU" \
        [dict get $swing band] [dict get $swing integ] [expr {[dict get $swing f_hz] / 1e9}] [dict get $swing vr] \
        [dict get $swing vlo] [dict get $swing vhi] $freq [dict get $swing cpu_s]]
}
puts [format "ring_cpu_s = %.1f" $ring_cpu]
puts "ring_s = [expr {[clock seconds] - $started}]"

if {$run eq "reset"} {
    # RESET RELEASE
    if {"4.0" in $unreached} { exit 1 }
    set swing [dict get $swings 4.0]
    set errors 0
    set spread 0.0
    set jobs [lmap n {16 13} {div::reset_job reset_n$n 4.0 $swing $n}]
    set runs [div::run_jobs $jobs 2]
    foreach n {16 13} job $jobs info $runs {
        set result [div::reset_result [lindex $job 0] $n]
        puts stderr [format "N = %d: %d steps a cycle, %.0f s CPU" $n [dict get $info steps] [dict get $info cpu_s]]
        foreach entry [dict get $result edges] {
            if {[dict exists $entry first_s]} {
                puts stderr [format "N = %d: release at %.4f ns, first div edge %.2f ps later, %d input cycles" \
                    $n [expr {[dict get $entry release] * 1e9}] [expr {[dict get $entry first_s] * 1e12}] \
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
set jobs {}
if {$freq ni $unreached} {
    for {set n 12} {$n <= 16} {incr n} {
        lappend jobs [div::count_job n${n}_$name $freq [dict get $swings $freq] $n]
    }
}
set counts [llength $jobs]
if {$run eq "low" && "4.4" ni $unreached} {
    lappend jobs [div::fcount_job fcount 4.4 [dict get $swings 4.4]]
}
set runs [div::run_jobs $jobs $parallel]

set missed 0
set cpu 0.0
foreach info $runs {
    set cpu [expr {$cpu + [dict get $info cpu_s]}]
}
foreach job [lrange $jobs 0 $counts-1] info [lrange $runs 0 $counts-1] n [lrange {12 13 14 15 16} 0 $counts-1] {
    set result [div::count_result [lindex $job 0] $freq $n]
    puts stderr [format "N = %d at %s GHz, %d steps a cycle, %.0f s CPU: %s" $n $freq \
        [dict get $info steps] [dict get $info cpu_s] [dict get $result counts]]
    incr missed [dict get $result miscounts]
    if {$n == 16 && [dict exists $result duty_pct]} {
        set duty [dict get $result duty_pct]
        set delay [dict get $result delay_ps]
    }
}

if {$run eq "count"} {
    if {$counts} {
        puts "miscounts = $missed"
        puts "miscounts_4g4 = $missed"
    }
    if {[info exists duty]} {
        puts [format "div_duty_pct = %.1f" $duty]
        puts [format "div_delay_ps = %.1f" $delay]
    }
} else {
    if {$counts} { puts "miscounts_3g0 = $missed" }
    if {[llength $jobs] > $counts} {
        # FCOUNT
        set result [div::fcount_result [lindex $jobs end 0] 4.4]
        puts stderr "fcount at 4.4 GHz, [dict get [lindex $runs end] steps] steps a cycle:\
            first count [dict get $result first] ([dict get $result first_expected] expected),\
            [dict get $result cleared] after the clear,\
            [dict get $result count] after the window ([dict get $result expected] expected)"
        puts "fcount_errors = [dict get $result errors]"
    }
}
puts "div_parallel = $parallel"
puts [format "div_cpu_s = %.1f" $cpu]
puts "bench_s = [expr {[clock seconds] - $started}]"
if {[llength $unreached]} { exit 1 }
