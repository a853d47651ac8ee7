source [file join [file dirname [info script]] measure.tcl]

namespace eval supply {
    variable cell sairo_ring
    variable net vload
    variable agree 2e6               ;# nominal runs of both netlists, the settling test of blocks::frequency_at
}

# HELD RING SUPPLY
# Netlist text with every device terminal of sairo_ring that sits on vdd moved to the global net
# vload, and vload driven at volts. The ports stay, so only what the ring itself draws from vdd is
# held. A ring with no device on vdd, a second definition or a device line continued on the next
# line fails, because the copy would then hold less than it claims.
proc supply::hold_ring {text volts} {
    variable cell
    variable net
    measure::check_numbers [list $volts] "held supply"
    if {$volts <= 0} { error "held supply '$volts' is not positive" }
    if {[regexp -line -nocase "^\\s*\\.global\\s.*\\m$net\\M" $text] || [regexp -line -nocase "^\\s*V$net\\s" $text]} {
        error "the netlist already holds $net"
    }
    set lines {}
    set inside 0
    set seen 0
    set device 0
    set moved 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {[string tolower $name] eq $cell}]
            if {$inside} {
                if {$seen} { error "$cell is defined twice" }
                set seen 1
            }
            set device 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*\+} $line]} {
            if {$device} { error "a device line of $cell is continued: [string trim $line]" }
        } elseif {$inside && [regexp -nocase {^\s*([nmcr])\S*\s} $line -> kind]} {
            set device 1
            set count [expr {[string tolower $kind] in {n m} ? 4 : 2}]
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] <= $count} { error "device line of $cell too short: [string trim $line]" }
            set changed 0
            for {set k 1} {$k <= $count} {incr k} {
                if {[string tolower [lindex $fields $k]] eq "vdd"} {
                    lset fields $k $net
                    set changed 1
                    incr moved
                }
            }
            if {$changed} {
                regexp {^(\s*)} $line -> indent
                set rest {}
                regexp "^\\s*(?:\\S+\\s+){[expr {$count + 1}]}(.*)\$" $line -> rest
                set line "$indent[join [lrange $fields 0 $count] { }] $rest"
            }
        } else {
            set device 0
        }
        lappend lines $line
    }
    if {!$seen} { error "the netlist has no $cell" }
    if {$moved == 0} { error "no device terminal of $cell sits on vdd, so the held copy would hold nothing" }
    set head [list "* Diagnostic copy: the supply of $cell held on $net at $volts V" \
        ".global $net" "V$net $net 0 $volts"]
    return [join [concat $head $lines] \n]
}

# Writes the held copy of the netlist at source into dir and returns its path
proc supply::held_netlist {source dir volts} {
    set fh [open $source]
    set text [read $fh]
    close $fh
    set path [file join $dir held_ring.sp]
    set fh [open $path w]
    puts $fh [supply::hold_ring $text $volts]
    close $fh
    return $path
}

# SPLIT
# df/dvdd (Hz/V) as designed and with the ring's supply held, and the ring's share, from frequencies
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
        error [format "the nominal runs differ by %.2f MHz, so the held copy changes more than the ring's supply" \
            [expr {$gap / 1e6}]]
    }
    set span [expr {$high - $low}]
    set slope [expr {([lindex $designed 2] - [lindex $designed 0]) / $span}]
    set slope_held [expr {([lindex $held 2] - [lindex $held 0]) / $span}]
    return [dict create dfdvdd $slope dfdvdd_held $slope_held dfdvdd_ring [expr {$slope - $slope_held}] \
        nominal_gap $gap]
}
