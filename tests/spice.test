package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib spice.tcl]
source [file join $root tb lib measure.tcl]
set cases [file join $root tests cases]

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

# SCRATCH FOLDERS
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp sairo-spice-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
file copy [file join $cases spice_fake_ngspice.sh] [file join $scratch bin ngspice]
file attributes [file join $scratch bin ngspice] -permissions 0755

# Run spice::run on the fake ngspice, which returns the canned log as its output
proc fake_run {log tstop {status 0} {dir ""}} {
    global env scratch cases
    if {$dir eq ""} { set dir [file join $scratch fake] }
    file mkdir $dir
    file copy -force [file join $cases $log] [file join $dir deck.cir]
    set path $env(PATH)
    set env(PATH) [file join $scratch bin]:$path
    set env(SPICE_FAKE_STATUS) $status
    try {
        return [spice::run $dir [file join $dir deck.cir] $tstop]
    } finally {
        set env(PATH) $path
        unset env(SPICE_FAKE_STATUS)
    }
}

# Run a deck from the cases on the real ngspice, in a run folder of its own
proc real_run {deck tstop} {
    global env scratch cases
    set env(SIGNOFF_DIR) [file join $scratch signoff]
    set dir [spice::workdir [file rootname $deck]]
    file copy -force [file join $cases $deck] $dir
    return [list $dir [spice::run $dir [file join $dir $deck] $tstop]]
}

# READ_TABLE

test read_table-1 {good table: names and columns} -body {
    set table [spice::read_table [file join $cases spice_table_good.txt]]
    list [dict keys $table] [dict get $table v(out)]
} -result {{time v(in) v(out)} {0.00000000e+00 2.62500000e-01 5.25000000e-01 5.25000000e-01}}

test read_table-2 {columns are not swapped} -body {
    set table [spice::read_table [file join $cases spice_table_good.txt]]
    list [lindex [dict get $table time] 2] [lindex [dict get $table v(in)] 2] \
        [lindex [dict get $table v(out)] 2]
} -match near -result {2e-10 0.7 0.525 1e-15}

test read_table-3 {garbled number} -body {
    spice::read_table [file join $cases spice_table_garbled.txt]
} -returnCodes error -match glob -result {table *spice_table_garbled.txt, line 3: '2.625000O0e-01' is not a finite number}

test read_table-4 {row with a missing column} -body {
    spice::read_table [file join $cases spice_table_short.txt]
} -returnCodes error -match glob -result {table *spice_table_short.txt, line 4: 2 values for 3 columns}

test read_table-5 {missing file} -body {
    spice::read_table [file join $cases spice_table_none.txt]
} -returnCodes error -match glob -result {table *spice_table_none.txt is missing}

test read_table-6 {not a number} -body {
    spice::read_table [file join $cases spice_table_nan.txt]
} -returnCodes error -match glob -result {*line 3: '-nan' is not a finite number}

test read_table-7 {empty file, and no file handle left open} -body {
    set before [llength [file channels]]
    catch {spice::read_table [file join $cases spice_table_empty.txt]} message
    list $message [expr {[llength [file channels]] - $before}]
} -match glob -result {{table *spice_table_empty.txt has no header line} 0}

# VALUE

test value-1 {last value of a name} -body {
    spice::value "t_rise = 1e-10\nt_fall = 3e-10\nt_rise = 2.5E-10\n" t_rise
} -result 2.5E-10

test value-2 {a dotted name matches only itself} -body {
    spice::value "dcoxf = 1\ndco.f = 2\n" dco.f
} -result 2

test value-3 {missing name} -body {
    spice::value "t_fall = 3e-10\n" t_rise
} -returnCodes error -match glob -result {no value for t_rise*}

test value-4 {garbled value} -body {
    spice::value "t_rise = e-\n" t_rise
} -returnCodes error -match glob -result {no value for t_rise*}

test value-5 {empty value after a failed meas} -body {
    spice::value "t_bad =\n" t_bad
} -returnCodes error -match glob -result {no value for t_bad*}

# ENVIRONMENT

test env-1 {header and netlist from the signoff variables} -body {
    set env(SIGNOFF_HEADER) [file join $cases spice_table_good.txt]
    set env(SIGNOFF_NETLIST) [file join $cases spice_divider.cir]
    list [file tail [spice::header]] [file tail [spice::netlist]]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {spice_table_good.txt spice_divider.cir}

test env-2 {header not set} -body {
    spice::header
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test env-3 {netlist set to a missing file} -body {
    set env(SIGNOFF_NETLIST) [file join $cases spice_none.sp]
    spice::netlist
} -cleanup {
    unset env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {netlist *spice_none.sp is missing}

test env-4 {project root, called after sourcing} -body {
    spice::root
} -result $root

test workdir-1 {run folder with its .spiceinit} -body {
    set env(SIGNOFF_DIR) [file join $scratch signoff]
    set dir [spice::workdir sub]
    set fh [open [file join $dir .spiceinit]]
    set text [read $fh]
    close $fh
    list [file tail $dir] [regexp -line {^set num_threads=1$} $text] \
        [regexp -line {^osdi .*/asap7/models/osdi/bsimcmg.osdi$} $text]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result {sub 1 1}

test workdir-2 {no signoff folder} -body {
    spice::workdir
} -returnCodes error -match glob -result {SIGNOFF_DIR is not set*}

# RUN, CANNED LOGS

test run-1 {good log} -body {
    spice::value [fake_run spice_log_good.txt 2e-9] t_rise
} -result 1.1075E-10

test run-2 {aborted transient} -body {
    fake_run spice_log_timestep.txt 2e-9
} -returnCodes error -match glob -result {ngspice failed in *deck.log: doAnalyses: TRAN:  Timestep too small*}

test run-3 {failed meas} -body {
    fake_run spice_log_meas.txt 2e-9
} -returnCodes error -match glob -result {ngspice failed in *deck.log: Error: measure  t_bad*}

test run-4 {unknown subcircuit} -body {
    fake_run spice_log_subckt.txt 2e-9
} -returnCodes error -match glob -result {ngspice failed in *: Error: unknown subckt*}

test run-5 {no end reported} -body {
    fake_run spice_log_noend.txt 2e-9
} -returnCodes error -match glob -result {ngspice run in *deck.log did not report its end*}

test run-6 {stopped early without a message} -body {
    fake_run spice_log_short.txt 2e-9
} -returnCodes error -match glob -result {ngspice run in *deck.log stopped at 1.25E-09 s of 2e-9 s}

test run-7 {non-zero exit after a complete log} -body {
    fake_run spice_log_good.txt 2e-9 1
} -returnCodes error -match glob -result {ngspice exited with an error in *deck.log: *}

test run-8 {run folder given relative to the working folder} -body {
    set here [pwd]
    cd $scratch
    try {
        spice::value [fake_run spice_log_good.txt 2e-9 0 relative] t_rise
    } finally {
        cd $here
    }
} -result 1.1075E-10

test run-9 {no ngspice on the path} -body {
    set path $env(PATH)
    set env(PATH) [file join $scratch empty]
    file mkdir [file join $scratch missing]
    try {
        spice::run [file join $scratch missing] deck.cir 2e-9
    } finally {
        set env(PATH) $path
    }
} -returnCodes error -match glob -result {*couldn't execute "ngspice"*}

test run-10 {each run leaves its own CPU record} -body {
    fake_run spice_log_good.txt 2e-9
    set cpu [spice::cpu_seconds [file join $scratch fake deck.log]]
    expr {$cpu >= 0.0 && $cpu < 5.0}
} -result 1

# CPU RECORDS

proc cpu_record {name text} {
    global scratch
    set path [file join $scratch cpu $name.cpu]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return [file join $scratch cpu $name.log]
}

test cpu-1 {user and system seconds add} -body {
    spice::cpu_seconds [cpu_record good "1712.41 3.59\n"]
} -result 1716.0

test cpu-2 {notice of a failed command before the figures} -body {
    spice::cpu_seconds [cpu_record failed "Command exited with non-zero status 1\n12.50 0.25\n"]
} -result 12.75

test cpu-3 {garbled record} -body {
    spice::cpu_seconds [cpu_record garbled "12.5s\n"]
} -returnCodes error -match glob -result {spice: CPU record *garbled.cpu reads '12.5s'}

test cpu-4 {missing record} -body {
    spice::cpu_seconds [file join $scratch cpu none.log]
} -returnCodes error -match glob -result {spice: no CPU record *none.cpu}

# RUN SIDE BY SIDE, CANNED LOGS

# Run spice::run_all on the fake ngspice, one folder a canned log
proc fake_run_all {logs tstop} {
    global env scratch cases
    set runs {}
    set k 0
    foreach log $logs {
        set dir [file join $scratch all[incr k]]
        file mkdir $dir
        file copy -force [file join $cases $log] [file join $dir deck.cir]
        lappend runs [list $dir [file join $dir deck.cir] $tstop]
    }
    set path $env(PATH)
    set env(PATH) [file join $scratch bin]:$path
    try {
        return [spice::run_all $runs]
    } finally {
        set env(PATH) $path
    }
}

test run_all-1 {two good runs: each log in the order given} -body {
    set logs [fake_run_all {spice_log_good.txt spice_log_short.txt} 1e-9]
    list [llength $logs] [spice::value [lindex $logs 0] t_rise] \
        [regexp {tran_end = 1.25E-09} [lindex $logs 1]]
} -result {2 1.1075E-10 1}

test run_all-2 {the second run fails} -body {
    fake_run_all {spice_log_good.txt spice_log_timestep.txt} 2e-9
} -returnCodes error -match glob -result {ngspice failed in *all2/deck.log: doAnalyses: TRAN:  Timestep too small*}

test run_all-3 {the first run fails, and the second is still waited for} -body {
    set before [llength [file channels]]
    catch {fake_run_all {spice_log_noend.txt spice_log_good.txt} 2e-9} message
    list $message [expr {[llength [file channels]] - $before}]
} -match glob -result {{ngspice run in *all1/deck.log did not report its end} 0}

test run_all-4 {both runs fail: both are named} -body {
    fake_run_all {spice_log_short.txt spice_log_meas.txt} 2e-9
} -returnCodes error -match glob -result {ngspice run in *all1/deck.log stopped at 1.25E-09 s of 2e-9 s
ngspice failed in *all2/deck.log: Error: measure  t_bad*}

test run_all-5 {a run that is not dir, deck and stop time} -body {
    spice::run_all {{a b}}
} -returnCodes error -result {spice: run 'a b' is not {dir deck tstop}}

# RUN, NGSPICE

test ngspice-1 {resistor divider: 3/4 of the input, edge at mid-swing} -body {
    lassign [real_run spice_divider.cir 2e-9] dir text
    set table [spice::read_table [file join $dir spice_divider.txt]]
    set rises [measure::crossings [dict get $table time] [dict get $table v(out)] 0.2625 rise]
    set flat [lsearch -real -sorted -bisect [dict get $table time] 400e-12]
    list [expr {[lindex [dict get $table v(out)] $flat] / [lindex [dict get $table v(in)] $flat]}] \
        [expr {[spice::value $text t_rise] * 1e12}] [expr {[lindex $rises 0] * 1e12}]
} -match near -result {0.75 110.75 110.75 0.01}

test ngspice-2 {failed meas} -body {
    real_run spice_divider_badmeas.cir 2e-9
} -returnCodes error -match glob -result {ngspice failed in *spice_divider_badmeas.log: Error: measure  t_rise*}

test ngspice-3 {two real runs side by side, each in its own folder} -body {
    set env(SIGNOFF_DIR) [file join $scratch signoff]
    set runs {}
    foreach name {left right} {
        set dir [spice::workdir $name]
        file copy -force [file join $cases spice_divider.cir] $dir
        lappend runs [list $dir [file join $dir spice_divider.cir] 2e-9]
    }
    lmap text [spice::run_all $runs] { expr {[spice::value $text t_rise] * 1e12} }
} -match near -result {110.75 110.75 0.01}

# PLAIN DECKS

proc plain_setup {params} {
    global env scratch cases
    set env(SIGNOFF_DIR) [file join $scratch signoff]
    set env(SIGNOFF_HEADER) [file join $cases spice_plain_header.sp]
    set env(SIGNOFF_NETLIST) [file join $cases spice_plain_cells.sp]
    set dir [spice::workdir plain]
    spice::setup $dir $params
    return $dir
}

test setup-1 {header, netlist and parameters in order} -body {
    set dir [plain_setup {vin 0.7 rtop 1000}]
    set fh [open [file join $dir setup.inc]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [llength $lines] [string match {.include *spice_plain_header.sp} [lindex $lines 0]] \
        [string match {.include *spice_plain_cells.sp} [lindex $lines 1]] [lrange $lines 2 end]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {4 1 1 {{.param vin=0.7} {.param rtop=1000}}}

test setup-5 {a header of the run's own, such as a seeded copy} -body {
    set dir [plain_setup {vin 0.7}]
    set copy [file join $dir seeded_header.sp]
    file copy -force [file join $cases spice_plain_header.sp] $copy
    spice::setup $dir {vin 0.7} "" $copy
    set fh [open [file join $dir setup.inc]]
    set first [lindex [split [read $fh] \n] 0]
    close $fh
    string match {.include *seeded_header.sp} $first
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result 1

test setup-6 {missing header copy} -body {
    set dir [plain_setup {vin 0.7}]
    spice::setup $dir {vin 0.7} "" [file join $cases spice_none.sp]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {spice: header *spice_none.sp is missing}

test setup-2 {a value that is not a number} -body {
    plain_setup {vin 0.7V}
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -result {spice: parameter vin = '0.7V' is not a number}

test setup-3 {odd list} -body {
    plain_setup {vin}
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -result {spice: parameters 'vin' are not name value pairs}

test setup-4 {missing netlist copy} -body {
    set env(SIGNOFF_DIR) [file join $scratch signoff]
    set env(SIGNOFF_HEADER) [file join $cases spice_plain_header.sp]
    spice::setup [spice::workdir plain] {vin 0.7} [file join $cases spice_none.sp]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER)
} -returnCodes error -match glob -result {spice: netlist *spice_none.sp is missing}

test plain-1 {plain deck from the cases, parameters from the run folder} -body {
    set dir [plain_setup {vin 0.7 rtop 1000 tstop 2e-9}]
    set text [spice::run $dir [file join $cases spice_plain.sp] 2e-9]
    list [file exists [file join $dir spice_plain.log]] [expr {[spice::value $text t_rise] * 1e12}]
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -match near -result {1 110.75 0.01}

test plain-2 {the run's own value moves the edge: a 3k top resistor halves the input} -body {
    set dir [plain_setup {vin 0.7 rtop 3000 tstop 2e-9}]
    set text [spice::run $dir [file join $cases spice_plain.sp] 2e-9]
    expr {[spice::value $text t_rise] * 1e12}
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -match near -result {116.5 0.1}

test plain-3 {missing deck} -body {
    set dir [plain_setup {vin 0.7 rtop 1000 tstop 2e-9}]
    spice::start $dir [file join $cases spice_plain_none.sp] 2e-9
} -cleanup {
    unset env(SIGNOFF_DIR) env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {spice: deck *spice_plain_none.sp is missing}

file delete -force $scratch
cleanupTests
