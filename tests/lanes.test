package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib lanes.tcl]

# Clock at 250 ps with 10 ps edges, 0 to 0.7 V, sampled every 2 ps. The outputs follow the
# pattern, one level per clock cycle: outn falls 20 ps after a rising edge for a 1, outp for a
# 0, a u leaves both high, and both return high at the falling edge.
proc sampler_waves {pattern} {
    set period 250e-12
    set times {}
    set clk {}
    set outp {}
    set outn {}
    set cycles [llength $pattern]
    for {set i 0} {$i <= [expr {$cycles * 125}]} {incr i} {
        set t [expr {$i * 2e-12}]
        set cycle [expr {int($t / $period)}]
        set phase [expr {$t - $cycle * $period}]
        if {$phase < 10e-12} {
            set c [expr {0.7 * $phase / 10e-12}]
        } elseif {$phase < 125e-12} {
            set c 0.7
        } elseif {$phase < 135e-12} {
            set c [expr {0.7 * (1.0 - ($phase - 125e-12) / 10e-12)}]
        } else {
            set c 0.0
        }
        set p 0.7
        set n 0.7
        if {$cycle < $cycles && $phase > 20e-12 && $phase < 130e-12} {
            switch -- [lindex $pattern $cycle] {
                1 { set n 0.0 }
                0 { set p 0.0 }
            }
        }
        lappend times $t
        lappend clk $c
        lappend outp $p
        lappend outn $n
    }
    return [list $times $clk $outp $outn]
}

test decisions-1 "ones, zeros and undecided are counted apart" -body {
    lanes::decisions {*}[sampler_waves {1 1 1 0 u 0}] 0.7
} -result {3 2 1}

test decisions-2 "swapped outputs swap the counts" -body {
    lassign [sampler_waves {1 1 1 0 u 0}] times clk outp outn
    lanes::decisions $times $clk $outn $outp 0.7
} -result {2 3 1}

test decisions-3 "an inverted clock reads the outputs in precharge" -body {
    lassign [sampler_waves {1 0 1 0}] times clk outp outn
    lanes::decisions $times [lmap v $clk {expr {0.7 - $v}}] $outp $outn 0.7
} -result {0 0 3}

test decisions-4 "a short column fails" -body {
    lassign [sampler_waves {1 0}] times clk outp outn
    lanes::decisions $times $clk [lrange $outp 1 end] $outn 0.7
} -returnCodes error -match glob -result {*values for * times}

test decisions-5 "a garbled value fails" -body {
    lassign [sampler_waves {1 0}] times clk outp outn
    lanes::decisions $times [lreplace $clk 5 5 nan] $outp $outn 0.7
} -returnCodes error -match glob -result {*not a finite number}

test stop-edge-1 "the latest edge before the stop wins, in either order" -body {
    set edges [dict create 0 {{1.000e-9 1} {1.125e-9 -1}} 3 {{1.0937e-9 1} {1.2187e-9 -1}}]
    set reversed [dict create 3 {{1.2187e-9 -1} {1.0937e-9 1}} 0 {{1.125e-9 -1} {1.000e-9 1}}]
    set a [lanes::stop_edge $edges 1.1e-9]
    set b [lanes::stop_edge $reversed 1.1e-9]
    list [dict get $a lane] [format %.2f [expr {[dict get $a after] * 1e12}]] [dict get $a rise] \
        [dict get $b lane] [format %.2f [expr {[dict get $b after] * 1e12}]] [dict get $b rise]
} -result {3 6.30 1 3 6.30 1}

test stop-edge-2 "a falling edge is reported as falling" -body {
    set a [lanes::stop_edge [dict create 0 {{1.000e-9 1} {1.125e-9 -1}} 5 {{0.9e-9 1}}] 1.13e-9]
    list [dict get $a lane] [format %.2f [expr {[dict get $a after] * 1e12}]] [dict get $a rise]
} -result {0 5.00 0}

test stop-edge-3 "no edge before the stop fails" -body {
    lanes::stop_edge [dict create 0 {{2e-9 1}}] 1e-9
} -returnCodes error -match glob -result {*no clock edge before*}

test stop-edge-4 "a garbled direction fails" -body {
    lanes::stop_edge [dict create 0 {{0.5e-9 up}}] 1e-9
} -returnCodes error -match glob -result {*is not 1 or -1}

test outcome-1 "a run to its end has not stopped" -body {
    lanes::outcome "some lines\ntran_end = 1.600000e-07\n" 160e-9
} -result {stopped 0 tend 1.600000e-07 node {}}

test outcome-2 "a step failure is a stop, with its node" -body {
    set text "doAnalyses: TRAN:  Timestep too small; time = 4.36e-08, timestep = 1.25e-22: trouble with node \"xsa3.tail\"\n\ntran simulation(s) aborted\nError: incomplete or empty netlist\ntran_end = 4.3654e-08\n"
    lanes::outcome $text 160e-9
} -result {stopped 1 tend 4.3654e-08 node xsa3.tail}

test outcome-3 "an early end is a stop even with no message" -body {
    dict get [lanes::outcome "tran_end = 1.2e-07\n" 160e-9] stopped
} -result 1

test outcome-4 "a log with no end fails" -body {
    lanes::outcome "Note: no compatibility mode selected\n" 160e-9
} -returnCodes error -match glob -result {*does not report the end*}

test outcome-5 "a missing subcircuit fails as an error, not a stop" -body {
    lanes::outcome "Error: unknown subckt: xsa0 vdd 0 lane0 data datab outp0 outn0 sairo_sa\ntran_end = 0\n" 160e-9
} -returnCodes error -match glob -result {*failed before its transient*}

test devices-1 "devices are counted by name, a broken line too" -body {
    set log "    12 : .model nmos_slvt bsimcmg_va type=1\n   40 : n.xsa0.ntail xsa0.tail lane0 0 0 nmos_slvt l=20n nfin=4\n   41 : n.xsa0.nip xsa0.a data xsa0.tail 0 nmos_slvt l=20n nfin=2\n   42 : n.xsa7.nrn outn7 Note: Starting dynamic gmin stepping\n   43 : v.vdd vdd 0 0.7\n   44 : c.xsa0.c1 xsa0.tail 0 1.5e-16\n"
    lanes::device_count $log
} -result 3

test devices-2 "a log with no listing fails" -body {
    lanes::device_count "Circuit: lane samplers\ntran_end = 1.6e-07\n"
} -returnCodes error -match glob -result {*lists no device*}

cleanupTests
