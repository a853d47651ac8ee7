source [file join [file dirname [info script]] lib div.tcl]

# With the argument reset, the script runs only the reset run (bench divrst).
set run [expr {[llength $argv] ? [lindex $argv 0] : "count"}]
if {$run ni {count reset}} { error "div: unknown run '$run', use count or reset" }

set corner [spice::env CORNER]
set started [clock seconds]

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
set total 0
foreach freq {4.4 3.0} {
    set vr [phbuf::vr $corner $freq]
    set name [string map {. g} $freq]
    set missed($name) 0
    for {set n 12} {$n <= 16} {incr n} {
        set result [div::count_run n${n}_$name $freq $vr $n]
        puts stderr "N = $n at $freq GHz, vr = $vr V: [dict get $result counts]"
        incr missed($name) [dict get $result miscounts]
        if {$n == 16 && $freq == 4.4 && [dict exists $result duty_pct]} {
            set duty [dict get $result duty_pct]
            set delay [dict get $result delay_ps]
        }
    }
    incr total $missed($name)
}
puts "miscounts = $total"
puts "miscounts_4g4 = $missed(4g4)"
puts "miscounts_3g0 = $missed(3g0)"
if {[info exists duty]} {
    puts [format "div_duty_pct = %.1f" $duty]
    puts [format "div_delay_ps = %.1f" $delay]
}

# FCOUNT
set vr [phbuf::vr $corner 4.4]
set result [div::fcount_run fcount 4.4 $vr]
puts stderr "fcount: [dict get $result first] before the clear, [dict get $result cleared] after it,\
    [dict get $result count] after the window, [dict get $result expected] expected"
puts "fcount_errors = [dict get $result errors]"
puts "bench_s = [expr {[clock seconds] - $started}]"
