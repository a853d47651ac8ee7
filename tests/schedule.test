package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib spice.tcl]
source [file join $root tb lib schedule.tcl]

# FAKE RUNS
# A deck name "seconds:word" stands for a run of that length, made by a real sleep process so
# that the end of a run is found as in a bench. A word starting with "fail" fails the run.
set serial_body [info body spice::run]
set started {}
set ended {}
set processes {}
proc spice::start {dir deck tstop} {
    lassign [split $deck :] seconds word
    lappend ::started $word
    set channel [open |[list sleep $seconds] w]
    lappend ::processes [pid $channel]
    return [dict create channel $channel log $deck tstop $tstop cpu {}]
}
proc spice::finish {handle} {
    close [dict get $handle channel]
    set word [lindex [split [dict get $handle log] :] 1]
    lappend ::ended $word
    if {[string match fail* $word]} { error "ngspice failed in $word.log: doAnalyses: fake" }
    return "log of $word"
}
proc spice::cpu_seconds {path} { return 1.5 }

proc task {tag args} {
    set script {}
    foreach deck $args { append script "spice::run . $deck 1\n" }
    return [list $tag [list apply [list {} "$script\nreturn [lindex [split [lindex $args end] :] 1]"]]]
}
proc alive {process} { file exists /proc/$process }

test schedule-limit {six runs at four at once, results in the order given} -setup {
    set schedule::limit 4
} -body {
    set t0 [clock milliseconds]
    set results [schedule::all [lmap k {0 1 2 3 4 5} {task a 0.4:r$k}]]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    list $results [schedule::peak] [expr {$wall > 0.75 && $wall < 1.3}]
} -result {{r0 r1 r2 r3 r4 r5} 4 1}

test schedule-rank {a free slot goes to the lane given first, before a later lane's first run} -setup {
    set schedule::limit 1
    set started {}
} -body {
    schedule::all [list [task a 0.1:a1 0.1:a2] [task b 0.1:b1] [task c 0.1:c1]]
    set started
} -cleanup {
    set schedule::limit 4
} -result {a1 a2 b1 c1}

test schedule-nested {lanes started inside a lane join the same schedule and its limit} -setup {
    set schedule::limit 2
} -body {
    set inner [list a [list schedule::all [list [task a 0.3:n1] [task a 0.3:n2] [task a 0.3:n3]]]]
    set results [schedule::all [list $inner [task b 0.3:b1]]]
    list $results [schedule::peak] [schedule::runs a] [schedule::runs b]
} -cleanup {
    set schedule::limit 4
} -result {{{n1 n2 n3} b1} 2 3 1}

test schedule-cpu {CPU and wall seconds by tag} -body {
    schedule::all [list [task p 0.2:p1 0.2:p2] [task q 0.2:q1]]
    list [schedule::cpu_seconds p] [schedule::cpu_seconds q] [schedule::cpu_seconds none] \
        [expr {[schedule::wall_seconds p] >= 0.35}]
} -result {3.0 1.5 0.0 1}

test schedule-failure {a failed run fails the schedule, no later run starts and none is left running} -setup {
    set schedule::limit 2
    set started {}
    set processes {}
} -body {
    set status [catch {
        schedule::all [list [task a 0.1:fail1] [task b 0.6:slow] [task c 0.1:c1] [task d 0.1:d1]]
    } message]
    list $status $message $started [lmap process $processes {alive $process}]
} -cleanup {
    set schedule::limit 4
} -result {1 {ngspice failed in fail1.log: doAnalyses: fake} {fail1 slow} {0 0}}

test schedule-failure-late {a failure in a later lane is the one raised, not the cancelled runs} -setup {
    set schedule::limit 1
} -body {
    catch {schedule::all [list [task a 0.1:a1 0.1:a2 0.1:a3] [task b 0.1:fail2]]} message
    set message
} -cleanup {
    set schedule::limit 4
} -result {ngspice failed in fail2.log: doAnalyses: fake}

test schedule-script-error {an error in a lane's own script fails the schedule} -body {
    schedule::all [list [task a 0.1:a1] [list b {error "no edges in the table"}]]
} -returnCodes error -result {no edges in the table}

test schedule-restored {spice::run is the serial one again after a schedule, failed or not} -body {
    schedule::all [list [task a 0.1:a1]]
    catch {schedule::all [list [task a 0.1:fail3]]}
    list [expr {[info body spice::run] eq $serial_body}] [llength [info commands schedule::serial_run]] \
        [llength [info commands ::schedule::lane*]]
} -result {1 0 0}

test schedule-hold {a command that runs its own process holds a slot, and its runs go through it serially} -setup {
    set schedule::limit 2
    set started {}
} -body {
    set held [list h {schedule::hold {exec sleep 0.3; spice::run . 0.1:inside 1}}]
    set t0 [clock milliseconds]
    set results [schedule::all [list [task a 0.3:a1] $held [task b 0.3:b1] [task c 0.3:c1]]]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    list $results $started [schedule::peak] [schedule::runs h] [expr {$wall > 0.65}]
} -cleanup {
    set schedule::limit 4
} -result {{a1 {log of inside} b1 c1} {a1 inside b1 c1} 2 1 1}

test schedule-task-garbled {a task that is not {tag script} fails} -body {
    schedule::all [list {a b c}]
} -returnCodes error -match glob -result {*is not {tag script}*}

test schedule-empty {no tasks give no results} -body {
    schedule::all {}
} -result {}

cleanupTests
