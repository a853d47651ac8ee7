package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib noise.tcl]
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

# Edges of a ring of period (s) over cycles, eight crossing classes with fixed offsets, steps
# {time shift ...} added to every later edge, a slow quadratic drift and drive values (a ramp that
# starts at a given time) weighted by gain.
proc ring_list {period cycles steps {gain 0.0} {ramp_start 1e9}} {
    set offsets {0 1.1e-12 -0.7e-12 0.4e-12 2.0e-12 -1.3e-12 0.2e-12 0.9e-12}
    set edges {}
    set drive {}
    for {set m 0} {$m < 8 * $cycles} {incr m} {
        set class [expr {($m * 3) % 8}]
        set t [expr {1e-9 + $m * $period / 8.0 + [lindex $offsets $class] + 1e-26 * $m * $m}]
        foreach {ts shift} $steps {
            if {$t > $ts} { set t [expr {$t + $shift}] }
        }
        set u [expr {$t > $ramp_start ? ($t - $ramp_start) * 1e-3 : 0.0}]
        set t [expr {$t + $gain * $u}]
        lappend edges [list $t $class]
        lappend drive $u
    }
    return [list $edges $drive]
}

# KICK SHIFTS
test shifts-known {two kicks of opposite sign are read with their size and sign} -match near -body {
    lassign [ring_list 250e-12 60 {4.01e-9 0.30e-12 9.03e-9 -0.20e-12}] edges
    set fit [noise::kick_shifts $edges {4.01e-9 9.03e-9} 250e-12 250e-12]
    set result {}
    foreach s [dict get $fit shifts] { lappend result [expr {$s * 1e12}] }
    set result
} -result {0.30 -0.20 0.002}

test shifts-period {the period is fitted, not taken from the estimate} -match near -body {
    lassign [ring_list 251e-12 60 {4.01e-9 0.30e-12}] edges
    expr {[dict get [noise::kick_shifts $edges {4.01e-9} 250e-12 250e-12] period] * 1e12}
} -result {251.0 0.01}

test shifts-drive {the part carried by the drive is split from the step} -match near -body {
    lassign [ring_list 250e-12 80 {4.01e-9 0.30e-12} -2.0e-3 12.0e-9] edges drive
    set fit [noise::kick_shifts $edges {4.01e-9} 250e-12 250e-12 $drive]
    list [expr {[lindex [dict get $fit shifts] 0] * 1e12}] [expr {[dict get $fit drive_gain] * 1e3}]
} -result {0.30 -2.0 0.005}

test shifts-missing-edge {a missing crossing fails} -returnCodes error -match glob -body {
    lassign [ring_list 250e-12 60 {4.01e-9 0.30e-12}] edges
    noise::kick_shifts [lreplace $edges 100 100] {4.01e-9} 250e-12 250e-12
} -result {*breaks the order*}

test shifts-garbled {a garbled edge time fails} -returnCodes error -match glob -body {
    lassign [ring_list 250e-12 60 {4.01e-9 0.30e-12}] edges
    noise::kick_shifts [lreplace $edges 50 50 [list abc [lindex $edges 50 1]]] {4.01e-9} 250e-12 250e-12
} -result {*not a finite number*}

test shifts-late-kick {a kick with no settled cycles after it fails} -returnCodes error -match glob -body {
    lassign [ring_list 250e-12 20 {}] edges
    noise::kick_shifts $edges {5.9e-9} 250e-12 250e-12
} -result {*no settled cycles after*}

# RING EDGES
test ring-edges {eight differential crossings a cycle in ring order, rise of ph_k first} -body {
    set period 250e-12
    set table [dict create time {}]
    for {set i 0} {$i <= 600} {incr i} { dict lappend table time [expr {$i * 1e-12}] }
    for {set k 0} {$k < 8} {incr k} {
        set values {}
        foreach t [dict get $table time] {
            lappend values [expr {0.2 + 0.2 * sin(2 * acos(-1) * ($t / $period - $k / 8.0) - 1.0)}]
        }
        dict set table v(ph$k) $values
    }
    set steps {}
    set edges [noise::ring_edges $table]
    foreach a [lrange $edges 0 14] b [lrange $edges 1 15] {
        lappend steps [expr {([lindex $b 1] - [lindex $a 1] + 8) % 8}]
    }
    lsort -unique $steps
} -result 1

# KICK PLAN
test plan-spread {twenty kicks over the eight nodes leave no phase gap over 1.5/20 of a cycle} -body {
    set phases [lsort -real [noise::folded [noise::spread 20] 20]]
    set gap [expr {1.0 + [lindex $phases 0] - [lindex $phases end]}]
    foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] { set gap [expr {max($gap, $b - $a)}] }
    expr {$gap < 1.5 / 20}
} -result 1

test plan-double {the double kick is followed by a single kick on the same node a whole number of cycles later} -body {
    lassign [noise::plan 250e-12] plan
    set double {}
    foreach {node t q} $plan {
        if {$double ne ""} {
            set cycles [expr {($t - [lindex $double 1]) / 250e-12}]
            return [list $node [expr {abs($cycles - round($cycles)) < 1e-6}] [expr {[lindex $double 2] / $q}]]
        }
        if {$node ne "vr" && $q > $noise::charge} { set double [list $node $t $q] }
    }
} -result {ph0 1 2.0}

# INTEGRALS
test running-integral {integral of a ramp less its mean} -match near -body {
    # values t over 0..2 s, mean 1: integral of t - 1 from 0 to T is T^2/2 - T
    set times {0 0.5 1.0 1.5 2.0}
    noise::running_integral $times $times {0.5 1.25 2.0}
} -result {-0.375 -0.46875 0.0 1e-9}

test cycle-means {means over whole cycles of a step, rising and falling} -match near -body {
    set times {}
    set up {}
    set down {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 0.1}]
        lappend up [expr {$i > 60 ? 1.0 : 0.0}]
        lappend down [expr {$i > 60 ? 0.0 : 1.0}]
    }
    set marks {0.0 2.0 4.0 6.0 8.0 10.0}
    set rise [noise::cycle_means $times $up $marks]
    set fall [noise::cycle_means $times $down $marks]
    list [lindex $rise 8] [lindex $rise 11] [lindex $fall 8] [lindex $fall 11]
} -result {0.0 0.975 1.0 0.025 1e-9}

# NETLIST AND NOISE TABLES
test elements-ring {channel devices of a node with the net at their other end} -body {
    set elements [noise::elements [file join $cases noise_ring.sp] sairo_ring]
    list [noise::node_devices $elements ph0] [noise::node_devices $elements ph1]
} -result {{npd0 vr nnd0 vss} {npd1 vr}}

test elements-missing {a missing subcircuit fails} -returnCodes error -match glob -body {
    noise::elements [file join $cases noise_ring.sp] sairo_dac
} -result {no subcircuit sairo_dac*}

test density-split {white density and flicker coefficient of a device and a resistor} -match near -body {
    set table [noise::read_noise [file join $cases noise_table_good.dat]]
    concat [noise::split_density $table n.x.m1] [noise::split_density $table r.x.r1]
} -result {1.5e-15 1e-8 4e-18 0.0 1e-20}

test density-flicker-scale {the flicker coefficient is density times frequency, not the density} -match near -body {
    set table [noise::read_noise [file join $cases noise_table_good.dat]]
    expr {[lindex [noise::split_density $table n.x.m1] 1] * 1e8}
} -result {1.0 1e-6}

test density-garbled {a garbled noise table fails} -returnCodes error -match glob -body {
    noise::read_noise [file join $cases noise_table_garbled.dat]
} -result {*}

test density-missing {a missing noise table fails} -returnCodes error -match glob -body {
    noise::read_noise [file join $cases noise_table_none.dat]
} -result {*is missing}

test density-no-device {a device absent from the table fails} -returnCodes error -match glob -body {
    noise::split_density [noise::read_noise [file join $cases noise_table_good.dat]] n.x.m2
} -result {no noise of n.x.m2*}


# VR STEPS
# Cycle means of vr with a decay from the preset and two steps of 1.0 and -0.5 mV, tau 0.5 ns
proc vr_means {tau} {
    set means {}
    for {set i 0} {$i < 60} {incr i} {
        set ta [expr {$i * 250e-12}]
        set tb [expr {$ta + 250e-12}]
        set sum 0.0
        for {set s 0} {$s < 50} {incr s} {
            set t [expr {$ta + ($s + 0.5) * 5e-12}]
            set v [expr {0.43 + 2e-3 * exp(-$t / $tau)}]
            if {$t > 5.1e-9} { set v [expr {$v + 1.0e-3 * exp(-($t - 5.1e-9) / $tau)}] }
            if {$t > 10.2e-9} { set v [expr {$v - 0.5e-3 * exp(-($t - 10.2e-9) / $tau)}] }
            set sum [expr {$sum + $v}]
        }
        lappend means $ta $tb [expr {$sum / 50}]
    }
    return $means
}

test vr-steps {time constant and both steps with their signs} -match near -body {
    lassign [noise::vr_steps [vr_means 0.5e-9] {5.1e-9 10.2e-9}] tau steps
    list [expr {$tau * 1e9}] [expr {[lindex $steps 0] * 1e3}] [expr {[lindex $steps 1] * 1e3}]
} -result {0.5 1.0 -0.5 0.02}

test vr-steps-too-few {too few cycles for the kicks fails} -returnCodes error -match glob -body {
    noise::vr_fit [lrange [vr_means 0.5e-9] 0 14] {0.2e-9 0.4e-9 0.6e-9} 0.5e-9
} -result {*cycles of vr for*}

# KICK PULSE AND NODES
test pulse-charge {the triangular pulse carries exactly its charge} -match near -body {
    lassign [noise::pulse 1e-9 2e-15 4e-12] t0 i0 t1 i1 t2 i2
    list [expr {0.5 * ($t2 - $t0) * $i1 * 1e15}] [expr {($t1 - $t0) * 1e12}]
} -result {2.0 2.0 1e-9}

test rise-class {the rise of ph5 is the fall of ph1 over ph5} -body {
    list [noise::rise_class ph1] [noise::rise_class ph5]
} -result {1 5}

test rise-class-garbled {a node outside the ring fails} -returnCodes error -match glob -body {
    noise::rise_class vr
} -result {*is not ph0..ph7}


# DETECTOR EDGES
# A 0.7 V ramp over 20 ps from 100 ps, sampled every 0.5 ps
proc ramp {start rise} {
    set times {}
    set values {}
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        lappend values [expr {min(0.7, max(0.0, 0.7 * ($t - $start) / $rise))}]
    }
    return [list $times $values]
}

test edge-slope {slope of a 20 ps edge, not of a 40 ps one} -match near -body {
    lassign [ramp 100e-12 20e-12] times fast
    lassign [ramp 100e-12 40e-12] times slow
    list [expr {[noise::edge_slope $times $fast 0.35] / 1e9}] [expr {[noise::edge_slope $times $slow 0.35] / 1e9}]
} -result {35.0 17.5 0.01}

test decision-time {outputs parting after the clock, whichever output falls} -match near -body {
    lassign [ramp 100e-12 20e-12] times clock
    lassign [ramp 150e-12 20e-12] times late
    set high [lrepeat [llength $times] 0.7]
    set low {}
    foreach v $late { lappend low [expr {0.7 - $v}] }
    list [expr {[noise::decision_time $times $clock $high $low 0.35] * 1e12}] \
        [expr {[noise::decision_time $times $clock $low $high 0.35] * 1e12}]
} -result {50.0 50.0 0.01}

test decision-none {a sampler that never decides fails} -returnCodes error -match glob -body {
    lassign [ramp 100e-12 20e-12] times clock
    set high [lrepeat [llength $times] 0.7]
    noise::decision_time $times $clock $high $high 0.35
} -result {*made no decision*}

# BIAS POINTS
test bias-points {node voltages at quarter phases after the last whole cycle's rise of ph0} -match near -body {
    set period 100e-12
    set table [dict create time {}]
    for {set i 0} {$i <= 1000} {incr i} { dict lappend table time [expr {$i * 1e-12}] }
    foreach net {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdco.vr} k {0 1 2 3 4 5 6 7 0} {
        set values {}
        foreach t [dict get $table time] {
            lappend values [expr {$net eq "xdco.vr" ? 0.43 : 0.2 + 0.2 * sin(2 * acos(-1) * ($t / $period - $k / 8.0))}]
        }
        dict set table v($net) $values
    }
    set edges {{200e-12 0} {300e-12 0} {400e-12 0} {500e-12 0}}
    set points [noise::bias_points $table $edges $period 450e-12 4]
    set result {}
    foreach {phase point} $points { lappend result $phase [dict get $point ph0] }
    lappend result [dict get [lindex $points 1] vr] [dict get [lindex $points 3] ph2]
} -result {0.0 0.2 0.25 0.4 0.5 0.2 0.75 0.0 0.43 0.2 0.002}


# WHOLE KICK READING
# A ring of 250 ps whose timing error holds a fast step for each kick and a slow part of
# gain times the integral of vr, where vr takes a decaying step at some kicks (tau 0.5 ns).
proc kick_table {plan fast steps gain} {
    set period 250e-12
    set tau 0.5e-9
    set tstop [expr {[lindex $plan end-1] + 10 * $period}]
    set table [dict create time {}]
    foreach net {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdco.vr} { dict set table v($net) {} }
    for {set t 0.0} {$t <= $tstop} {set t [expr {$t + 1e-12}]} {
        set x 0.0
        set vr 0.43
        foreach {node tk q} $plan f $fast a $steps {
            set centre [expr {$tk + 2e-12}]
            if {$t <= $centre} continue
            set decay [expr {exp(-($t - $centre) / $tau)}]
            set x [expr {$x + $f + $gain * $a * $tau * (1.0 - $decay)}]
            set vr [expr {$vr + $a * $decay}]
        }
        set phi [expr {($t - $x) / $period}]
        dict lappend table time $t
        for {set k 0} {$k < 8} {incr k} {
            dict lappend table v(ph$k) [expr {0.2 + 0.2 * sin(2 * acos(-1) * ($phi - $k / 8.0))}]
        }
        dict lappend table v(xdco.vr) $vr
    }
    return $table
}

test analyse-kicks {fast and slow parts of ring kicks and the vr kick, with their signs} -match near -body {
    lassign [noise::plan 250e-12] plan
    set fast {}
    set steps {}
    set j 0
    foreach {node t q} $plan {
        if {$node eq "vr"} {
            lappend fast 0.0
            lappend steps 1e-3
        } else {
            lappend fast [expr {$j % 2 ? -0.2e-12 : 0.3e-12}]
            lappend steps [expr {$j % 3 ? 0.0 : 5e-5}]
        }
        incr j
    }
    set result [noise::analyse_kicks [kick_table $plan $fast $steps -3.0] $plan 250e-12]
    set kicks [dict get $result kicks]
    set values [list [expr {[dict get $result tau] * 1e9}]]
    foreach index {0 1 3 end} {
        set k [lindex $kicks $index]
        lappend values [expr {[dict get $k fast] * 1e12}] [expr {[dict get $k slow] * 1e12}]
    }
    set values
} -result {0.5 0.3 -0.075 -0.2 0.0 -0.2 -0.075 0.0 -1.5 0.01}

test analyse-kicks-phase {the phase of a kick is read after its own node's rise} -match near -body {
    lassign [noise::plan 250e-12] plan
    set fast [lrepeat [expr {[llength $plan] / 3}] 0.0]
    set steps [lreplace $fast end end 1e-3]
    set kicks [dict get [noise::analyse_kicks [kick_table $plan $fast $steps -3.0] $plan 250e-12] kicks]
    set result {}
    foreach index {0 1 5} {
        set k [lindex $kicks $index]
        set node [dict get $k node]
        set t [expr {[lindex $plan [expr {3 * $index + 1}]] + 2e-12}]
        set expected [expr {$t / 250e-12 - [string index $node 2] / 8.0}]
        set expected [expr {$expected - floor($expected)}]
        lappend result [expr {[dict get $k phase] - $expected}]
    }
    set result
} -result {0.0 0.0 0.0 0.002}

# KICK DECK
set env(SIGNOFF_HEADER) [file join $cases blocks_header.spice]
set env(SIGNOFF_NETLIST) [file join $cases blocks_header.spice]
set env(SIGNOFF_VDD) 0.7

proc read_lines {path} {
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

test kick-deck {two kicks on ph3 and one on vr, each a triangle of its charge over 4 ps} -body {
    set dir [makeDirectory noise_kick]
    set deck [noise::kick_deck $dir 24 157 0.433 {ph3 1e-9 2e-15 vr 2e-9 20e-15 ph3 3e-9 4e-15} 4e-9]
    set setup [read_lines [file join $dir setup.inc]]
    set sources {}
    foreach line [read_lines [file join $dir kicks.inc]] {
        regexp {^(\S+) 0 (\S+) pwl\((.*)\)$} $line -> name net points
        set scaled {}
        foreach {t i} $points { lappend scaled [format "%.1f ps %.1f mA" [expr {$t * 1e12}] [expr {$i * 1e3}]] }
        lappend sources $name $net $scaled
    }
    list [file tail $deck] $sources [lsearch -inline -glob $setup ".param integ=*"] [lsearch -inline -glob $setup ".param tstop=*"]
} -result {noise_kick.sp {Ik_ph3 ph3 {{0.0 ps 0.0 mA} {1000.0 ps 0.0 mA} {1002.0 ps 1.0 mA} {1004.0 ps 0.0 mA} {3000.0 ps 0.0 mA} {3002.0 ps 2.0 mA} {3004.0 ps 0.0 mA}} Ik_xdco_vr xdco.vr {{0.0 ps 0.0 mA} {2000.0 ps 0.0 mA} {2002.0 ps 10.0 mA} {2004.0 ps 0.0 mA}}} {.param integ=157} {.param tstop=4e-9}}

test kick-deck-node {a kick on a node outside the ring fails} -body {
    noise::kick_deck [makeDirectory noise_kick] 24 157 0.433 {ph8 1e-9 2e-15} 4e-9
} -returnCodes error -result {kick node 'ph8' is not ph0..ph7 or vr}

test kick-deck-empty {a plan without kicks fails} -body {
    noise::kick_deck [makeDirectory noise_kick] 24 157 0.433 {} 4e-9
} -returnCodes error -result {no kicks in the plan}

test kick-deck-code {an integral code of 256 fails} -body {
    noise::kick_deck [makeDirectory noise_kick] 24 256 0.433 {ph3 1e-9 2e-15} 4e-9
} -returnCodes error -result {integral code '256' is not 0..255}

cleanupTests
