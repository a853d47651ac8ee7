source [file join [file dirname [info script]] spice.tcl]

namespace eval mismatch {
    variable seed_list {11 23 37 41 53 67 79 83 97 101 113 127}
}

# SEEDS
# The first count of the fixed seeds, shared by the phases and model benches
proc mismatch::seeds {count} {
    variable seed_list
    measure::check_count $count "mismatch seeds"
    if {$count > [llength $seed_list]} {
        error "mismatch: $count seeds asked for, [llength $seed_list] are named"
    }
    return [lrange $seed_list 0 $count-1]
}

# NETLIST
# Every BSIM-CMG instance (a line starting with N, with its + continuations) gets its own
# threshold draw, delvtrand={agauss(0, sigvt_1fin/sqrt(K), 1)} for K fins. ngspice draws it
# afresh for each instance of a subcircuit. A device line without a plain nfin is an error,
# since it would silently go without mismatch.
proc mismatch::annotate {text} {
    set lines [split $text \n]
    set result {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {![regexp {^\s*[Nn]\S*\s} $line]} {
            lappend result $line
            continue
        }
        set device [list $line]
        while {$i + 1 < $n && [regexp {^\s*\+} [lindex $lines $i+1]]} {
            incr i
            lappend device [lindex $lines $i]
        }
        # An inline comment (from ";") would swallow a draw appended after it, so the draw
        # goes before it and nfin is read from the code alone.
        set joined [join [lmap part $device {lindex [split $part ";"] 0}] " "]
        set name [lindex [regexp -all -inline {\S+} $joined] 0]
        if {[regexp -nocase {delvtrand} $joined]} { error "mismatch: $name has a delvtrand already" }
        set fins [regexp -all -inline -nocase {\mnfin\s*=\s*(\S*)} $joined]
        if {[llength $fins] == 0} { error "mismatch: $name has no nfin" }
        if {[llength $fins] > 2} { error "mismatch: $name gives nfin twice" }
        set value [lindex $fins 1]
        if {![regexp {^[1-9][0-9]*$} $value]} { error "mismatch: $name has nfin '$value', not a whole number of fins" }
        set last [lindex $device end]
        set cut [string first ";" $last]
        set draw "delvtrand={agauss(0, sigvt_1fin/sqrt($value), 1)}"
        if {$cut < 0} {
            lset device end "[string trimright $last] $draw"
        } else {
            lset device end "[string trimright [string range $last 0 $cut-1]] $draw [string range $last $cut end]"
        }
        lappend result {*}$device
    }
    return [join $result \n]
}

# HEADER
# ngspice 45 takes the first ".option seed" that it reads and warns about the others, so a seed
# set after the corner's header (".option seed=1") is ignored. The header is copied with the
# seed line replaced.
proc mismatch::seed_header {text seed} {
    if {![regexp {^[1-9][0-9]*$} $seed]} { error "mismatch: seed '$seed' is not a positive whole number" }
    set result {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.options?\s.*\mseed\s*=} $line]} {
            if {![regexp -nocase {^\s*\.options?\s+seed\s*=\s*\S+\s*$} $line]} {
                error "mismatch: the header's seed line '$line' sets more than the seed"
            }
            if {$found} continue
            lappend result ".option seed=$seed"
            set found 1
        } else {
            lappend result $line
        }
    }
    if {!$found} { set result [linsert $result 0 ".option seed=$seed"] }
    return [join $result \n]
}

# RUN FOLDER
# Writes the run's setup.inc (spice::setup) with the sample netlist and a seeded header copy,
# both in dir. Returns the path of setup.inc.
proc mismatch::setup {dir params seed} {
    set netlist [file join $dir mismatch_netlist.spice]
    set header [file join $dir mismatch_header.spice]
    mismatch::save $netlist [mismatch::annotate [mismatch::file_text [spice::netlist]]]
    mismatch::save $header [mismatch::seed_header [mismatch::file_text [spice::header]] $seed]
    return [spice::setup $dir $params $netlist $header]
}

proc mismatch::file_text {path} {
    if {![file readable $path]} { error "mismatch: $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc mismatch::save {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}
