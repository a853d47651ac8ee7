source [file join [file dirname [info script]] lib spice.tcl]

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable benches {bias bbpd dco phases div divlow}
    variable corners {ss_cold ff_hot_low ss_passives_low ff_passives_high ss_cold_passives_low}
    variable limits {signoff/sairo.limits.toml signoff/sairo.toml}
    variable records build/crossings
    variable runs build/signoff
    variable csv doc/crossings.csv
}

# ROWS
# The [[spec]] tables of a TOML file as dicts, keeping only plain keys with numbers, strings,
# booleans and lists of strings. A row that its spec keeps to named corners is left out unless
# named is 1.
proc crossings::read_rows {path {named 0}} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set rows {}
    set in_spec 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$in_spec} { lappend rows $row }
            set in_spec [expr {$line eq {[[spec]]}}]
            set row [dict create]
            continue
        }
        if {!$in_spec} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$line_number: unread line '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"\s*(#.*)?$} $value -> text]} {
            dict set row $key $text
        } elseif {[regexp {^\[(.*)\]\s*(#.*)?$} $value -> items]} {
            dict set row $key [regsub -all {[",]} $items " "]
        } elseif {[regexp {^([^#\s]+)\s*(#.*)?$} $value -> word] && ([string is double -strict $word]
                  || $word in {true false})} {
            dict set row $key $word
        } else {
            error "$path:$line_number: unread value '$value'"
        }
    }
    if {$in_spec} { lappend rows $row }

    set kept {}
    foreach row $rows {
        if {![dict exists $row name] || ![dict exists $row figure]} { error "$path: a spec row without name or figure" }
        if {![dict exists $row min] && ![dict exists $row max]} { error "$path: row [dict get $row name] has no limit" }
        if {[dict exists $row corners] && !$named} continue
        lappend kept $row
    }
    return $kept
}

# Rows of one bench from every limits file, in file order
proc crossings::bench_rows {rows bench} {
    set found {}
    foreach row $rows {
        if {[string match $bench.* [dict get $row figure]]} { lappend found $row }
    }
    return $found
}

proc crossings::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "<= [dict get $row max]" }
    return [join $parts " and "]
}

# met, missed or missing
proc crossings::judge {row figures} {
    set name [lindex [split [dict get $row figure] .] 1]
    if {![dict exists $figures $name]} { return missing }
    set value [dict get $figures $name]
    if {[dict exists $row min] && $value < [dict get $row min]} { return missed }
    if {[dict exists $row max] && $value > [dict get $row max]} { return missed }
    return met
}

# RUN RECORDS
# Figures of a bench's command log, "name = number" lines in order. Other lines are the bench's
# own notes ("N = 12 at 4.4 GHz, ..." among them), but a lone value that is no number is an error.
proc crossings::read_figures {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "$path: figure $name reads '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# The message of a Tcl bench that stopped: the line before the first "while executing" of the
# traceback, with the run folders left out of its paths
proc crossings::bench_error {path} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set index [lsearch -regexp $lines {^\s+while executing$}]
    if {$index < 1} { return "" }
    set message [string trim [lindex $lines $index-1]]
    regsub -all {/\S*/spec/[^/\s]+/[^/\s]+/} $message "" message
    return [string range $message 0 199]
}

# The record that make writes: "status=N wall_s=N config=PATH"
proc crossings::read_record {path} {
    set fh [open $path]
    set text [string trim [read $fh]]
    close $fh
    if {![regexp {^status=(\d+) wall_s=(\d+) config=(\S+)$} $text -> status wall config]} {
        error "$path: record reads '$text'"
    }
    return [list $status $wall $config]
}

# ngspice CPU of a run, the sum over every GNU time record under its folder
proc crossings::cpu_seconds {dir} {
    set total 0.0
    set pending [list $dir]
    while {[llength $pending]} {
        set pending [lassign $pending folder]
        foreach path [glob -nocomplain -directory $folder *.cpu] {
            set total [expr {$total + [spice::cpu_seconds $path]}]
        }
        lappend pending {*}[glob -nocomplain -directory $folder -type d *]
    }
    return $total
}

# One run as a dict: state (not run, stopped, fail, pass, ran, error), status, wall_s, cpu_s, reason,
# figures and the verdict of each row that reads the bench
proc crossings::collect {bench corner rows records runs} {
    set run [dict create bench $bench corner $corner state "not run" status "" wall_s "" cpu_s "" \
        config "" reason "" figures {} verdicts {} values {}]
    set record [file join $records $bench-$corner.rc]
    if {![file exists $record]} {
        dict set run reason "no record $record"
        return $run
    }
    lassign [crossings::read_record $record] status wall config
    dict set run status $status
    dict set run wall_s $wall
    dict set run config $config

    set folder [file join $runs crossings-$bench-$corner]
    set output [file join $records $bench-$corner.log]
    set said [expr {[file readable $output] ? [string trim [exec cat $output]] : ""}]
    if {[regexp -line {the command of bench \S+ exited with \d+:?.*$} $said message]} {
        dict set run state stopped
        dict set run reason [string range $message 0 199]
    }
    set log [file join $folder spec $bench $corner command.log]
    if {![file readable $log]} {
        dict set run state stopped
        if {[dict get $run reason] eq ""} { dict set run reason "no command log $log" }
        return $run
    }
    dict set run figures [crossings::read_figures $log]
    set error [crossings::bench_error $log]
    if {[dict get $run state] eq "stopped" && $error ne ""} { dict set run reason $error }
    if {[file isdirectory [file join $folder spec $bench $corner]]} {
        dict set run cpu_s [format %.0f [crossings::cpu_seconds [file join $folder spec $bench $corner]]]
    }
    if {[dict get $run state] eq "stopped"} { return $run }
    if {[dict size [dict get $run figures]] == 0} {
        dict set run state stopped
        dict set run reason "no figures in $log"
        return $run
    }

    set missed {}
    set bench_rows [crossings::bench_rows $rows $bench]
    foreach row $bench_rows {
        set verdict [crossings::judge $row [dict get $run figures]]
        dict lappend run verdicts [dict get $row name] $verdict
        set name [lindex [split [dict get $row figure] .] 1]
        if {[dict exists $run figures $name]} { dict set run values [dict get $row name] [dict get $run figures $name] }
        if {$verdict ne "met"} { lappend missed "[dict get $row name] $verdict" }
    }
    if {[llength $missed]} {
        dict set run state fail
        dict set run reason [join $missed ", "]
    } elseif {$status != 0} {
        # signoff failed the run for a reason of its own, for example a failure text in the log
        dict set run state error
        set lines [split $said \n]
        dict set run reason [string range [lindex $lines 0] 0 199]
    } elseif {[llength $bench_rows] == 0} {
        dict set run state ran
        dict set run reason "no row reads this bench"
    } else {
        dict set run state pass
    }
    return $run
}

# RESULTS

proc crossings::csv_field {text} {
    if {[regexp {[",\n]} $text]} { return "\"[string map {\" \"\"} $text]\"" }
    return $text
}

# One line for each figure of each run, and one for a run without figures. Rows that read a
# figure give its limit and verdict.
proc crossings::csv {collected rows} {
    set lines [list "# generated by tb/crossings.tcl (make crossings) from the crossing runs under build/; edit nothing here"]
    lappend lines "bench,corner,state,exit,cpu_s,wall_s,config,figure,value,row,limit,verdict,reason"
    foreach run $collected {
        set bench [dict get $run bench]
        set head [list $bench [dict get $run corner] [dict get $run state] [dict get $run status] \
            [dict get $run cpu_s] [dict get $run wall_s] [dict get $run config]]
        set figures [dict get $run figures]
        set reason [dict get $run reason]
        if {[dict size $figures] == 0} {
            lappend lines [join [lmap field [concat $head {"" "" "" "" ""} [list $reason]] {crossings::csv_field $field}] ,]
            continue
        }
        # figures that a row reads but the run did not print
        foreach row [crossings::bench_rows $rows $bench] {
            set name [lindex [split [dict get $row figure] .] 1]
            if {![dict exists $figures $name]} {
                set fields [concat $head [list $name "" [dict get $row name] [crossings::limit_text $row] missing $reason]]
                lappend lines [join [lmap field $fields {crossings::csv_field $field}] ,]
            }
        }
        dict for {name value} $figures {
            set row_name ""
            set limit ""
            set verdict ""
            foreach row [crossings::bench_rows $rows $bench] {
                if {[dict get $row figure] eq "$bench.$name"} {
                    set row_name [dict get $row name]
                    set limit [crossings::limit_text $row]
                    set verdict [crossings::judge $row $figures]
                }
            }
            set fields [concat $head [list $name $value $row_name $limit $verdict $reason]]
            lappend lines [join [lmap field $fields {crossings::csv_field $field}] ,]
        }
    }
    return "[join $lines \n]\n"
}

# The printed table, one line a run
proc crossings::table {collected} {
    set lines [list [format "%-8s %-17s %-8s %4s %7s %7s  %s" bench corner state exit cpu_s wall_s rows]]
    foreach run $collected {
        set verdicts {}
        foreach {name verdict} [dict get $run verdicts] {
            if {[dict exists $run values $name]} {
                lappend verdicts "$name [dict get $run values $name] $verdict"
            } else {
                lappend verdicts "$name $verdict"
            }
        }
        set text [join $verdicts ", "]
        if {[dict get $run state] ni {pass fail}} { set text [dict get $run reason] }
        lappend lines [format "%-8s %-17s %-8s %4s %7s %7s  %s" [dict get $run bench] [dict get $run corner] \
            [dict get $run state] [dict get $run status] [dict get $run cpu_s] [dict get $run wall_s] $text]
    }
    return [join $lines \n]
}

# MAIN

proc crossings::main {argv} {
    variable root
    variable benches
    variable corners
    variable limits
    variable records
    variable runs
    variable csv
    foreach {option value} $argv {
        switch -- $option {
            -benches { set benches $value }
            -corners { set corners $value }
            -limits { set limits $value }
            -records { set records $value }
            -runs { set runs $value }
            -csv { set csv $value }
            default { error "crossings: unknown option '$option'" }
        }
    }
    if {[llength $argv] % 2} { error "crossings: option [lindex $argv end] has no value" }
    set rows {}
    foreach path $limits { lappend rows {*}[crossings::read_rows $path] }

    set collected {}
    foreach bench $benches {
        foreach corner $corners {
            lappend collected [crossings::collect $bench $corner $rows $records $runs]
        }
    }
    set fh [open $csv w]
    puts -nonewline $fh [crossings::csv $collected $rows]
    close $fh
    puts [crossings::table $collected]
    puts "written $csv"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd $crossings::root
    crossings::main $::argv
}
