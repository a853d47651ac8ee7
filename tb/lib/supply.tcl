source [file join [file dirname [info script]] measure.tcl]

namespace eval supply {
    variable loads 8                 ;# node loads Ncl0 to Ncl7 of sairo_ring
    variable net vload
    variable agree 2e6               ;# nominal runs of both netlists, the settling test of blocks::frequency_at
}

# HELD NODE LOADS
# Netlist text with the gates of the ring's node loads moved from vdd to the global net vload,
# and vload driven at volts. Every load must be found exactly once in sairo_ring, with its
# gate on vdd and its channel on its own phase node.
proc supply::hold_loads {text volts} {
    variable loads
    variable net
    measure::check_numbers [list $volts] "held gate voltage"
    if {$volts <= 0} { error "held gate voltage '$volts' is not positive" }
    if {[regexp -line -nocase "^\\s*\\.global\\s.*\\m$net\\M" $text] || [regexp -line -nocase "^\\s*V$net\\s" $text]} {
        error "the netlist already holds $net"
    }
    set lines {}
    set inside 0
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> cell]} {
            set inside [expr {[string tolower $cell] eq "sairo_ring"}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {[regexp -nocase {^(\s*N+cl(\d+))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name k drain gate source bulk rest]} {
            if {!$inside} { error "node load [string trim $name] lies outside sairo_ring" }
            if {$k >= $loads} { error "node load [string trim $name] is not one of the $loads" }
            if {$k in $found} { error "node load $k appears twice" }
            if {[string tolower $gate] ne "vdd"} { error "node load [string trim $name] has its gate on $gate, not vdd" }
            if {$drain ne "ph$k" || $source ne "ph$k"} {
                error "node load [string trim $name] has its channel on $drain and $source, not ph$k"
            }
            lappend found $k
            set line "$name $drain $net $source $bulk$rest"
        }
        lappend lines $line
    }
    if {[llength $found] != $loads} {
        error "[llength $found] node loads found in sairo_ring, $loads expected"
    }
    set head [list "* Diagnostic copy: node-load gates of sairo_ring held on $net at $volts V" \
        ".global $net" "V$net $net 0 $volts"]
    return [join [concat $head $lines] \n]
}

# Writes the held copy of the netlist at source into dir and returns its path
proc supply::held_netlist {source dir volts} {
    set fh [open $source]
    set text [read $fh]
    close $fh
    set path [file join $dir held_loads.sp]
    set fh [open $path w]
    puts $fh [supply::hold_loads $text $volts]
    close $fh
    return $path
}

# SPLIT
# df/dvdd (Hz/V) as designed and with the loads held, and the loads' share, from frequencies
# {low nominal high} (Hz) of each netlist at the supplies {low nominal high} (V)
proc supply::shares {supplies designed held} {
    variable agree
    foreach list [list $supplies $designed $held] what {supplies "designed runs" "held runs"} {
        if {[llength $list] != 3} { error "$what: [llength $list] values, 3 expected" }
        measure::check_numbers $list $what
    }
    lassign $supplies low nominal high
    if {!($low < $nominal && $nominal < $high)} { error "supplies $supplies do not increase" }
    foreach f [concat $designed $held] {
        if {$f <= 0} { error "frequency '$f' is not positive" }
    }
    set gap [expr {[lindex $held 1] - [lindex $designed 1]}]
    if {abs($gap) > $agree} {
        error [format "the nominal runs differ by %.2f MHz, so the held copy changes more than the load gates" \
            [expr {$gap / 1e6}]]
    }
    set span [expr {$high - $low}]
    set slope [expr {([lindex $designed 2] - [lindex $designed 0]) / $span}]
    set slope_held [expr {([lindex $held 2] - [lindex $held 0]) / $span}]
    return [dict create dfdvdd $slope dfdvdd_held $slope_held dfdvdd_loads [expr {$slope - $slope_held}] \
        nominal_gap $gap]
}
