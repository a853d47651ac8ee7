# A run that stops fails at once, with spice::run replaced by a canned failure
source [file join [file dirname [info script]] check.tcl]

set env(SIGNOFF_VDD) 0.7

set calls 0
proc bbpd::write_deck {dir skews} { return {bbpd.sp 1e-9} }
proc spice::run {dir deck tstop} {
    incr ::calls
    error "ngspice failed in bbpd.log: doAnalyses: TRAN:  Timestep too small; time = 9.1e-09"
}
proc spice::workdir {{sub ""}} { return $sub }
proc spice::read_table {path} { return {} }
proc bbpd::analyse {table vdd cycles} { return analysed }

set status [catch {bbpd::run stop {0 1}} result]
check stop_fails [expr {$status == 1 && [string match "*Timestep too small*" $result]}] "$status $result"
check no_rerun [expr {$calls == 1 && $bbpd::step == 2.5e-12}] "$calls runs, step $bbpd::step"

if {$failures} { exit 1 }
