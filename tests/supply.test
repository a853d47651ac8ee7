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

# A small ring with devices and a capacitor on vdd, and another cell whose vdd stays
proc small_ring {} {
    return [join [list ".subckt sairo_ring vdd vss vr ph0 ph1" \
        "Ncl0 vss ph0 vss vss nmos_slvt l=20n nfin=4500 ; load" \
        "Npq q_b bbq vdd vdd pmos_slvt l=20n nfin=4 ; buffer" \
        "Npa half_a en vdd vdd pmos_slvt l=20n nfin=2" \
        "Cdd vdd vss 1f" \
        "Cw0 ph0 vss {cwire}" \
        ".ends sairo_ring" \
        ".subckt other vdd vss" \
        "Npx x y vdd vdd pmos_slvt l=20n nfin=1" \
        ".ends other"] \n]
}

# Devices whose terminals changed, with their changed lines
proc changed {before after} {
    set result {}
    foreach a [split $before \n] b [lrange [split $after \n] 3 end] {
        if {$a ne $b} { lappend result $b }
    }
    return $result
}

# HELD RING SUPPLY
test hold-ring {every vdd terminal of the ring's own netlist moves to vload} -body {
    set text [ring_text]
    set held [supply::hold_ring $text 0.7]
    set moved 0
    set names {}
    foreach line [changed $text $held] {
        incr moved [regexp -all {\mvload\M} $line]
        if {[regexp -all {\mvdd\M} [join [lrange $line 1 4]]]} { lappend names [lindex $line 0] }
    }
    set expected 0
    set inside 0
    foreach line [split $text \n] {
        if {[string match .subckt* $line]} { set inside 1; continue }
        if {$inside && [regexp {^[NC]} $line]} {
            set count [expr {[string index $line 0] eq "N" ? 4 : 2}]
            foreach node [lrange $line 1 $count] { if {$node eq "vdd"} { incr expected } }
        }
    }
    list [lrange [split $held \n] 1 2] [expr {$moved == $expected && $expected > 0}] $names
} -result {{{.global vload} {Vvload vload 0 0.7}} 1 {}}

test hold-lines {drain, gate, source, bulk and a capacitor node move, with the rest of each line kept} -body {
    changed [small_ring] [supply::hold_ring [small_ring] 0.7]
} -result {{Npq q_b bbq vload vload pmos_slvt l=20n nfin=4 ; buffer} {Npa half_a en vload vload pmos_slvt l=20n nfin=2} {Cdd vload vss 1f}}

test hold-other {a device on vdd in another cell stays} -body {
    lindex [split [supply::hold_ring [small_ring] 0.7] \n] end-1
} -result {Npx x y vdd vdd pmos_slvt l=20n nfin=1}

test hold-voltage {the held source takes the voltage given} -body {
    lindex [split [supply::hold_ring [small_ring] 0.735] \n] 2
} -result {Vvload vload 0 0.735}

test hold-nothing {a ring with nothing on vdd fails} -body {
    supply::hold_ring [join [list ".subckt sairo_ring vdd vss ph0" "Ncl0 vss ph0 vss vss nmos_slvt" ".ends"] \n] 0.7
} -returnCodes error -match glob -result {*would hold nothing*}

test hold-no-ring {a netlist without the ring fails} -body {
    supply::hold_ring [string map {sairo_ring sairo_other} [small_ring]] 0.7
} -returnCodes error -match glob -result {*has no sairo_ring*}

test hold-twice {a ring defined twice fails} -body {
    supply::hold_ring "[small_ring]\n[small_ring]" 0.7
} -returnCodes error -match glob -result {*defined twice*}

test hold-continued {a continued device line in the ring fails} -body {
    supply::hold_ring [string map {"nfin=4 ; buffer" "\n+ nfin=4"} [small_ring]] 0.7
} -returnCodes error -match glob -result {*is continued*}

test hold-again {a copy that already holds vload fails} -body {
    supply::hold_ring [supply::hold_ring [small_ring] 0.7] 0.7
} -returnCodes error -match glob -result {*already holds vload*}

test hold-empty {an empty netlist fails} -body {
    supply::hold_ring "" 0.7
} -returnCodes error -match glob -result {*has no sairo_ring*}

test hold-volts {a garbled voltage fails} -body {
    supply::hold_ring [small_ring] 0.7V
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
    list [file dirname $path] [lindex [split $held \n] 5] [lindex [split $original \n] 2]
} -cleanup {
    removeFile ring.sp
    removeDirectory supply_held
} -result [list [file join [temporaryDirectory] supply_held] {Npq q_b bbq vload vload pmos_slvt l=20n nfin=4 ; buffer} {Npq q_b bbq vdd vdd pmos_slvt l=20n nfin=4 ; buffer}]

test held-no-file {a missing netlist fails} -body {
    supply::held_netlist [file join [temporaryDirectory] no_such.sp] [temporaryDirectory] 0.7
} -returnCodes error -match glob -result {*no_such.sp*}

# SPLIT
# 34 MHz down over 70 mV as designed, 14 MHz up with the ring's supply held
set supplies {0.665 0.7 0.735}

test split-known {a slower ring at high supply, a faster one with the ring's supply held} -match near -body {
    set split [supply::shares $supplies {4.017e9 4.0e9 3.983e9} {3.993e9 4.0005e9 4.007e9}]
    lmap key {dfdvdd dfdvdd_held dfdvdd_ring nominal_gap} {expr {[dict get $split $key] / 1e6}}
} -result {-485.714 200.0 -685.714 0.5 0.01}

test split-swapped {rising as designed and falling when held gives the opposite shares} -match near -body {
    set split [supply::shares $supplies {3.993e9 4.0e9 4.007e9} {4.017e9 4.0e9 3.983e9}]
    lmap key {dfdvdd dfdvdd_held dfdvdd_ring} {expr {[dict get $split $key] / 1e6}}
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
