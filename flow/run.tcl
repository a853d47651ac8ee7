#!/usr/bin/env tclsh
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh flow/run.tcl OUTPUT_FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file normalize [lindex $argv 0]]
if {![info exists env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set"
    exit 1
}
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} { unset -nocomplain env($name) }

# The stock flow skips steps whose results exist, so earlier runs are cleared first.
file mkdir $out
foreach sub {logs objects reports results} { file delete -force [file join $out $sub] }
foreach pattern {flow.* sta_* cells_* derated_* underated_* power_*} {
    foreach old [glob -nocomplain -directory $out $pattern] { file delete $old }
}

set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
    WORK_HOME=$out]
set time [list /usr/bin/time -f "%U %S"]

proc run {label command log} {
    global out time
    if {[catch {exec {*}$time -o [file join $out $label.cpu] {*}$command >& $log}]} {
        puts stderr "flow: $label failed, see $log"
        exit 1
    }
}

# STOCK FLOW
# The flow's make lvs fails as installed, so it is not run.
run flow [concat $make finish] [file join $out flow.log]

# SIGN-OFF TIMING AND POWER
# One openroad session for each corner, on the routed design and its extracted SPEF
set results [file join $out results asap7 sairo base]
foreach file {6_final.odb 6_final.spef} {
    if {![file readable [file join $results $file]]} {
        puts stderr "flow: the flow wrote no $file"
        exit 1
    }
}
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical TC_NLDM_LIB_FILES} {
    set printed [exec {*}$make --no-print-directory print-$variable]
    if {![regexp "^$variable: (.+)$" [string trim $printed] -> libs]} {
        puts stderr "flow: no $variable from the flow's make"
        exit 1
    }
    set env(SAIRO_LIBS) $libs
    set env(SAIRO_CORNER) $corner
    set env(SAIRO_RESULTS) $results
    set env(SAIRO_OUT) $out
    set env(SAIRO_SDC) [file join $root flow sairo.sdc]
    run sta_$corner [list openroad -no_init -no_splash -threads 1 -exit \
        [file join $root flow timing.tcl]] [file join $out sta_$corner.log]
}
