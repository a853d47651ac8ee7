# Retry of bbpd::run at 1 ps, with spice::run replaced by a canned failure
source [file join [file dirname [info script]] check.tcl]

set env(SIGNOFF_VDD) 0.7

# failures: messages of the runs to come, one for each call; "" succeeds
set failures_to_come {}
set steps {}
proc bbpd::write_deck {dir skews} {
    lappend ::steps $bbpd::step
    return 1e-9
}
proc spice::run {dir deck tstop} {
    set message [lindex $::failures_to_come 0]
    set ::failures_to_come [lrange $::failures_to_come 1 end]
    if {$message ne ""} { error $message }
    return "tran_end = 1e-9"
}
proc spice::workdir {{sub ""}} { return $sub }
proc spice::read_table {path} { return {} }
proc bbpd::analyse {table vdd cycles} { return analysed }

# stderr is caught in a channel of its own, to look for ngspice's words
proc run_caught {} {
    set ::notice ""
    set status [catch {bbpd::run retry {0 1}} ::result]
    return $status
}
rename puts puts_real
proc puts {args} {
    if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} {
        append ::notice [lindex $args 1]
        return
    }
    puts_real {*}$args
}

set timestep "ngspice failed in bbpd.log: doAnalyses: TRAN:  Timestep too small; time = 9.1e-09"

set failures_to_come [list $timestep ""]
set steps {}
set status [run_caught]
check retried [expr {$status == 0 && $result eq "analysed" && $steps eq {2.5e-12 1e-12}}] "$status $result $steps"
check step_restored [expr {$bbpd::step == 2.5e-12}] $bbpd::step
check plain_notice [expr {$notice ne "" && ![string match -nocase "*timestep too small*" $notice]}] $notice

set failures_to_come [list "ngspice failed in bbpd.log: Error: unknown subckt: sairo_drv" ""]
set steps {}
set status [run_caught]
check other_error [expr {$status == 1 && $steps eq {2.5e-12}}] "$status $steps"

set failures_to_come [list $timestep $timestep]
set steps {}
set status [run_caught]
check second_failure [expr {$status == 1 && [string match "*Timestep too small*" $result] && $bbpd::step == 2.5e-12}] "$status $result"

if {$failures} { exit 1 }
