package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tb crossings.tcl]

set rows [crossings::read_rows [file join $cases crossings_limits.toml]]

# A records folder and a runs folder for one crossing run, as make and signoff sim leave them.
# log is a case file for the bench's command log, or "" for none.
proc fake_run {bench corner record log {said ""}} {
    set top [makeDirectory crossings_[incr ::fake_count]]
    set records [file join $top records]
    set runs [file join $top runs]
    file mkdir $records $runs
    if {$record ne ""} {
        set fh [open [file join $records $bench-$corner.rc] w]
        puts $fh $record
        close $fh
    }
    if {$said ne ""} { file copy [file join $::cases $said] [file join $records $bench-$corner.log] }
    set folder [file join $runs crossings-$bench-$corner spec $bench $corner]
    file mkdir $folder
    if {$log ne ""} { file copy [file join $::cases $log] [file join $folder command.log] }
    return [list $records $runs $folder]
}

# LIMITS

test rows-kept {spec rows with their limits, the corner-limited row left out} -body {
    lmap row $rows { list [dict get $row name] [crossings::limit_text $row] }
} -result {{range_low {<= 3.0}} {range_high {>= 4.0}} {divider {<= 0}}}

test rows-bench {rows of one bench by the figure's prefix} -body {
    lmap row [crossings::bench_rows $rows div] { dict get $row name }
} -result {divider}

test rows-garbled {a value with a unit after it is an error} -body {
    crossings::read_rows [file join $cases crossings_limits_garbled.toml]
} -returnCodes error -match glob -result {*unread value '3.0 GHz'}

test rows-missing {a missing limits file is an error} -body {
    crossings::read_rows [file join $cases crossings_nofile.toml]
} -returnCodes error -match glob -result {*crossings_nofile.toml*}

# A max row and a min row, each with a value on either side of its limit
test judge-sides {values on either side of a min and of a max} -body {
    set high [lindex $rows 1]
    set low [lindex $rows 0]
    list [crossings::judge $high {f_high_ghz 4.01}] [crossings::judge $high {f_high_ghz 3.99}] \
        [crossings::judge $low {f_low_ghz 2.99}] [crossings::judge $low {f_low_ghz 3.01}] \
        [crossings::judge $low {f_high_ghz 3.5}]
} -result {met missed met missed missing}

# RUNS

test run-missing {a run with no record is not run, with no figures} -body {
    lassign [fake_run dco ss_cold "" ""] records runs
    set run [crossings::collect dco ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run figures] [dict get $run verdicts]
} -result {{not run} {} {}}

test run-pass {a run whose rows are met passes} -body {
    lassign [fake_run dco ss_cold "status=0 wall_s=700 config=tb/crossings.toml" crossings_log_good.txt] records runs
    set run [crossings::collect dco ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run status] [dict get $run wall_s] [dict get $run verdicts] \
        [dict get $run figures]
} -result {pass 0 700 {range_low met range_high met} {f_low_ghz 2.81 f_high_ghz 4.32 overlap_pct 41.5 dco_cpu_s 640.2}}

# The slow log prints its figures in the other order and misses range_high only.
test run-fail {a run that misses a row fails, whatever the order of its figures} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=650 config=tb/crossings.toml" crossings_log_slow.txt] records runs
    set run [crossings::collect dco ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run verdicts] [dict get $run reason]
} -result {fail {range_low met range_high missed} {range_high missed}}

test run-missing-figure {a row whose figure the run did not print fails} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=650 config=tb/crossings.toml" crossings_log_nohigh.txt] records runs
    set run [crossings::collect dco ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run reason]
} -result {fail {range_high missing}}

test run-stopped {a bench that exited non-zero is stopped, with signoff's words} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=40 config=tb/crossings.toml" crossings_log_nohigh.txt crossings_said_stopped.txt] records runs
    set run [crossings::collect dco ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run reason]
} -result {stopped {the command of bench dco exited with 1: spice: run dco_ring stopped; see build/signoff/crossings-dco-ss_cold/spec/dco/ss_cold/command.log}}

test run-stopped-traceback {a stopped Tcl bench gives its own error, not the traceback's source line} -body {
    lassign [fake_run bbpd ss_cold "status=1 wall_s=300 config=tb/crossings.toml" crossings_log_stopped.txt crossings_said_bbpd.txt] records runs
    set run [crossings::collect bbpd ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run reason] [dict get $run figures]
} -result {stopped {ngspice failed in bbpd_offset_2/bbpd.log: doAnalyses: TRAN:  Timestep too small; time = 1.45e-08, timestep = 3.125e-24: trouble with node "vref#branch"} {ramp_offset_ps 2.63}}

test run-no-log {a recorded run with no command log is stopped} -body {
    lassign [fake_run bias ff_hot_low "status=1 wall_s=3 config=tb/crossings.toml" ""] records runs
    set run [crossings::collect bias ff_hot_low $rows $records $runs]
    list [dict get $run state] [string match "no command log*" [dict get $run reason]]
} -result {stopped 1}

test run-no-figures {a command log with no figure is stopped, never a pass} -body {
    lassign [fake_run bias ff_hot_low "status=0 wall_s=30 config=tb/crossings.toml" crossings_said_stopped.txt] records runs
    dict get [crossings::collect bias ff_hot_low $rows $records $runs] state
} -result stopped

test run-no-rows {a bench that no row reads runs through, neither passed nor failed} -body {
    lassign [fake_run bias ss_cold "status=0 wall_s=40 config=tb/crossings.toml" crossings_log_good.txt] records runs
    set run [crossings::collect bias ss_cold $rows $records $runs]
    list [dict get $run state] [dict get $run reason] [dict get $run verdicts]
} -result {ran {no row reads this bench} {}}

test run-unexplained {rows met but signoff exited non-zero is an error, not a pass} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=700 config=tb/crossings.toml" crossings_log_good.txt] records runs
    dict get [crossings::collect dco ss_cold $rows $records $runs] state
} -result error

test run-garbled-figure {a figure that is no number is an error} -body {
    lassign [fake_run dco ss_cold "status=0 wall_s=700 config=tb/crossings.toml" crossings_log_garbled.txt] records runs
    crossings::collect dco ss_cold $rows $records $runs
} -returnCodes error -match glob -result {*figure f_high_ghz reads 'nan'}

test run-garbled-record {a record in another form is an error} -body {
    lassign [fake_run dco ss_cold "status=0 wall_s=700" crossings_log_good.txt] records runs
    crossings::collect dco ss_cold $rows $records $runs
} -returnCodes error -match glob -result {*record reads 'status=0 wall_s=700'}

# CPU

test cpu-sum {the CPU of every GNU time record under a run, nested folders too} -body {
    lassign [fake_run div ss_cold "status=0 wall_s=200 config=tb/crossings.toml" crossings_log_good.txt] records runs folder
    file mkdir [file join $folder div_n12] [file join $folder div_n13 inner]
    foreach {path text} [list div_n12/count.cpu "12.50 0.50" div_n13/inner/count.cpu "Command exited with non-zero status 1\n3.00 1.00"] {
        set fh [open [file join $folder $path] w]
        puts $fh $text
        close $fh
    }
    crossings::cpu_seconds $folder
} -result 17.0

test cpu-garbled {a garbled CPU record is an error} -body {
    lassign [fake_run div ss_cold "status=0 wall_s=200 config=tb/crossings.toml" crossings_log_good.txt] records runs folder
    set fh [open [file join $folder count.cpu] w]
    puts $fh "killed"
    close $fh
    crossings::cpu_seconds $folder
} -returnCodes error -match glob -result {*count.cpu reads 'killed'}

# RESULTS

test csv-lines {the results file: its first line says it is generated, one line a figure or a run} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=650 config=tb/crossings.toml" crossings_log_nohigh.txt] records runs
    set collected [list [crossings::collect dco ss_cold $rows $records $runs] \
        [crossings::collect dco ff_hot_low $rows $records $runs]]
    set lines [split [string trim [crossings::csv $collected $rows]] \n]
    list [string match "# generated by tb/crossings.tcl*" [lindex $lines 0]] {*}[lrange $lines 1 end]
} -result {1 bench,corner,state,exit,cpu_s,wall_s,config,figure,value,row,limit,verdict,reason {dco,ss_cold,fail,1,0,650,tb/crossings.toml,f_high_ghz,,range_high,>= 4.0,missing,range_high missing} {dco,ss_cold,fail,1,0,650,tb/crossings.toml,f_low_ghz,2.81,range_low,<= 3.0,met,range_high missing} {dco,ss_cold,fail,1,0,650,tb/crossings.toml,overlap_pct,41.5,,,,range_high missing} {dco,ff_hot_low,not run,,,,,,,,,,no record */dco-ff_hot_low.rc}} -match glob

test table-values {the printed table gives each row's figure and verdict, or the reason} -body {
    lassign [fake_run dco ss_cold "status=1 wall_s=650 config=tb/crossings.toml" crossings_log_slow.txt] records runs
    set collected [list [crossings::collect dco ss_cold $rows $records $runs] \
        [crossings::collect dco ff_hot_low $rows $records $runs]]
    lmap line [lrange [split [crossings::table $collected] \n] 1 end] { regsub -all {\s+} $line " " }
} -match glob -result {{dco ss_cold fail 1 0 650 range_low 2.64 met, range_high 3.92 missed} {dco ff_hot_low not run no record */dco-ff_hot_low.rc}}

test main-option {an unknown option is an error} -body {
    crossings::main {-bench dco}
} -returnCodes error -result {crossings: unknown option '-bench'}

cleanupTests
