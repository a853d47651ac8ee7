package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib power.tcl]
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

proc read_case {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# KNOWN CURRENTS
# Every branch carries a constant current plus, once in each 4 ns reference cycle, a triangle
# 1 ns wide at its base (peak p, mean p/8 over the cycle), sampled at 50 ps with the triangles
# centred at 1, 5 and 9 ns. The common supply carries minus their sum, unless a branch is left
# off it.
proc triangle {t peak} {
    set phase [expr {fmod($t - 0.5e-9, 4e-9)}]
    if {$phase < 0 || $phase > 1e-9} { return 0.0 }
    return [expr {$peak * (1.0 - abs($phase - 0.5e-9) / 0.5e-9)}]
}

proc known_table {{off {}}} {
    set currents {
        bias 1e-3 0
        dco 2e-3 0
        lane_buffers 0.5e-3 0
        div 0.1e-3 1.2e-3
        bbpd 0.05e-3 0.4e-3
        lane_samplers 0.2e-3 0
        drivers 0.01e-3 0.08e-3
    }
    set table [dict create time {} i(vdd) {}]
    foreach {name base peak} $currents { dict set table i(v$name) {} }
    for {set k 0} {$k <= 240} {incr k} {
        set t [expr {$k * 50e-12}]
        dict lappend table time $t
        set supply 0.0
        foreach {name base peak} $currents {
            set i [expr {$base + [triangle $t $peak]}]
            dict lappend table i(v$name) $i
            if {$name ni $off} { set supply [expr {$supply + $i}] }
        }
        dict lappend table i(vdd) [expr {-$supply}]
    }
    return $table
}

set blocks $power::blocks
set apart $power::apart

# MEAN
test mean-1 "a constant averages to itself over any window" -body {
    power::mean {0 1e-9 3e-9 4e-9} {2e-3 2e-3 2e-3 2e-3} 0.5e-9 3.7e-9
} -match near -result {2e-3 1e-12}

test mean-2 "a ramp is interpolated at both ends of the window" -body {
    # i = t/1 ns mA sampled at 0, 2 and 4 ns, averaged from 1 to 2.5 ns: 1.75 mA
    power::mean {0 2e-9 4e-9} {0 2e-3 4e-3} 1e-9 2.5e-9
} -match near -result {1.75e-3 1e-12}

test mean-3 "a triangle once a cycle adds an eighth of its peak" -body {
    set table [known_table]
    power::mean [dict get $table time] [dict get $table i(vdiv)] 3e-9 11e-9
} -match near -result {0.25e-3 1e-9}

test mean-4 "unequal sample spacing does not weight the samples" -body {
    power::mean {0 0.1e-9 0.2e-9 2e-9} {1 1 3 3} 0 2e-9
} -match near -result {2.85 1e-9}

test mean-5 "a window outside the samples fails" -body {
    power::mean {0 1e-9 2e-9} {1 1 1} 0.5e-9 2.5e-9
} -returnCodes error -match glob -result "*outside the run*"

test mean-6 "a garbled sample fails" -body {
    power::mean {0 1e-9 2e-9} {1 nan 1} 0 2e-9
} -returnCodes error -match glob -result "*not a finite number*"

test mean-7 "times and values of unequal length fail" -body {
    power::mean {0 1e-9 2e-9} {1 1} 0 2e-9
} -returnCodes error -match glob -result "*3 times for 2 values*"

# WINDOW
test window-1 "two whole reference cycles" -body {
    power::whole_cycles 3e-9 11e-9 4e-9
} -result 2

test window-2 "a window that cuts a cycle fails" -body {
    power::whole_cycles 3e-9 10e-9 4e-9
} -returnCodes error -match glob -result "*not a whole number*"

test window-3 "an empty window fails" -body {
    power::whole_cycles 3e-9 3e-9 4e-9
} -returnCodes error -match glob -result "*not a whole number*"

# SHARES
test shares-1 "each branch at its known power, the samplers and drivers outside the total" -body {
    set shares [power::shares [known_table] 0.7 3e-9 11e-9 4e-9 $blocks $apart]
    lmap key {bias_mw dco_mw lane_buffers_mw div_mw bbpd_mw lane_samplers_mw drivers_mw total_mw supply_mw} {
        dict get $shares $key
    }
} -match near -result {0.7 1.4 0.35 0.175 0.07 0.14 0.014 2.695 2.849 1e-6}

test shares-2 "the block shares add up to 100 percent" -body {
    set shares [power::shares [known_table] 0.7 3e-9 11e-9 4e-9 $blocks $apart]
    set sum 0.0
    foreach block $blocks { set sum [expr {$sum + [dict get $shares ${block}_pct]}] }
    list [dict get $shares dco_pct] $sum
} -match near -result {51.9480 100.0 1e-3}

test shares-3 "the window is shifted by half a cycle and gives the same shares" -body {
    set shares [power::shares [known_table] 0.7 1e-9 9e-9 4e-9 $blocks $apart]
    dict get $shares div_mw
} -match near -result {0.175 1e-6}

test shares-4 "a window that cuts a cycle fails" -body {
    power::shares [known_table] 0.7 3e-9 10e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*not a whole number*"

test shares-5 "a missing branch fails" -body {
    set table [known_table]
    dict unset table i(vdiv)
    power::shares $table 0.7 3e-9 11e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*no current i(vdiv) for branch div*"

test shares-6 "a branch that the common supply does not feed fails" -body {
    power::shares [known_table dco] 0.7 3e-9 11e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*the branches add up to*"

test shares-7 "a block on the common supply without its own branch fails" -body {
    set table [known_table]
    dict set table i(vdd) [lmap i [dict get $table i(vdd)] {expr {$i - 0.3e-3}}]
    power::shares $table 0.7 3e-9 11e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*the branches add up to*"

test shares-8 "a missing common supply fails" -body {
    set table [known_table]
    dict unset table i(vdd)
    power::shares $table 0.7 3e-9 11e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*no current i(vdd)*"

test shares-9 "a table read from a file without the divider's branch fails" -body {
    power::shares [spice::read_table [file join $cases power_table_nodiv.txt]] 0.7 3e-9 11e-9 4e-9 $blocks $apart
} -returnCodes error -match glob -result "*no current i(vdiv)*"

# OUTCOME
test outcome-1 "a run that reached its end" -body {
    spice::outcome [read_case power_log_good.txt] 11e-9 power
} -result {stopped 0 tend 1.1E-08}

test outcome-2 "a run that stopped on its step" -body {
    dict get [spice::outcome [read_case power_log_stopped.txt] 11e-9 power] stopped
} -result 1

test outcome-3 "a run that ended early counts as stopped" -body {
    dict get [spice::outcome [read_case power_log_short.txt] 11e-9 power] stopped
} -result 1

test outcome-4 "a log with no end fails" -body {
    spice::outcome [read_case power_log_noend.txt] 11e-9 power
} -returnCodes error -match glob -result "*does not report the end*"

test outcome-5 "an unknown subcircuit fails" -body {
    spice::outcome [read_case power_log_unknown.txt] 11e-9 power
} -returnCodes error -match glob -result "*failed before its transient*"

test outcome-6 "a garbled end time fails" -body {
    spice::outcome [read_case power_log_garbled.txt] 11e-9 power
} -returnCodes error -match glob -result "*not a finite number*"

# RUN
# power::simulate on a stand-in for ngspice that returns a canned log and table
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp sairo-power-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
file copy [file join $cases power_fake_ngspice.sh] [file join $scratch bin ngspice]
file attributes [file join $scratch bin ngspice] -permissions 0755

proc fake_simulate {log {table ""}} {
    global env scratch cases
    set values [dict create \
        PATH [file join $scratch bin]:$env(PATH) \
        SIGNOFF_DIR [file join $scratch signoff] \
        SIGNOFF_HEADER [file join $cases power_log_good.txt] \
        SIGNOFF_NETLIST [file join $cases power_log_good.txt] \
        POWER_FAKE_LOG [file join $cases $log] \
        POWER_FAKE_TABLE [expr {$table eq "" ? "" : [file join $cases $table]}]]
    set saved [dict create]
    dict for {name value} $values {
        if {[info exists env($name)]} { dict set saved $name $env($name) }
        set env($name) $value
    }
    try {
        return [power::simulate fake {band 24 integ 157 step 2.5e-12} 11e-9]
    } finally {
        foreach name [dict keys $values] {
            if {[dict exists $saved $name]} { set env($name) [dict get $saved $name] } else { unset env($name) }
        }
    }
}

test simulate-1 "a run that reached its end gives its table and CPU" -body {
    set run [fake_simulate power_log_good.txt power_table_nodiv.txt]
    list [dict get $run stopped] [llength [dict get [dict get $run table] time]] \
        [string is double -strict [dict get $run cpu]]
} -result {0 25 1}

test simulate-2 "a stopped run gives no table" -body {
    set run [fake_simulate power_log_stopped.txt]
    list [dict get $run stopped] [dict exists $run table]
} -result {1 0}

test simulate-3 "a run whose values were set reads them from its setup.inc" -body {
    fake_simulate power_log_good.txt power_table_nodiv.txt
    set fh [open [file join $scratch signoff fake setup.inc]]
    set text [read $fh]
    close $fh
    regexp -all -line {^\.param (band=24|integ=157|step=2.5e-12|tstop=11e-9)$} $text
} -result 4

test simulate-4 "a run that failed before its transient fails" -body {
    fake_simulate power_log_unknown.txt
} -returnCodes error -match glob -result "*failed before its transient*"

file delete -force $scratch

cleanupTests
