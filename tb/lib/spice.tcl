namespace eval spice {}
source [file join [file dirname [info script]] measure.tcl]

# SIGNOFF ENVIRONMENT
proc spice::env {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run the bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc spice::header {} {
    set path [spice::env HEADER]
    if {![file readable $path]} { error "header $path is missing" }
    return $path
}

proc spice::netlist {} {
    set path [spice::env NETLIST]
    if {![file readable $path]} { error "netlist $path is missing" }
    return $path
}

# Taken while this file is sourced, because [info script] names the caller's script later on.
namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc spice::root {} {
    variable root
    return $root
}

# The logic for d_cosim, built by 'make cosim'
proc spice::cosim_library {} {
    variable root
    set path [file join $root build cosim sairo_cosim.so]
    if {![file readable $path]} { error "logic library $path is missing: run 'make cosim' first" }
    return $path
}

# Every run gets one thread and the BSIM-CMG model, from a .spiceinit in its own folder.
proc spice::workdir {{sub ""}} {
    set dir [spice::env DIR]
    if {$sub ne ""} { set dir [file join $dir $sub] }
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $fh
    return $dir
}

# RUN SETUP
# A plain deck under tb/ starts with ".include setup.inc", which ngspice finds in the run folder.
# It holds the corner's header, the netlist (or a copy of it, such as a mismatch sample) and
# one .param line for each value that the run sets. A mismatch sample passes its own header. The deck's control block reads a value
# through ".csparam name={name}" as $&name.
proc spice::setup {dir params {netlist ""} {header ""}} {
    if {$netlist eq ""} { set netlist [spice::netlist] }
    if {$header eq ""} { set header [spice::header] }
    if {![file readable $netlist]} { error "spice: netlist $netlist is missing" }
    if {![file readable $header]} { error "spice: header $header is missing" }
    if {[llength $params] % 2} { error "spice: parameters '$params' are not name value pairs" }
    set lines [list ".include [file normalize $header]" ".include [file normalize $netlist]"]
    foreach {name value} $params {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { error "spice: '$name' is not a parameter name" }
        if {![string is double -strict $value]} { error "spice: parameter $name = '$value' is not a number" }
        lappend lines ".param $name=$value"
    }
    set path [file join $dir setup.inc]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# OUTCOME
# A finished run's log, read without raising on a stopped step, for benches that retry such a
# run: a dict with stopped (0 or 1) and tend (s). A run that ended early counts as stopped. An
# aborted transient is followed by error lines about the missing vectors, so error lines count
# only in a run that did not fail on its step, and a log with no end line is raised. who
# names the bench in the errors.
proc spice::outcome {text tstop who} {
    measure::check_numbers [list $tstop] "stop time"
    set failed 0
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small} $line]} {
            set failed 1
        } elseif {[regexp {^\s*Error[: ]} $line] || [regexp -nocase {could not find|unknown subckt} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {!$failed && [llength $errors]} {
        error "$who: the run failed before its transient: [lindex $errors 0]"
    }
    if {![regexp {tran_end = (\S*)} $text -> tend]} {
        error "$who: the log does not report the end of the run"
    }
    measure::check_numbers [list $tend] "end of the run"
    return [dict create stopped [expr {$failed || $tend < 0.999 * $tstop}] tend $tend]
}

# RUN
# A deck's control block must end with "echo tran_end = $&tend", where tend is the last time
# point, because ngspice exits 0 after an aborted transient.
proc spice::run {dir deck tstop} {
    return [spice::finish [spice::start $dir $deck $tstop]]
}

# Start ngspice on a deck in the background. Returns a handle for spice::finish. ngspice runs in
# dir, where a plain deck from tb/ finds the files that its run writes (see spice::setup).
proc spice::start {dir deck tstop} {
    set dir [file normalize $dir]
    set deck [file normalize $deck]
    spice::on_path ngspice
    if {![file readable $deck]} { error "spice: deck $deck is missing" }
    set log [file join $dir [file rootname [file tail $deck]].log]
    set times [file join $dir [file rootname [file tail $deck]].cpu]
    file delete $times
    set argument [expr {[file dirname $deck] eq $dir ? [file tail $deck] : $deck}]
    set here [pwd]
    cd $dir
    try {
        set channel [open |[list [spice::time_command] -o $times -f "%U %S" ngspice -b $argument >& $log] w]
    } finally {
        cd $here
    }
    return [dict create channel $channel log $log tstop $tstop cpu $times]
}

proc spice::on_path {program} {
    foreach folder [split $::env(PATH) :] {
        if {$folder ne "" && [file executable [file join $folder $program]]} { return }
    }
    error "spice: couldn't execute \"$program\": it is not on the path"
}

# True once a run from spice::start has ended. GNU time, which waits for ngspice, stays a
# zombie until spice::finish closes the channel, so the state is read from /proc.
proc spice::ended {handle} {
    foreach process [pid [dict get $handle channel]] {
        if {[catch {open /proc/$process/stat} channel]} continue
        set text [read $channel]
        close $channel
        set state [lindex [string range $text [string last ")" $text]+1 end] 0]
        if {$state ni {Z X}} { return 0 }
    }
    return 1
}

# CPU seconds of this process and of every child it has waited for, from /proc
proc spice::process_cpu_seconds {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text]+1 end]]
    lassign [lrange $fields 11 14] utime stime cutime cstime
    return [expr {($utime + $stime + $cutime + $cstime) / double([exec getconf CLK_TCK])}]
}

# GNU time (package time) records each run's own CPU. ngspice's "Transient analysis time" is
# wall-clock in the installed build and counts a failed run twice, so it is never used.
proc spice::time_command {} {
    foreach path {/usr/bin/time /bin/time} {
        if {[file executable $path]} { return $path }
    }
    error "spice: GNU time is missing (install the package time)"
}

# User and system CPU seconds of a finished run, from the file that GNU time wrote beside its
# log. Takes the log's path or the deck's.
proc spice::cpu_seconds {path} {
    set times [file rootname $path].cpu
    if {![file readable $times]} { error "spice: no CPU record $times" }
    set fh [open $times]
    set text [string trim [read $fh]]
    close $fh
    # GNU time puts a notice line before its figures when the command exits non-zero.
    set line [lindex [split $text \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $line -> user system]} {
        error "spice: CPU record $times reads '$text'"
    }
    return [expr {$user + $system}]
}

# Wait for a run from spice::start and check its log. Returns the log's text.
proc spice::finish {handle} {
    set log [dict get $handle log]
    set tstop [dict get $handle tstop]
    set status [catch {close [dict get $handle channel]} message]
    if {![file readable $log]} { error "ngspice wrote no log $log: $message" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        foreach pattern {
            {^\s*Error[: ]}
            {(?i)timestep too small}
            {(?i)simulation interrupted}
            {(?i)transient solution failed}
            {(?i)could not find}
            {(?i)unknown subckt}
            {(?i)doAnalyses: }
        } {
            if {[regexp $pattern $line]} {
                error "ngspice failed in $log: [string trim $line]"
            }
        }
    }
    if {$status} {
        error "ngspice exited with an error in $log: $message"
    }
    if {![regexp {tran_end = ([-+0-9.eE]+)} $text -> tend]} {
        error "ngspice run in $log did not report its end"
    }
    if {$tend < 0.999 * $tstop} {
        error "ngspice run in $log stopped at $tend s of $tstop s"
    }
    return $text
}

# Runs side by side, each a list {dir deck tstop}. Every run is waited for before any
# failure is raised, so no ngspice is left running. Returns the logs in the order given.
proc spice::run_all {runs} {
    set handles {}
    set failures {}
    foreach run $runs {
        if {[llength $run] != 3} { error "spice: run '$run' is not {dir deck tstop}" }
        if {[catch {spice::start {*}$run} handle]} {
            lappend failures $handle
            lappend handles {}
        } else {
            lappend handles $handle
        }
    }
    set logs {}
    foreach handle $handles {
        if {$handle eq ""} {
            lappend logs {}
        } elseif {[catch {spice::finish $handle} text]} {
            lappend failures $text
            lappend logs {}
        } else {
            lappend logs $text
        }
    }
    if {[llength $failures]} { error [join $failures \n] }
    return $logs
}

# Values printed by a deck as "name = number"
proc spice::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\[-+0-9.eE\]+)" $line -> v]} {
            set found $v
        }
    }
    if {$found eq "" || ![string is double -strict $found]} {
        error "no value for $name in the ngspice log"
    }
    return $found
}

# WRDATA
# wrdata with "set wr_singlescale" and "set wr_vecnames": a header line, then one column of
# time and one of each vector.
proc spice::read_table {path} {
    if {![file readable $path]} { error "table $path is missing" }
    set fh [open $path]
    set header [gets $fh]
    set names [regexp -all -inline {\S+} $header]
    if {[llength $names] < 2} {
        close $fh
        error "table $path has no header line"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    while {[gets $fh line] >= 0} {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != [llength $names]} {
            close $fh
            error "table $path, line $row: [llength $values] values for [llength $names] columns"
        }
        set i 0
        foreach v $values {
            if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} finite] || !$finite} {
                close $fh
                error "table $path, line $row: '$v' is not a finite number"
            }
            lset columns $i end+1 $v
            incr i
        }
    }
    close $fh
    set result [dict create]
    foreach name $names column $columns { dict set result $name $column }
    return $result
}
