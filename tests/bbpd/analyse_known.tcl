# Known answers for bbpd::analyse on synthetic waveforms
source [file join [file dirname [info script]] check.tcl]

# Piecewise-linear wave from {time value} corners, sampled on times
proc wave {times corners} {
    set out {}
    foreach t $times {
        set v [lindex $corners 1]
        foreach {t0 v0} $corners {t1 v1} [lrange $corners 2 end] {
            if {$t1 eq ""} break
            if {$t >= $t0 && $t <= $t1} {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            if {$t > $t1} { set v $v1 }
        }
        lappend out $v
    }
    return $out
}

# Two cycles from 0.5 ns, period 4 ns, 20 ps edges, vdd 0.7 V. The divider leads by 10 ps
# in the first cycle and lags by 30 ps in the second. bbq rises 50 ps after the first
# reference crossing and falls 40 ps after the second; bb follows on the falling edges.
set vdd 0.7
set times {}
for {set i 0} {$i <= 8500} {incr i} { lappend times [expr {$i * 1e-12}] }
set ref [wave $times {0 0 0.5e-9 0 0.52e-9 0.7 2.5e-9 0.7 2.52e-9 0 4.5e-9 0 4.52e-9 0.7 6.5e-9 0.7 6.52e-9 0 8.5e-9 0}]
set div [wave $times {0 0 0.49e-9 0 0.51e-9 0.7 2.49e-9 0.7 2.51e-9 0 4.53e-9 0 4.55e-9 0.7 6.53e-9 0.7 6.55e-9 0 8.5e-9 0}]
set bbq [wave $times {0 0 0.55e-9 0 0.57e-9 0.7 4.54e-9 0.7 4.56e-9 0 8.5e-9 0}]
set bbqb [wave $times {0 0.7 0.55e-9 0.7 0.57e-9 0 4.54e-9 0 4.56e-9 0.7 8.5e-9 0.7}]
set bb [wave $times {0 0 2.53e-9 0 2.55e-9 0.7 6.53e-9 0.7 6.55e-9 0 8.5e-9 0}]
set table [dict create time $times v(ref) $ref v(div) $div v(bbq) $bbq v(bbqb) $bbqb v(bb) $bb]

set cycles [bbpd::analyse $table $vdd 2]
lassign $cycles c0 c1
check lead_skew [expr {abs([dict get $c0 skew_ps] + 10.0) < 0.05}] $c0
check lag_skew [expr {abs([dict get $c1 skew_ps] - 30.0) < 0.05}] $c1
check lead_bb [expr {[dict get $c0 bb] == 1 && [dict get $c0 bbq] == 1}] $c0
check lag_bb [expr {[dict get $c1 bb] == 0 && [dict get $c1 bbq] == 0}] $c1
check lead_delay [expr {abs([dict get $c0 ref_to_bbq_ps] - 50.0) < 0.05}] $c0
check lag_delay [expr {abs([dict get $c1 ref_to_bbq_ps] - 40.0) < 0.05}] $c1

# a missing column, a wrong cycle count and a bbq left between levels must fail
set broken [dict remove $table v(bb)]
check missing_column [catch {bbpd::analyse $broken $vdd 2}] "no error without v(bb)"
check cycle_count [catch {bbpd::analyse $table $vdd 3}] "no error for three cycles"
set mid [dict replace $table v(bbq) [wave $times {0 0 0.55e-9 0 0.57e-9 0.35 8.5e-9 0.35}]]
check mid_level [catch {bbpd::analyse $mid $vdd 2}] "no error for bbq at vdd/2"

# a divider edge from the counter's start-up is not paired, and a divider far from every
# reference edge fails
set early [wave $times {0 0 0.09e-9 0 0.11e-9 0.7 0.3e-9 0.7 0.32e-9 0 0.49e-9 0 0.51e-9 0.7 2.49e-9 0.7 2.51e-9 0 4.53e-9 0 4.55e-9 0.7 6.53e-9 0.7 6.55e-9 0 8.5e-9 0}]
set cycles [bbpd::analyse [dict replace $table v(div) $early] $vdd 2]
check startup_edge [expr {abs([dict get [lindex $cycles 0] skew_ps] + 10.0) < 0.05}] [lindex $cycles 0]
set far [wave $times {0 0 1.49e-9 0 1.51e-9 0.7 3.49e-9 0.7 3.51e-9 0 5.53e-9 0 5.55e-9 0.7 7.53e-9 0.7 7.55e-9 0 8.5e-9 0}]
check far_divider [catch {bbpd::analyse [dict replace $table v(div) $far] $vdd 2}] "no error for a divider 1 ns away"

if {$failures} { exit 1 }
