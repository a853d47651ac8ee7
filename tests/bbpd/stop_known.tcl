# A run that stops on its step is run once more at the retry step, with a notice of the bench's
# own, and every other failure fails at once. spice::run is replaced by canned results.
source [file join [file dirname [info script]] check.tcl]

set env(SIGNOFF_VDD) 0.7

# stderr is caught, so that the notice can be read
namespace eval caught { variable text "" }
proc caught::handler {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write {
            append caught::text [lindex $args 0]
            return ""
        }
    }
}

set calls {}
set outcomes {}
proc bbpd::write_deck {dir skews {tmax ""}} {
    if {$tmax eq ""} { set tmax $bbpd::step }
    lappend ::calls [list $dir $tmax]
    return {bbpd.sp 1e-9}
}
proc spice::run {dir deck tstop} {
    set outcome [lindex $::outcomes 0]
    set ::outcomes [lrange $::outcomes 1 end]
    if {$outcome ne "ok"} { error $outcome }
    return "tran_end = 1e-9"
}
proc spice::workdir {{sub ""}} { return $sub }
proc spice::read_table {path} { return $path }
proc bbpd::analyse {table vdd cycles} { return $table }

proc attempt {results} {
    set ::calls {}
    set ::outcomes $results
    set caught::text ""
    chan push stderr caught::handler
    try {
        set status [catch {bbpd::run stop {0 1}} result]
    } finally {
        chan pop stderr
    }
    return [list $status $result]
}

set step_stop "ngspice failed in bbpd.log: doAnalyses: TRAN:  Timestep too small; time = 9.1e-09"
set short_run "ngspice run in bbpd.log stopped at 9.1e-09 s of 1e-08 s"

lassign [attempt [list $step_stop ok]] status result
check retry_runs [expr {$status == 0 && $result eq [file join bbpd_stop_retry bbpd.dat]}] "$status $result"
check retry_step [expr {$calls eq {{bbpd_stop 2.5e-12} {bbpd_stop_retry 1e-12}}}] $calls
check retry_notice [expr {[string match "bbpd run stop: ended early at a 2.5 ps largest step, running it again at 1.0 ps*" $caught::text]
    && ![regexp -nocase {timestep too small} $caught::text]}] $caught::text

lassign [attempt [list $short_run ok]] status result
check short_retried [expr {$status == 0 && [llength $calls] == 2}] "$status $result $calls"

lassign [attempt [list $step_stop $step_stop]] status result
check retry_fails [expr {$status == 1 && $result eq "bbpd run stop: the retry at 1.0 ps ended early as well, see bbpd_stop_retry"}] \
    "$status $result"

lassign [attempt [list "ngspice failed in bbpd.log: Error: unknown subckt sairo_sa"]] status result
check other_fails [expr {$status == 1 && [string match "*unknown subckt*" $result] && [llength $calls] == 1
    && $caught::text eq ""}] "$status $result $calls"

lassign [attempt ok] status result
check no_retry [expr {$status == 0 && $calls eq {{bbpd_stop 2.5e-12}} && $caught::text eq ""}] "$status $calls"

if {$failures} { exit 1 }
