package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb bias.tcl]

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

# Samples every 0.1 ns from 0 to 200 ns of final + step exp(-(t - t0) / tau) after t0, final before
proc exponential {final step t0 tau} {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend values [expr {$t < $t0 ? $final : $final + $step * exp(-($t - $t0) / $tau)}]
    }
    return [list $times $values]
}

# SETTLING
# A step of 100 mV decaying with 10 ns settles to 1 mV in 10 ns times ln(100), 46.05 ns.
test settle-falling {a decaying step settles after tau ln(step / tolerance)} -body {
    lassign [exponential 0.45 0.1 20e-9 10e-9] times values
    lassign [bias::settle $times $values 20e-9 200e-9 1e-3 10e-9] time final peak
    list [expr {$time * 1e9}] $final [expr {$peak * 1e3}]
} -match near -result {46.05 0.45 100.0 0.02}

test settle-rising {a step from below gives the same time} -body {
    lassign [exponential 0.45 -0.1 20e-9 10e-9] times values
    lassign [bias::settle $times $values 20e-9 200e-9 1e-3 10e-9] time final
    list [expr {$time * 1e9}] $final
} -match near -result {46.05 0.45 0.02}

# The tail left at the end of the window moves the final value by 17 uV, hence 91.79 ns, not 92.10.
test settle-tau {twice the time constant gives about twice the time} -body {
    lassign [exponential 0.45 0.1 20e-9 20e-9] times values
    expr {[lindex [bias::settle $times $values 20e-9 200e-9 1e-3 10e-9] 0] * 1e9}
} -match near -result {91.79 0.05}

test settle-late-event {the time counts from the event, not from the first sample} -body {
    lassign [exponential 0.45 0.1 50e-9 10e-9] times values
    expr {[lindex [bias::settle $times $values 50e-9 200e-9 1e-3 10e-9] 0] * 1e9}
} -match near -result {46.05 0.02}

test settle-quiet {a waveform that never leaves the band settles at once, with a sample at the event} -body {
    lassign [exponential 0.45 0.5e-3 20e-9 10e-9] times values
    lindex [bias::settle $times $values [lindex $times 200] 200e-9 1e-3 10e-9] 0
} -match near -result {0.0 1e-15}

# 3 mV at 90.0 ns, back inside 1 mV two thirds into the next 0.1 ns
test settle-ringing {a late excursion sets the time} -body {
    lassign [exponential 0.45 0.0 20e-9 10e-9] times values
    set values [lreplace $values 900 900 0.453]
    expr {[lindex [bias::settle $times $values 20e-9 200e-9 1e-3 10e-9] 0] * 1e9}
} -match near -result {70.067 0.01}

test settle-unsettled {a window still outside the band at its end is an error} -body {
    lassign [exponential 0.45 0.1 20e-9 200e-9] times values
    bias::settle $times $values 20e-9 200e-9 1e-3 10e-9
} -returnCodes error -match glob -result {not settled*}

test settle-garbled {a sample that is not a number is an error} -body {
    lassign [exponential 0.45 0.1 20e-9 10e-9] times values
    bias::settle $times [lreplace $values 5 5 nan] 20e-9 200e-9 1e-3 10e-9
} -returnCodes error -match glob -result {*not a finite number}

test settle-empty {no samples is an error} -body {
    bias::settle {} {} 20e-9 200e-9 1e-3 10e-9
} -returnCodes error -match glob -result {a waveform needs 2 points*}

test settle-outside {a window beyond the samples is an error} -body {
    lassign [exponential 0.45 0.1 20e-9 10e-9] times values
    bias::settle $times $values 20e-9 300e-9 1e-3 10e-9
} -returnCodes error -match glob -result {window * lies outside the samples}

test settle-lengths {times and values of unequal length are an error} -body {
    lassign [exponential 0.45 0.1 20e-9 10e-9] times values
    bias::settle $times [lrange $values 1 end] 20e-9 200e-9 1e-3 10e-9
} -returnCodes error -match glob -result {*times for * values}

# MEAN
test mean-ramp {the mean of a ramp is its middle value} -body {
    bias::mean {0 1 2 3 4} {0 1 2 3 4} 1.0 3.5
} -match near -result {2.25 1e-12}

test mean-short {samples that cover too little of the span are an error} -body {
    bias::mean {0 1 2} {0 1 2} 1.0 5.0
} -returnCodes error -match glob -result {the samples cover only*}

# RUN SETUP
# Every value that the plain deck reads is written, apart from the header's and the deck's own.

test setup-values {bands at their events and the integral code} -setup {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sairo-bias-[pid]]
    file mkdir $dir
    set env(SIGNOFF_HEADER) [file join $root tests cases spice_plain_header.sp]
    set env(SIGNOFF_NETLIST) [file join $root tests cases spice_plain_cells.sp]
} -body {
    set deck [bias::setup $dir]
    set fh [open [file join $dir setup.inc]]
    set params [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} { dict set params $name $value }
    }
    close $fh
    set fh [open $deck]
    set text [read $fh]
    close $fh
    set reads {}
    foreach {-> expression} [regexp -all -inline {\{([^\}]*)\}} $text] {
        foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $expression] {
            if {[string is alpha [string index $token 0]] && $token ni $reads} { lappend reads $token }
        }
    }
    set own {vdd code k bit level thermometer floor min max}
    set reads [lsort [lmap name $reads {expr {$name in $own ? [continue] : $name}}]]
    list [expr {$reads eq [lsort [dict keys $params]]}] [dict get $params band0] [dict get $params band1] \
        [dict get $params event2] [dict get $params band4] [dict get $params integ]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
    file delete -force $dir
} -result {1 24 56 255e-9 24 157}

test setup-events {a fifth band change has no place in the deck} -body {
    set kept $bias::band_events
    lappend bias::band_events 400e-9 25
    try { bias::setup /nonexistent } finally { set bias::band_events $kept }
} -returnCodes error -result {bias: the deck holds 4 band changes, not 5}

cleanupTests
