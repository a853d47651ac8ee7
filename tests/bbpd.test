package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# The BBPD searches run against decision models in their own interpreters, because each
# script replaces bbpd::run.
set here [file join [file dirname [file normalize [info script]]] bbpd]

foreach script {offset_known delay_known analyse_known stop_known deck_known} {
    test bbpd-$script "known answers of $script" -body {
        set status [catch {exec [info nameofexecutable] [file join $here $script.tcl]} output]
        list $status [regexp -all {(?m)^FAIL} $output]
    } -result {0 0}
}

cleanupTests
