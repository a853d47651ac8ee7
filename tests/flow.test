package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib flow.tcl]
set cases [file join $root tests cases flow]

proc case {name} { file join $::cases $name }

proc near {expected actual} {
    lassign $expected value tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}]
}
customMatch near near

# A run folder laid out as the flow and flow/run.tcl leave it, from the case files
proc fake_run {dir {skip {}}} {
    file delete -force $dir
    set logs [file join $dir logs asap7 sairo base]
    file mkdir $logs
    foreach {from to} [list \
            sta_good.rpt sta_slow.rpt \
            sta_two_low_last.rpt sta_fast.rpt \
            path_derated.rpt derated_slow.rpt \
            path_underated.rpt underated_slow.rpt \
            power_good.rpt power_typical.rpt \
            cells_good.rpt cells_slow.rpt \
            route_good.log [file join logs asap7 sairo base 5_2_route.log] \
            report_good.log [file join logs asap7 sairo base 6_report.log]] {
        if {$to in $skip} continue
        file copy [case $from] [file join $dir $to]
    }
    return $dir
}

# SLACK
test slack-setup {setup slack from report_worst_slack} -body {
    flow::worst_slack [case sta_good.rpt] max
} -result 152.35

test slack-hold {hold slack from report_worst_slack} -body {
    flow::worst_slack [case sta_good.rpt] min
} -result 88.40

test slack-worst-last {the lowest of two lines, lowest last} -body {
    list [flow::worst_slack [case sta_two_low_last.rpt] max] \
        [flow::worst_slack [case sta_two_low_last.rpt] min]
} -result {-3.50 7.25}

test slack-worst-first {the lowest of two lines, lowest first} -body {
    list [flow::worst_slack [case sta_two_low_first.rpt] max] \
        [flow::worst_slack [case sta_two_low_first.rpt] min]
} -result {-3.50 7.25}

test slack-garbled {a slack that is not a number fails} -body {
    flow::worst_slack [case sta_garbled.rpt] max
} -returnCodes error -match glob -result {*not a number*}

test slack-missing-kind {a report without hold slack fails} -body {
    flow::worst_slack [case sta_nohold.rpt] min
} -returnCodes error -match glob -result {*no worst slack min*}

test slack-missing-file {a missing report fails} -body {
    flow::worst_slack [case nothing.rpt] max
} -returnCodes error -match glob -result {*missing*}

test slack-kind {a kind other than max or min fails} -body {
    flow::worst_slack [case sta_good.rpt] setup
} -returnCodes error -match glob -result {*neither*}

# DERATE
test path-delay {arrival less the launch edge} -body {
    flow::path_delay [case path_derated.rpt]
} -result 1050.0

test path-delay-fall {a path launched on a falling edge} -body {
    flow::path_delay [case path_fall_derated.rpt]
} -result 1050.0

test derate-five {5 percent derate} -body {
    flow::derate_pct [case path_derated.rpt] [case path_underated.rpt]
} -match near -result {5.0 1e-9}

test derate-fall {5 percent derate on a half-cycle path} -body {
    flow::derate_pct [case path_fall_derated.rpt] [case path_fall_underated.rpt]
} -match near -result {5.0 1e-9}

test derate-swapped {reports given the wrong way round read below zero} -body {
    flow::derate_pct [case path_underated.rpt] [case path_derated.rpt]
} -match near -result {-4.7619 1e-4}

test derate-dropped {the same path twice reads zero} -body {
    flow::derate_pct [case path_underated.rpt] [case path_underated.rpt]
} -match near -result {0.0 1e-9}

test derate-no-arrival {a report without an arrival fails} -body {
    flow::derate_pct [case path_noarrival.rpt] [case path_underated.rpt]
} -returnCodes error -match glob -result {*no data arrival time*}

test derate-garbled {an arrival that is not a number fails} -body {
    flow::derate_pct [case path_garbled.rpt] [case path_underated.rpt]
} -returnCodes error -match glob -result {*not a number*}

test derate-missing {a missing report fails} -body {
    flow::derate_pct [case path_derated.rpt] [case nothing.rpt]
} -returnCodes error -match glob -result {*missing*}

# ROUTE
test route-clean {the last count of a finished route} -body {
    flow::route_violations [case route_good.log]
} -result 0

test route-last {the last count is taken, not the lowest} -body {
    flow::route_violations [case route_left.log]
} -result 3

test route-unfinished {a route log without its end fails} -body {
    flow::route_violations [case route_cut.log]
} -returnCodes error -match glob -result {*did not complete*}

test route-garbled {a count that is not a number fails} -body {
    flow::route_violations [case route_garbled.log]
} -returnCodes error -match glob -result {*not a number*}

# POWER
test power-total {total power in mW} -body {
    flow::total_power_mw [case power_good.rpt]
} -match near -result {0.3737249 1e-9}

test power-garbled {a total that is not a number fails} -body {
    flow::total_power_mw [case power_garbled.rpt]
} -returnCodes error -match glob -result {*not a number*}

test power-no-total {a table without its Total line fails} -body {
    flow::total_power_mw [case power_nototal.rpt]
} -returnCodes error -match glob -result {*no Total line*}

test power-no-unit {a table without its unit fails} -body {
    flow::total_power_mw [case power_nounit.rpt]
} -returnCodes error -match glob -result {*watts*}

# SIZE
test cells-count {standard cells less fill and tap cells} -body {
    flow::cell_count [case cells_good.rpt]
} -result 4321

test cells-garbled {a cell report without its total fails} -body {
    flow::cell_count [case cells_nototal.rpt]
} -returnCodes error -match glob -result {*no total*}

test area-last {the last design area of the final report} -body {
    flow::design_area [case report_good.log]
} -result 1234.5

test area-missing {a final report without a design area fails} -body {
    flow::design_area [case route_good.log]
} -returnCodes error -match glob -result {*no design area*}

# WHOLE RUN
test figures-run {every figure of a run folder} -setup {
    set dir [fake_run [makeDirectory flow_run]]
} -body {
    set figures [flow::figures $dir]
    list [dict get $figures setup_slack_slow_ps] [dict get $figures hold_slack_fast_ps] \
        [dict get $figures route_violations] [format %.3f [dict get $figures derate_pct]] \
        [format %.4f [dict get $figures logic_power_mw]] [dict get $figures cells] \
        [dict get $figures area_um2]
} -cleanup {
    removeDirectory flow_run
} -result {152.35 7.25 0 5.000 0.3737 4321 1234.5}

test figures-no-power {a run folder without the power report fails} -setup {
    set dir [fake_run [makeDirectory flow_run] power_typical.rpt]
} -body {
    flow::figures $dir
} -cleanup {
    removeDirectory flow_run
} -returnCodes error -match glob -result {*power_typical.rpt is missing*}

test figures-no-route {a run folder without the route log fails} -setup {
    set dir [fake_run [makeDirectory flow_run] [file join logs asap7 sairo base 5_2_route.log]]
} -body {
    flow::figures $dir
} -cleanup {
    removeDirectory flow_run
} -returnCodes error -match glob -result {*5_2_route.log is missing*}

# RUN
# A stand-in flow/run.tcl under a fake project root
proc fake_root {body} {
    set dir [makeDirectory flow_root]
    file mkdir [file join $dir flow]
    set fh [open [file join $dir flow run.tcl] w]
    puts $fh $body
    close $fh
    return $dir
}

test run-finish {a run that ends well} -setup {
    set saved $flow::root
    set flow::root [fake_root {file mkdir [lindex $argv 0]; puts "flow done"}]
} -body {
    set run [flow::start [file join $flow::root out]]
    flow::finish $run
    string trim [flow::read_report [file join $flow::root out run.out]]
} -cleanup {
    set flow::root $saved
    removeDirectory flow_root
} -result {flow done}

test run-failed {a run that exits non-zero fails with what it said} -setup {
    set saved $flow::root
    set flow::root [fake_root {puts stderr "flow: synthesis failed"; exit 1}]
} -body {
    flow::finish [flow::start [file join $flow::root out]]
} -cleanup {
    set flow::root $saved
    removeDirectory flow_root
} -returnCodes error -match glob -result {*failed: flow: synthesis failed}

test run-stop {stopping a run ends its children too} -setup {
    set saved $flow::root
    set flow::root [fake_root {
        set child [open |[list sleep 60] r]
        set fh [open [file join [lindex $argv 0] child] w]
        puts $fh [pid $child]
        close $fh
        after 60000
    }]
} -body {
    set run [flow::start [file join $flow::root out]]
    set file [file join $flow::root out child]
    for {set k 0} {$k < 100 && ![file exists $file]} {incr k} { after 50 }
    set child [string trim [flow::read_report $file]]
    flow::stop $run
    after 200
    flow::stop $run
    # Gone, or a zombie waiting for its new parent to reap it
    set state gone
    catch {
        set fh [open /proc/$child/stat]
        set text [read $fh]
        close $fh
        set state [lindex [string range $text [string last ")" $text]+1 end] 0]
    }
    expr {$state in {gone Z}}
} -cleanup {
    set flow::root $saved
    removeDirectory flow_root
} -result 1

# RUN SCRIPT
test run-usage {the flow script needs its output folder} -body {
    exec [info nameofexecutable] [file join $root flow run.tcl]
} -returnCodes error -match glob -result {*usage*}

cleanupTests
