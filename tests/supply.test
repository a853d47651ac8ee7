package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib supply.tcl]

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

proc ring_text {} {
    set fh [open [file join $::root ip sairo_ring.sp]]
    set text [read $fh]
    close $fh
    return $text
}

# A small ring with its loads in order, and another cell whose device of the same name stays
proc small_ring {{loads {0 1 2 3 4 5 6 7}}} {
    set lines [list ".subckt sairo_ring vdd vss vr ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7"]
    foreach k $loads { lappend lines "Ncl$k ph$k vdd ph$k vss nmos_slvt l=20n nfin=4000 ; load" }
    lappend lines "Nother ph0 vdd vss vss nmos_slvt l=20n nfin=1" ".ends sairo_ring"
    return [join $lines \n]
}

proc gates {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^Ncl(\d) \S+ (\S+)} $line -> k gate]} { lappend result $k $gate }
    }
    return $result
}

# HELD NODE LOADS
test hold-ring {every load of the ring's own netlist moves to vload, nothing else changes} -body {
    set text [ring_text]
    set held [supply::hold_loads $text 0.7]
    set before [split $text \n]
    set after [lrange [split $held \n] 3 end]
    set changed {}
    foreach a $before b $after {
        if {$a ne $b} { lappend changed [lindex $b 0] [lindex $b 2] }
    }
    list [lrange [split $held \n] 1 2] $changed
} -result {{{.global vload} {Vvload vload 0 0.7}} {Ncl0 vload Ncl1 vload Ncl2 vload Ncl3 vload Ncl4 vload Ncl5 vload Ncl6 vload Ncl7 vload}}

test hold-comment {the rest of a load's line is kept} -body {
    lindex [split [supply::hold_loads [small_ring] 0.7] \n] 4
} -result {Ncl0 ph0 vload ph0 vss nmos_slvt l=20n nfin=4000 ; load}

test hold-order {loads listed out of order are all moved} -body {
    gates [supply::hold_loads [small_ring {7 6 5 4 3 2 1 0}] 0.665]
} -result {7 vload 6 vload 5 vload 4 vload 3 vload 2 vload 1 vload 0 vload}

test hold-voltage {the held source takes the voltage given} -body {
    lindex [split [supply::hold_loads [small_ring] 0.735] \n] 2
} -result {Vvload vload 0 0.735}

test hold-missing {a ring with seven loads fails} -body {
    supply::hold_loads [small_ring {0 1 2 3 4 5 6}] 0.7
} -returnCodes error -match glob -result {*7 node loads found*}

test hold-twice {a load listed twice fails} -body {
    supply::hold_loads [small_ring {0 1 2 3 4 5 6 6 7}] 0.7
} -returnCodes error -match glob -result {*appears twice*}

test hold-gate {a load whose gate is not on vdd fails} -body {
    supply::hold_loads [string map {"Ncl3 ph3 vdd" "Ncl3 ph3 vr"} [small_ring]] 0.7
} -returnCodes error -match glob -result {*gate on vr*}

test hold-channel {a load on another phase node fails} -body {
    supply::hold_loads [string map {"Ncl3 ph3 vdd ph3" "Ncl3 ph4 vdd ph4"} [small_ring]] 0.7
} -returnCodes error -match glob -result {*channel on ph4*}

test hold-outside {a load outside sairo_ring fails} -body {
    supply::hold_loads "[small_ring]\n.subckt other vdd ph0\nNcl0 ph0 vdd ph0 vss nmos_slvt\n.ends" 0.7
} -returnCodes error -match glob -result {*outside sairo_ring*}

test hold-again {a copy that already holds vload fails} -body {
    supply::hold_loads [supply::hold_loads [small_ring] 0.7] 0.7
} -returnCodes error -match glob -result {*already holds vload*}

test hold-empty {an empty netlist fails} -body {
    supply::hold_loads "" 0.7
} -returnCodes error -match glob -result {*0 node loads found*}

test hold-volts {a garbled voltage fails} -body {
    supply::hold_loads [small_ring] 0.7V
} -returnCodes error -match glob -result {*not a finite number*}

test held-file {the copy is written into the folder and the source is left alone} -setup {
    set dir [makeDirectory supply_held]
    set source [makeFile [small_ring] ring.sp]
} -body {
    set path [supply::held_netlist $source $dir 0.7]
    set fh [open $path]
    set held [read $fh]
    close $fh
    set fh [open $source]
    set original [read $fh]
    close $fh
    list [file dirname $path] [lindex [gates $held] 1] [lindex [gates $original] 1]
} -cleanup {
    removeFile ring.sp
    removeDirectory supply_held
} -result [list [file join [temporaryDirectory] supply_held] vload vdd]

test held-no-file {a missing netlist fails} -body {
    supply::held_netlist [file join [temporaryDirectory] no_such.sp] [temporaryDirectory] 0.7
} -returnCodes error -match glob -result {*no_such.sp*}

# SPLIT
# 34 MHz down over 70 mV as designed, 14 MHz up with the loads held
set supplies {0.665 0.7 0.735}

test split-known {a slower ring at high supply, a faster one with the loads held} -match near -body {
    set split [supply::shares $supplies {4.017e9 4.0e9 3.983e9} {3.993e9 4.0005e9 4.007e9}]
    lmap key {dfdvdd dfdvdd_held dfdvdd_loads nominal_gap} {expr {[dict get $split $key] / 1e6}}
} -result {-485.714 200.0 -685.714 0.5 0.01}

test split-swapped {rising as designed and falling when held gives the opposite shares} -match near -body {
    set split [supply::shares $supplies {3.993e9 4.0e9 4.007e9} {4.017e9 4.0e9 3.983e9}]
    lmap key {dfdvdd dfdvdd_held dfdvdd_loads} {expr {[dict get $split $key] / 1e6}}
} -result {200.0 -485.714 685.714 0.01}

test split-gap {nominal runs 3 MHz apart fail} -body {
    supply::shares $supplies {4.017e9 4.0e9 3.983e9} {3.993e9 4.003e9 4.007e9}
} -returnCodes error -match glob -result {*differ by 3.00 MHz*}

test split-garbled {a garbled frequency fails} -body {
    supply::shares $supplies {4.017e9 nan 3.983e9} {3.993e9 4.0e9 4.007e9}
} -returnCodes error -match glob -result {*not a finite number*}

test split-short {two frequencies fail} -body {
    supply::shares $supplies {4.017e9 3.983e9} {3.993e9 4.0e9 4.007e9}
} -returnCodes error -match glob -result {*2 values, 3 expected*}

test split-order {supplies out of order fail} -body {
    supply::shares {0.735 0.7 0.665} {4.017e9 4.0e9 3.983e9} {3.993e9 4.0e9 4.007e9}
} -returnCodes error -match glob -result {*do not increase*}

test split-zero {a run that gave no frequency fails} -body {
    supply::shares $supplies {0 4.0e9 3.983e9} {3.993e9 4.0e9 4.007e9}
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
