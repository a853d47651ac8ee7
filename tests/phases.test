package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib phases.tcl]

proc near {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach v $values a $actual {
        if {![string is double -strict $a] || abs($a - $v) > $tolerance} { return 0 }
    }
    return 1
}
customMatch near near

# Rising edges at 250 ps for cycles periods: the lane in slot s of order rises at s*T/8 plus
# its shift (s), so a shift of lane b less that of the lane before it is the gap's error.
proc rises {order shifts {cycles 6}} {
    set period 250e-12
    set result [dict create]
    foreach lane $order shift $shifts slot {0 1 2 3 4 5 6 7} {
        set times {}
        for {set c 0} {$c < $cycles} {incr c} {
            lappend times [expr {100e-12 + $c * $period + $slot * $period / 8.0 + $shift}]
        }
        dict set result $lane $times
    }
    return $result
}

# Errors in ps to 0.001, with -0.000 read as 0.000
proc errors_ps {spacing} {
    lmap item [dict get $spacing errors] {
        string map {-0.000 0.000} [format %.3f [expr {[lindex $item 2] * 1e12}]]
    }
}

test spacing-1 "even phases have no error" -body {
    set s [phases::spacing [rises {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0}]]
    list [format %.1f [expr {[dict get $s period] * 1e12}]] [dict get $s order] [errors_ps $s]
} -result {250.0 {0 1 2 3 4 5 6 7} {0.000 0.000 0.000 0.000 0.000 0.000 0.000 0.000}}

test spacing-2 "one late lane lengthens the gap before it and shortens the one after" -body {
    errors_ps [phases::spacing [rises {0 1 2 3 4 5 6 7} {0 0 0 2e-12 0 0 0 0}]]
} -result {0.000 0.000 2.000 -2.000 0.000 0.000 0.000 0.000}

test spacing-3 "the order comes from the run, not from the lane numbers" -body {
    set s [phases::spacing [rises {0 3 6 1 4 7 2 5} {0 1e-12 0 0 0 0 0 -1.5e-12}]]
    list [dict get $s order] [lmap item [dict get $s errors] {lrange $item 0 1}] [errors_ps $s]
} -result {{0 3 6 1 4 7 2 5} {{0 3} {3 6} {6 1} {1 4} {4 7} {7 2} {2 5} {5 0}} {1.000 -1.000 0.000 0.000 0.000 0.000 -1.500 1.500}}

test spacing-4 "the gap from the last lane to the first of the next period counts" -body {
    errors_ps [phases::spacing [rises {0 1 2 3 4 5 6 7} {-3e-12 0 0 0 0 0 0 0}]]
} -result {3.000 0.000 0.000 0.000 0.000 0.000 0.000 -3.000}

test spacing-5 "a window that starts inside the period finds the same order and errors" -body {
    set r [rises {0 1 2 3 4 5 6 7} {0 0 0 2e-12 0 0 0 0}]
    foreach lane {0 1 2} { dict set r $lane [lrange [dict get $r $lane] 1 end] }
    set s [phases::spacing $r]
    list [dict get $s order] [errors_ps $s]
} -result {{3 4 5 6 7 0 1 2} {-2.000 0.000 0.000 0.000 0.000 0.000 0.000 2.000}}

test spacing-6 "a lane that changes place fails" -body {
    set r [rises {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0}]
    dict set r 3 [lreplace [dict get $r 3] 4 4 [expr {[lindex [dict get $r 3] 4] - 40e-12}]]
    phases::spacing $r
} -returnCodes error -match glob -result {*out of the order*}

test spacing-7 "a missing lane fails" -body {
    phases::spacing [dict remove [rises {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0}] 6]
} -returnCodes error -result {phases: 7 lanes, 8 needed}

test spacing-8 "a lane with one edge fails" -body {
    set r [rises {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0}]
    dict set r 2 [lrange [dict get $r 2] 0 0]
    phases::spacing $r
} -returnCodes error -match glob -result {*lane 2 has 1 rising edges*}

test spacing-9 "a garbled edge fails" -body {
    set r [rises {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0}]
    dict set r 5 [lreplace [dict get $r 5] 2 2 nan]
    phases::spacing $r
} -returnCodes error -match glob -result {*not a finite number}

# Wave of 250 ps period, high for share of it between 10 ps ramps (0 to 0.7 V), so its
# mid-level crossings are exact; delay shifts it, 1 ps samples
proc wave {share delay cycles} {
    set period 250e-12
    set times {}
    set values {}
    for {set i 0} {$i <= $cycles * 250} {incr i} {
        set t [expr {$i * 1e-12}]
        set phase [expr {fmod($t - $delay + 8 * $period, $period)}]
        set high [expr {$share * $period}]
        if {$phase < 10e-12} {
            set v [expr {0.07 * $phase * 1e12}]
        } elseif {$phase < $high} {
            set v 0.7
        } elseif {$phase < $high + 10e-12} {
            set v [expr {0.7 - 0.07 * ($phase - $high) * 1e12}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test duty-1 "a 46 percent wave reads -4 percent" -body {
    lassign [wave 0.46 0 6] times values
    phases::duty_error [measure::crossings $times $values 0.35 rise] [measure::crossings $times $values 0.35 fall]
} -match near -result {-0.04 1e-6}

test duty-2 "swapped edges read the complement" -body {
    lassign [wave 0.46 0 6] times values
    phases::duty_error [measure::crossings $times $values 0.35 fall] [measure::crossings $times $values 0.35 rise]
} -match near -result {0.04 1e-6}

test duty-3 "no fall inside a period fails" -body {
    phases::duty_error {1e-9 1.25e-9 1.5e-9} {1.1e-9 1.6e-9}
} -returnCodes error -match glob -result {*no falling edge between*}

test figures-1 "a run's table gives its worst spacing and duty error" -body {
    set table [dict create]
    set shifts {0 0 0 0 0 -2.5e-12 0 0}
    set shares {0.5 0.5 0.52 0.5 0.49 0.5 0.5 0.5}
    for {set k 0} {$k < 8} {incr k} {
        lassign [wave [lindex $shares $k] [expr {$k * 250e-12 / 8.0 + [lindex $shifts $k]}] 5] times values
        dict set table time $times
        dict set table v(lane$k) $values
    }
    set f [phases::figures $table 0.7]
    list [format %.3f [expr {[dict get $f spacing] * 1e12}]] [format %.3f [expr {[dict get $f duty] * 100}]]
} -result {2.500 2.000}

# Table of the eight lanes from wave, lane k at k/8 of a period plus its shift, and lane 3 moved
# by late (s) from 1 ns on
proc lane_table {shifts late} {
    set table [dict create]
    for {set k 0} {$k < 8} {incr k} {
        lassign [wave 0.5 [expr {$k * 250e-12 / 8.0 + [lindex $shifts $k]}] 8] times values
        if {$k == 3} {
            lassign [wave 0.5 [expr {$k * 250e-12 / 8.0 + [lindex $shifts $k] + $late}] 8] - moved
            set values [concat [lrange $values 0 999] [lrange $moved 1000 end]]
        }
        dict set table time $times
        dict set table v(lane$k) $values
    }
    return $table
}

test drift-1 "a steady spacing error does not drift" -body {
    expr {[phases::drift [lane_table {0 1e-12 0 0 -2e-12 0 0 0} 0] 0.7] * 1e12}
} -match near -result {0.0 1e-6}

test drift-2 "a lane that moves by 2 ps halfway drifts by 2 ps" -body {
    expr {[phases::drift [lane_table {0 0 0 0 0 0 0 0} 2e-12] 0.7] * 1e12}
} -match near -result {2.0 1e-6}

test window-1 "a window keeps the rows from t0 to t1" -body {
    set w [phases::window [dict create time {0 1 2 3 4 5} v(lane0) {10 11 12 13 14 15}] 1.5 4]
    list [dict get $w time] [dict get $w v(lane0)]
} -result {{2 3 4} {12 13 14}}

test window-2 "a window with too few rows fails" -body {
    phases::window [dict create time {0 1 2 3} v(lane0) {0 0 0 0}] 2.5 3.5
} -returnCodes error -match glob -result {phases: no samples from*}

test worst-1 "the worst over seeds is the same in either order" -body {
    list [measure::worst {0.8e-12 -2.1e-12 1.9e-12}] [measure::worst {1.9e-12 -2.1e-12 0.8e-12}]
} -result {2.1e-12 2.1e-12}

test outcome-1 "a run to its end has not stopped" -body {
    phases::outcome "some lines\ntran_end = 3.000000e-09\n" 3e-9
} -result {stopped 0 tend 3.000000e-09}

test outcome-2 "a step failure is a stop" -body {
    set text "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09, timestep = 1.25e-22: trouble with node \"xsa3.tail\"\n\ntran simulation(s) aborted\nError: incomplete or empty netlist\ntran_end = 2.1e-09\n"
    phases::outcome $text 3e-9
} -result {stopped 1 tend 2.1e-09}

test outcome-3 "an early end is a stop even with no message" -body {
    dict get [phases::outcome "tran_end = 1.2e-09\n" 3e-9] stopped
} -result 1

test outcome-4 "a log with no end fails" -body {
    phases::outcome "Note: no compatibility mode selected\n" 3e-9
} -returnCodes error -match glob -result {*does not report the end*}

test outcome-5 "a missing subcircuit fails as an error, not a stop" -body {
    phases::outcome "Error: unknown subckt: xsa0 vdd 0 lane0 dp dn outp0 outn0 sairo_sa\ntran_end = 0\n" 3e-9
} -returnCodes error -match glob -result {*failed before its transient*}

test outcome-6 "a failed operating point is an error, not a stop" -body {
    phases::outcome "Warning: source stepping failed\nError: Transient op failed, timestep too small\ntran_end =\n" 3e-9
} -returnCodes error -result {phases: the operating point did not converge}

cleanupTests
