# dco.tcl is sourced once only, because sourcing it again clears the tables of the codes search.
if {![llength [info commands dco::codes_for]]} {
    source [file join [file dirname [info script]] dco.tcl]
}
source [file join [file dirname [info script]] schedule.tcl]
package require json
package require json::write

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable step 2e-12          ;# max step of the kick run (s), as the frequency runs of the dco bench
    variable settle 1.0e-9       ;# ring and vr settling before the first kick (s)
    variable kicks 20            ;# ring kicks at spread phases
    variable spacing 3           ;# cycles between ring kicks
    variable charge 2e-15        ;# ring kick (C), near 1 % of a node's swing charge
    variable vr_charge 20e-15    ;# vr kick (C), about 1 mV on the 20 pF capacitor
    variable vr_kicks 1
    variable vr_spacing 10       ;# cycles after the vr kick, about five vr time constants at tt
    variable width 4e-12         ;# base of the triangular kick pulse (s)
    variable phases 12           ;# bias points of the noise runs over one cycle
    variable clamp 0.01          ;# clamp resistor of the noise runs (ohm)
    variable runs 0
    variable spice_cpu 0.0       ;# ngspice CPU of the runs of the last measurement (s)
}

# KICK PLAN

# Folded phase (cycles) of kick j for a fractional advance r a kick: node j mod 8 lags ph0 by
# an eighth of a cycle per index.
proc noise::folded {r count} {
    set phases {}
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$j * $r - ($j % 8) / 8.0}]
        lappend phases [expr {$x - floor($x)}]
    }
    return $phases
}

# Fractional advance that spreads count kicks, cycling through the eight nodes, most evenly
proc noise::spread {count} {
    set best {}
    for {set k 1} {$k < 400} {incr k} {
        set r [expr {$k / 400.0}]
        set phases [lsort -real [noise::folded $r $count]]
        set gap [expr {1.0 + [lindex $phases 0] - [lindex $phases end]}]
        foreach a [lrange $phases 0 end-1] b [lrange $phases 1 end] {
            set gap [expr {max($gap, $b - $a)}]
        }
        if {$best eq "" || $gap < [lindex $best 1] - 1e-9} { set best [list $r $gap] }
    }
    return [lindex $best 0]
}

# Kick list {node time charge ...} for a ring of period (s): ring kicks cycling through the
# nodes, a kick of twice the charge and a single one whole cycles later at the same phase, then
# the vr kicks. Returns the list and the end time of the run.
proc noise::plan {period} {
    variable settle
    variable kicks
    variable spacing
    variable charge
    variable vr_charge
    variable vr_kicks
    variable vr_spacing
    set r [noise::spread $kicks]
    set plan {}
    set t [expr {$settle + 3 * $period}]
    for {set j 0} {$j < $kicks} {incr j} {
        lappend plan ph[expr {$j % 8}] $t $charge
        set t [expr {$t + ($spacing + $r) * $period}]
    }
    lappend plan ph0 $t [expr {2.0 * $charge}]
    set t [expr {$t + $spacing * $period}]
    lappend plan ph0 $t $charge
    set t [expr {$t + $spacing * $period}]
    for {set j 0} {$j < $vr_kicks} {incr j} {
        lappend plan vr $t $vr_charge
        set t [expr {$t + $vr_spacing * $period}]
    }
    return [list $plan $t]
}

# KICK RUN

# PWL of a triangular current pulse of charge q (C) at t (s) with base width (s)
proc noise::pulse {t q width} {
    set peak [expr {2.0 * $q / $width}]
    return [list $t 0.0 [expr {$t + 0.5 * $width}] $peak [expr {$t + $width}] 0.0]
}

# Kick run setup: tb/noise_kick.sp runs in dir, with the codes, the vr preset, the run's length
# and its step in setup.inc and one ideal current source on each kicked node in kicks.inc.
# Returns the deck.
proc noise::kick_deck {dir band integ vr plan tstop} {
    variable root
    variable step
    variable width
    dco::code_bits $band $integ
    set points {}
    foreach {node t q} $plan {
        if {$node ni {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vr}} { error "kick node '$node' is not ph0..ph7 or vr" }
        set net [expr {$node eq "vr" ? "xdco.vr" : $node}]
        dict lappend points $net {*}[noise::pulse $t $q $width]
    }
    if {[dict size $points] == 0} { error "no kicks in the plan" }
    set lines {}
    foreach net [dict keys $points] {
        set name [string map {. _} $net]
        lappend lines "Ik_$name 0 $net pwl(0 0 [join [dict get $points $net] { }])"
    }
    set fh [open [file join $dir kicks.inc] w]
    puts $fh [join $lines \n]
    close $fh
    spice::setup $dir [list band $band integ $integ vr $vr tstop $tstop step $step]
    return [file join $root tb noise_kick.sp]
}

# EDGES OF THE RING

# Differential crossings of ph_k - ph_(k+4), k = 0..3, from a table of the eight nodes, as a
# time-sorted list of {time class}. Class k is the rise of ph_k over ph_(k+4), class k + 4 its fall,
# which is also the rise of ph_(k+4).
proc noise::ring_edges {table} {
    set times [dict get $table time]
    set edges {}
    for {set k 0} {$k < 4} {incr k} {
        set diff {}
        foreach a [dict get $table v(ph$k)] b [dict get $table v(ph[expr {$k + 4}])] {
            lappend diff [expr {$a - $b}]
        }
        foreach t [measure::crossings $times $diff 0.0 rise] { lappend edges [list $t $k] }
        foreach t [measure::crossings $times $diff 0.0 fall] { lappend edges [list $t [expr {$k + 4}]] }
    }
    return [lsort -real -index 0 $edges]
}

# Class whose crossing is the rise of node ph_k
proc noise::rise_class {node} {
    if {![regexp {^ph([0-7])$} $node -> k]} { error "node '$node' is not ph0..ph7" }
    return $k
}

# KICK SHIFTS
# The edge times are fitted as one line in the cycle count, a fixed offset for each crossing class,
# a quadratic drift, one step for each kick and, when drive is given, a term proportional to it
# (the running integral of vr less its mean, which carries the slow part of a kick through vr).
# Crossings within settle (s) after a kick are left out. Edges {time class ...}, kicks {time ...}
# in time order, period (s) a first estimate, drive {} or one value an edge. Returns a dict:
# shifts (s), drive_gain (s per V s, 0 without drive), residual (rms, s), period (s).
proc noise::kick_shifts {edges kicks period settle {drive {}}} {
    if {[llength $edges] < 16} { error "[llength $edges] ring edges, too few to fit" }
    measure::check_numbers [list $period $settle] "period and settle"
    if {$period <= 0} { error "period $period s is not positive" }
    if {[llength $kicks] == 0} { error "no kicks to read" }
    measure::check_edges $kicks "kicks"
    if {$drive ne "" && [llength $drive] != [llength $edges]} {
        error "[llength $drive] drive values for [llength $edges] edges"
    }
    measure::check_numbers $drive "drive"
    # Every crossing must be there, so that the m-th edge is m/8 cycles after the first.
    set times {}
    set classes {}
    foreach item $edges {
        if {[llength $item] != 2} { error "edge '$item' is not {time class}" }
        lassign $item t class
        if {![string is integer -strict $class] || $class < 0 || $class > 7} { error "edge class '$class' is not 0..7" }
        if {[llength $classes] >= 8 && [lindex $classes end-7] != $class} {
            error "edge at $t s breaks the order of the eight crossings"
        }
        lappend times $t
        lappend classes $class
    }
    measure::check_edges $times "ring edges"
    set t0 [lindex $times 0]
    set t1 [lindex $times end]
    if {[lindex $kicks 0] <= $t0 + 2 * $period} { error "the first kick leaves no settled cycles before it" }
    if {[lindex $kicks end] + $settle >= $t1 - $period} { error "the last kick leaves no settled cycles after it" }

    # design matrix
    set span [expr {[llength $edges] / 8.0}]
    set rows {}
    set values {}
    set index 0
    foreach item $edges {
        lassign $item t class
        set u [lindex $drive $index]
        set n [expr {$index / 8.0}]
        incr index
        set skip 0
        foreach kick $kicks {
            if {$t > $kick && $t < $kick + $settle} { set skip 1 }
        }
        if {$skip} continue
        set x [expr {$n / $span}]
        set row [list 1.0 $n [expr {$x * $x}]]
        for {set c 1} {$c < 8} {incr c} { lappend row [expr {$class == $c ? 1.0 : 0.0}] }
        foreach kick $kicks { lappend row [expr {$t > $kick ? 1.0 : 0.0}] }
        if {$drive ne ""} { lappend row $u }
        lappend rows $row
        lappend values [expr {$t - $t0}]
    }
    set unknowns [llength [lindex $rows 0]]
    if {[llength $rows] < 2 * $unknowns} { error "[llength $rows] settled edges for $unknowns unknowns" }
    set solution [noise::least_squares $rows $values]
    set count [llength $kicks]
    set shifts [lrange $solution 10 [expr {9 + $count}]]
    set gain [expr {$drive eq "" ? 0.0 : [lindex $solution end]}]
    set sum 0.0
    foreach row $rows v $values {
        set fit 0.0
        foreach a $row s $solution { set fit [expr {$fit + $a * $s}] }
        set sum [expr {$sum + ($v - $fit) ** 2}]
    }
    set rms [expr {sqrt($sum / ([llength $rows] - $unknowns))}]
    return [dict create shifts $shifts drive_gain $gain residual $rms period [lindex $solution 1]]
}

# Running integral of (values - their mean) over times, at each time of at (trapezoids)
proc noise::running_integral {times values at} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "running integral needs matched samples" }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set result {}
    set area 0.0
    set i 0
    set last [expr {[llength $times] - 1}]
    foreach t $at {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t s lies outside the samples" }
        while {$i < $last && [lindex $times [expr {$i + 1}]] <= $t} {
            set ta [lindex $times $i]
            set tb [lindex $times [expr {$i + 1}]]
            set area [expr {$area + 0.5 * ([lindex $values $i] + [lindex $values [expr {$i + 1}]] - 2.0 * $mean) * ($tb - $ta)}]
            incr i
        }
        set ta [lindex $times $i]
        set va [lindex $values $i]
        set part 0.0
        if {$i < $last && $t > $ta} {
            set tb [lindex $times [expr {$i + 1}]]
            set vb [lindex $values [expr {$i + 1}]]
            set vt [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
            set part [expr {0.5 * ($va + $vt - 2.0 * $mean) * ($t - $ta)}]
        }
        lappend result [expr {$area + $part}]
    }
    return $result
}

# Mean of values over each whole cycle between successive times in marks: {start end mean ...}
proc noise::cycle_means {times values marks} {
    measure::check_edges $marks "cycle marks"
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    set areas [noise::running_integral $times $values $marks]
    set result {}
    foreach ta [lrange $marks 0 end-1] tb [lrange $marks 1 end] \
            ia [lrange $areas 0 end-1] ib [lrange $areas 1 end] {
        lappend result $ta $tb [expr {($ib - $ia) / ($tb - $ta) + $mean}]
    }
    return $result
}

# VR STEPS
# The cycle means of vr are fitted as a constant, the decay from the preset and, for each kick, a
# step a_j, all decaying with one time constant tau and averaged over each cycle. A line in place
# of the decay from the preset trades off against the sum of the kick steps. tau is chosen by golden-section search for the least
# residual. Means {start end mean ...}, centres {time ...}. Returns {tau {a_j ...} residual}.
proc noise::vr_steps {means centres} {
    set low 0.05e-9
    set high 5e-9
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set fa [lindex [noise::vr_fit $means $centres $a] 1]
    set fb [lindex [noise::vr_fit $means $centres $b] 1]
    for {set k 0} {$k < 40} {incr k} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $ratio * ($high - $low)}]
            set fa [lindex [noise::vr_fit $means $centres $a] 1]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $ratio * ($high - $low)}]
            set fb [lindex [noise::vr_fit $means $centres $b] 1]
        }
    }
    set tau [expr {0.5 * ($low + $high)}]
    if {$tau < 0.06e-9 || $tau > 4.9e-9} { error "vr time constant [expr {$tau * 1e9}] ns lies at the search limit" }
    lassign [noise::vr_fit $means $centres $tau] steps residual
    return [list $tau $steps $residual]
}

# Least-squares steps of vr for a time constant tau: {steps rms}
proc noise::vr_fit {means centres tau} {
    set rows {}
    set values {}
    set t0 [lindex $means 0]
    foreach {ta tb m} $means {
        set row [list 1.0 [expr {exp(-(0.5 * ($ta + $tb) - $t0) / $tau)}]]
        foreach tj $centres {
            if {$tb <= $tj} {
                lappend row 0.0
            } else {
                set start [expr {max($ta, $tj)}]
                lappend row [expr {$tau * (exp(-($start - $tj) / $tau) - exp(-($tb - $tj) / $tau)) / ($tb - $ta)}]
            }
        }
        lappend rows $row
        lappend values $m
    }
    if {[llength $rows] < 2 * [llength [lindex $rows 0]]} { error "[llength $rows] cycles of vr for [llength [lindex $rows 0]] unknowns" }
    set solution [noise::least_squares $rows $values]
    set sum 0.0
    foreach row $rows v $values {
        set fit 0.0
        foreach x $row c $solution { set fit [expr {$fit + $x * $c}] }
        set sum [expr {$sum + ($v - $fit) ** 2}]
    }
    return [list [lrange $solution 2 end] [expr {sqrt($sum / [llength $rows])}]]
}

# Kick results from the kick run's table and plan {node time charge ...}: for each kick its
# node, charge, phase (cycles after the node's own rise) and shift (s, positive when the edges come
# later), where the shift of a ring kick adds the part carried by vr, read from the vr kicks.
proc noise::analyse_kicks {table plan period} {
    variable width
    set edges [noise::ring_edges $table]
    set times [dict get $table time]
    set vr [dict get $table v(xdco.vr)]
    set centres {}
    foreach {node t q} $plan { lappend centres [expr {$t + 0.5 * $width}] }
    set at {}
    foreach item $edges { lappend at [lindex $item 0] }
    set drive [noise::running_integral $times $vr $at]
    set fit [noise::kick_shifts $edges $centres $period $period $drive]
    set period [dict get $fit period]
    set gain [dict get $fit drive_gain]

    # vr steps over whole ph0 cycles
    set marks {}
    foreach item $edges {
        if {[lindex $item 1] == 0} { lappend marks [lindex $item 0] }
    }
    set means [noise::cycle_means $times $vr $marks]
    lassign [noise::vr_steps $means $centres] tau steps
    foreach {node t q} $plan step $steps {
        if {$node eq "vr" && $step <= 0} { error "the vr kick at $t s gave no vr step" }
    }

    set result {}
    foreach {node t q} $plan centre $centres step [dict get $fit shifts] a $steps {
        set slow [expr {$gain * $a * $tau}]
        if {$node eq "vr"} {
            set phase 0.0
        } else {
            set class [noise::rise_class $node]
            set rise {}
            foreach item $edges {
                lassign $item te c
                if {$c == $class && $te <= $centre} { set rise $te }
            }
            if {$rise eq ""} { error "no rise of $node before the kick at $centre s" }
            set phase [expr {($centre - $rise) / $period}]
            set phase [expr {$phase - floor($phase)}]
        }
        lappend result [dict create node $node charge $q phase $phase fast $step slow $slow \
            shift [expr {$step + $slow}]]
    }
    return [dict create kicks $result period $period tau $tau residual [dict get $fit residual] edges $edges]
}

# Least-squares solution of rows * x = values through the normal equations
proc noise::least_squares {rows values} {
    set n [llength [lindex $rows 0]]
    set normal [lrepeat $n [lrepeat $n 0.0]]
    set right [lrepeat $n 0.0]
    foreach row $rows v $values {
        if {[llength $row] != $n} { error "rows of unequal length" }
        for {set i 0} {$i < $n} {incr i} {
            set a [lindex $row $i]
            if {$a == 0.0} continue
            lset right $i [expr {[lindex $right $i] + $a * $v}]
            for {set k 0} {$k < $n} {incr k} {
                set b [lindex $row $k]
                if {$b != 0.0} { lset normal $i $k [expr {[lindex $normal $i $k] + $a * $b}] }
            }
        }
    }

    # scaled columns, then Gaussian elimination with partial pivoting
    set scale {}
    for {set i 0} {$i < $n} {incr i} {
        set d [lindex $normal $i $i]
        if {$d <= 0.0} { error "unknown $i of the fit has no data" }
        lappend scale [expr {1.0 / sqrt($d)}]
    }
    for {set i 0} {$i < $n} {incr i} {
        lset right $i [expr {[lindex $right $i] * [lindex $scale $i]}]
        for {set k 0} {$k < $n} {incr k} {
            lset normal $i $k [expr {[lindex $normal $i $k] * [lindex $scale $i] * [lindex $scale $k]}]
        }
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $normal $r $c]) > abs([lindex $normal $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $normal $pivot $c]) < 1e-10} { error "the fit is singular at unknown $c" }
        if {$pivot != $c} {
            set swap [lindex $normal $c]
            lset normal $c [lindex $normal $pivot]
            lset normal $pivot $swap
            set swap [lindex $right $c]
            lset right $c [lindex $right $pivot]
            lset right $pivot $swap
        }
        set p [lindex $normal $c $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $normal $r $c] / $p}]
            if {$f == 0.0} continue
            for {set k $c} {$k < $n} {incr k} {
                lset normal $r $k [expr {[lindex $normal $r $k] - $f * [lindex $normal $c $k]}]
            }
            lset right $r [expr {[lindex $right $r] - $f * [lindex $right $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $right $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} { set s [expr {$s - [lindex $normal $r $k] * [lindex $x $k]}] }
        lset x $r [expr {$s / [lindex $normal $r $r]}]
    }
    set result {}
    foreach v $x s $scale { lappend result [expr {$v * $s}] }
    return $result
}

# NOISE SOURCES

# Elements of one subcircuit of the netlist: {name {node ...} ...} with names in lower case
proc noise::elements {path cell} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set inside 0
    set result {}
    set line ""
    foreach raw [split $text \n] {
        if {[string match +* $raw]} {
            append line " [string range $raw 1 end]"
            continue
        }
        if {$inside && $line ne ""} {
            set words [regexp -all -inline {\S+} $line]
            set name [string tolower [lindex $words 0]]
            switch -glob -- $name {
                n* { lappend result $name [lrange $words 1 4] }
                r* { lappend result $name [lrange $words 1 2] }
            }
        }
        set line [string trim $raw]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set line ""
        } elseif {[lindex $words 0] eq ".ends" && $inside} {
            return $result
        } elseif {[string match .* $line] || [string match {\**} $line]} {
            set line ""
        }
    }
    error "no subcircuit $cell in $path"
}

# Ring devices whose channel joins node to another net: {name other ...}
proc noise::node_devices {elements node} {
    set result {}
    foreach {name nodes} $elements {
        if {![string match n* $name]} continue
        lassign $nodes d g s
        if {$d eq $s} continue
        if {$d eq $node} { lappend result $name $s } elseif {$s eq $node} { lappend result $name $d }
    }
    return $result
}

# Node voltages at count phases of one cycle, starting at a rise of ph0 before time limit:
# {phase {ph0 v ... vr v} ...}
proc noise::bias_points {table edges period limit count} {
    set start {}
    foreach item $edges {
        lassign $item t class
        if {$class == 0 && $t + $period < $limit} { set start $t }
    }
    if {$start eq ""} { error "no whole cycle before $limit s for the bias points" }
    set times [dict get $table time]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$start + $i * $period / $count}]
        set point {}
        foreach net {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 xdco.vr} {
            set v [noise::sample $times [dict get $table v($net)] $t]
            lappend point [expr {$net eq "xdco.vr" ? "vr" : $net}] $v
        }
        lappend result [expr {double($i) / $count} ] $point
    }
    return $result
}

# Linear interpolation of sorted samples at t
proc noise::sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "time $t s lies outside the samples" }
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} { set low $mid } else { set high $mid }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} { return $va }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# A run of this measurement, with its CPU added to the measurement's
proc noise::simulate {dir deck tstop} {
    variable spice_cpu
    variable runs
    set text [spice::run $dir $deck $tstop]
    incr runs
    set spice_cpu [expr {$spice_cpu + [spice::cpu_seconds [file join $dir [file tail $deck]]]}]
    return $text
}

# Writes and runs a deck that holds the nets of bias {net v ...} through clamp resistors and
# runs .noise at each output net. Returns {output {element {total_v2 flicker_coeff} ...} ...}:
# the white density (V^2/Hz) and the flicker coefficient (V^2, density times frequency) at the
# output of every listed element. Body holds the circuit lines, elements {output {name ...} ...}.
proc noise::noise_run {dir name body bias input elements} {
    variable clamp
    variable runs
    set lines [list "noise run $name" ".include [spice::header]" ".include [spice::netlist]"]
    lappend lines {*}$body
    lappend lines "" "* CLAMPS"
    foreach {net v} $bias {
        set tag [string map {. _} $net]
        set ac [expr {$net eq $input ? " ac 1" : ""}]
        lappend lines "Vc_$tag c_$tag 0 dc $v$ac"
        lappend lines "Rc_$tag c_$tag $net $clamp noise=0"
    }
    lappend lines ".options klu=0"
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    set k 0
    foreach {output names} $elements {
        set vectors {}
        foreach element $names {
            lappend vectors onoise_$element
            if {[string match n.* $element]} { lappend vectors onoise_${element}_1overf }
        }
        lappend lines "noise v($output) Vc_[string map {. _} $input] dec 1 1e5 1e8 1"
        lappend lines "setplot noise[expr {2 * $k + 1}]"
        lappend lines "wrdata ${name}_$k.dat [join $vectors { }]"
        incr k
    }
    lappend lines "echo tran_end = 1"
    lappend lines ".endc" ".end"
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    noise::simulate $dir $deck 1
    set result {}
    set k 0
    foreach {output names} $elements {
        set table [noise::read_noise [file join $dir ${name}_$k.dat]]
        set densities {}
        foreach element $names {
            dict set densities $element [noise::split_density $table $element]
        }
        lappend result $output $densities
        incr k
    }
    return $result
}

# wrdata of a noise plot, where every vector is written with its own frequency column
proc noise::read_noise {path {count 4}} {
    if {![file readable $path]} { error "noise table $path is missing" }
    set fh [open $path]
    set header [regexp -all -inline {\S+} [gets $fh]]
    set rows {}
    while {[gets $fh line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0} continue
        if {[llength $values] != [llength $header]} { close $fh; error "$path: a row of [llength $values] values for [llength $header] columns" }
        measure::check_numbers $values $path
        lappend rows $values
    }
    close $fh
    if {[llength $rows] != $count} { error "$path: [llength $rows] frequencies, $count expected" }
    set table [dict create]
    set i 0
    foreach name $header {
        set column {}
        foreach row $rows { lappend column [lindex $row $i] }
        if {$name ne "frequency"} { dict set table $name $column } else { dict set table frequency $column }
        incr i
    }
    return $table
}

# White density (V^2/Hz) and flicker coefficient (V^2) of one element at the output, from a
# decade sweep 1e5..1e8: the flicker line is read at 1e5 Hz, the white part at 1e8 Hz.
proc noise::split_density {table element} {
    if {![dict exists $table onoise_$element]} { error "no noise of $element in the noise table" }
    set f [dict get $table frequency]
    set total [dict get $table onoise_$element]
    set flicker 0.0
    set fl_top 0.0
    if {[dict exists $table onoise_${element}_1overf]} {
        set column [dict get $table onoise_${element}_1overf]
        set flicker [expr {[lindex $column 0] ** 2 * [lindex $f 0]}]
        set fl_top [expr {[lindex $column end] ** 2}]
    }
    set white [expr {[lindex $total end] ** 2 - $fl_top}]
    if {$white < 0} { set white 0.0 }
    return [list $white $flicker]
}

# Ring noise at each bias point {phase {net v ...} ...}: for each point and node the white
# density (A^2/Hz) and flicker coefficient (A^2) of every device joined to the node, with the
# net at its other end: {phase {node {device {other white flicker} ...} ...} ...}
proc noise::ring_sources {dir points} {
    variable clamp
    set ring [noise::elements [spice::netlist] sairo_ring]
    set vdd [spice::env VDD]
    set body [list "Vdd vdd 0 $vdd" "Vlo lo 0 0" "Vhi hi 0 $vdd" \
        "xring vdd 0 vr lo hi lo lo lo lo lo lo lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_ring"]
    set outputs {}
    set others {}
    foreach node {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        set names {}
        foreach {device other} [noise::node_devices $ring $node] {
            lappend names n.xring.$device
            dict set others $node n.xring.$device $other
        }
        if {$names eq ""} { error "no ring device joins $node" }
        lappend outputs $node $names
    }
    set tasks {}
    set k 0
    foreach {phase bias} $points {
        lappend tasks [list "" [list noise::noise_run $dir bias$k $body $bias vr $outputs]]
        incr k
    }
    set result {}
    foreach {phase bias} $points run [schedule::all $tasks] {
        set nodes {}
        foreach {node densities} $run {
            foreach {element pair} $densities {
                lassign $pair white flicker
                dict set nodes $node [string range $element 8 end] [list [dict get $others $node $element] \
                    [expr {$white / $clamp ** 2}] [expr {$flicker / $clamp ** 2}]]
            }
        }
        lappend result $phase $nodes
    }
    return $result
}

# DAC and bias noise into vr, held at vr (V), at band and integ: {white flicker} in A^2/Hz and A^2
proc noise::dac_sources {dir band integ vr} {
    variable clamp
    set vdd [spice::env VDD]
    set nets {}
    foreach bit [dco::code_bits $band $integ] { lappend nets [expr {$bit ? "vdd" : "0"}] }
    set body [list "Vdd vdd 0 $vdd" "xbias vdd 0 vdd vbp sairo_bias" \
        "xidac vdd 0 vbp [join $nets { }] vr sairo_idac"]
    set names {}
    foreach {cell prefix} {sairo_idac xidac sairo_bias xbias} {
        foreach {name nodes} [noise::elements [spice::netlist] $cell] {
            lappend names [string index $name 0].$prefix.$name
        }
    }
    set run [noise::noise_run $dir dac $body [list vr $vr] vr [list vr $names]]
    set white 0.0
    set flicker 0.0
    foreach {element pair} [lindex $run 1] {
        set white [expr {$white + [lindex $pair 0]}]
        set flicker [expr {$flicker + [lindex $pair 1]}]
    }
    return [list [expr {$white / $clamp ** 2}] [expr {$flicker / $clamp ** 2}]]
}

# DETECTOR NOISE

# Slope (V/s) of the first rise of a waveform through level, over 2 ps either side
proc noise::edge_slope {times values level} {
    set cross [lindex [measure::crossings $times $values $level rise] 0]
    if {$cross eq ""} { error "no rise through $level V" }
    set dt 2e-12
    return [expr {([noise::sample $times $values [expr {$cross + $dt}]] \
        - [noise::sample $times $values [expr {$cross - $dt}]]) / (2 * $dt)}]
}

# Time from the first rise of the clock through level to the outputs parting by level (s)
proc noise::decision_time {times clock outp outn level} {
    set ck [lindex [measure::crossings $times $clock $level rise] 0]
    if {$ck eq ""} { error "the sampler clock never rose" }
    set split {}
    foreach a $outp b $outn { lappend split [expr {abs($a - $b)}] }
    foreach t [measure::crossings $times $split $level rise] {
        if {$t > $ck} { return [expr {$t - $ck}] }
    }
    error "the sampler made no decision after its clock"
}

# The sense amplifier's input-referred white density comes from .noise at its balanced point
# (clock high, both inputs at vdd/2). It is integrated over 1/(2 t_int), with t_int half the time
# from the clock's mid-level to the outputs parting by vdd/2, since the input pair integrates only
# until regeneration takes over. The rms voltage is turned into edge time with the slope of the
# divider edge at the sampler input, from one short run of sairo_bbpd. Returns a dict.
proc noise::bbpd_width {dir} {
    variable root
    variable runs
    set vdd [spice::env VDD]
    set half [expr {$vdd / 2.0}]

    # slope and integration time
    set edge 0.3e-9
    set lines [list "noise bbpd edges" ".include [spice::header]" ".include [spice::netlist]" \
        ".include [file join $root ip sairo_bbpd.sp]" "Vdd vdd 0 $vdd" \
        "Vref ref 0 [dco::pwl [list 0 0 $edge 1] $vdd]" \
        "Vdiv div 0 [dco::pwl [list 0 0 [expr {$edge - 2e-12}] 1] $vdd]" \
        "Vdivb divb 0 [dco::pwl [list 0 0 [expr {$edge - 2e-12}] 1] $vdd 1]" \
        "xbbpd vdd 0 ref div divb bbq bbqb bb sairo_bbpd" \
        ".control" "tran 0.2p 0.6n 0 0.2p" "set wr_singlescale" "set wr_vecnames" \
        "wrdata edges.dat v(xbbpd.dp) v(xbbpd.ck) v(xbbpd.sp) v(xbbpd.sn)" \
        "let tend = time\[length(time)-1\]" "echo tran_end = \$&tend" ".endc" ".end"]
    set fh [open [file join $dir edges.sp] w]
    puts $fh [join $lines \n]
    close $fh
    noise::simulate $dir [file join $dir edges.sp] 0.6e-9
    set table [spice::read_table [file join $dir edges.dat]]
    set times [dict get $table time]
    set slope [noise::edge_slope $times [dict get $table v(xbbpd.dp)] $half]
    set t_int [expr {0.5 * [noise::decision_time $times [dict get $table v(xbbpd.ck)] \
        [dict get $table v(xbbpd.sp)] [dict get $table v(xbbpd.sn)] $half]}]

    # input-referred density at the balanced point
    set lines [list "noise bbpd sampler" ".include [spice::header]" ".include [spice::netlist]" \
        "Vdd vdd 0 $vdd" "Vck ck 0 $vdd" "Vp inp 0 dc $half ac 1" "Vn inn 0 $half" \
        "xsa vdd 0 ck inp inn outp outn sairo_sa" ".options klu=0" ".control" \
        "noise v(outp,outn) Vp dec 1 1e8 1e10 1" "setplot noise1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata sampler.dat inoise_spectrum" "echo tran_end = 1" ".endc" ".end"]
    set fh [open [file join $dir sampler.sp] w]
    puts $fh [join $lines \n]
    close $fh
    noise::simulate $dir [file join $dir sampler.sp] 1
    set density [lindex [dict get [noise::read_noise [file join $dir sampler.dat] 3] inoise_spectrum] 1]
    set sigma_v [expr {$density * sqrt(1.0 / (2.0 * $t_int))}]
    return [dict create slope_v_per_s $slope t_int_s $t_int density_v_per_rthz $density \
        sigma_v $sigma_v sigma_s [expr {$sigma_v / $slope}]]
}

# MEASUREMENT
# Kick run, noise runs along the cycle and the detector estimate at band and integ (the 4.0 GHz
# codes), written to noise_measured.json in the bench folder, then model/noise.py turns them into
# noise.json. vr is preset from the preset argument when given, else from the dco tables.
# The runs go side by side where they can, and cpu_s is their ngspice CPU.
# Returns the dict of noise.json.
proc noise::measure {band integ {preset {}} {f_hz 4.0e9}} {
    variable root
    variable phases
    variable settle
    set started [clock milliseconds]
    set noise::spice_cpu 0.0
    set dir [spice::workdir noise]
    if {$preset ne ""} {
        measure::check_numbers [list $preset] "vr preset"
        set vr $preset
    } else {
        lassign [dco::predict $band $integ] vr
        if {$dco::offset ne ""} { set vr [expr {$vr + $dco::offset}] }
    }
    set period [expr {1.0 / $f_hz}]

    # kicks, with the detector's runs beside them
    lassign [noise::plan $period] plan tstop
    set kick_dir [spice::workdir noise/kick]
    set deck [noise::kick_deck $kick_dir $band $integ $vr $plan $tstop]
    lassign [schedule::all [list [list "" [list noise::simulate $kick_dir $deck $tstop]] \
        [list "" [list noise::bbpd_width $dir]]]] - bbpd
    set table [spice::read_table [file join $kick_dir kick.dat]]
    set kicks [noise::analyse_kicks $table $plan $period]
    set period [dict get $kicks period]
    set edges [dict get $kicks edges]

    # node offsets: the rise of each node after the rise of ph0, in cycles
    set first [lindex $plan 1]
    set offsets {}
    foreach node {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        set class [noise::rise_class $node]
        set zero {}
        set rise {}
        foreach item $edges {
            lassign $item t c
            if {$t >= $first - $period} break
            if {$c == 0} { set zero $t }
            if {$c == $class && $zero ne ""} { set rise $t }
        }
        set x [expr {($rise - $zero) / $period}]
        dict set offsets $node [expr {$x - floor($x)}]
    }

    # sources
    set points [noise::bias_points $table $edges $period $first $phases]
    set vr_mean [dict get [lindex $points 1] vr]
    lassign [schedule::all [list [list "" [list noise::ring_sources $dir $points]] \
        [list "" [list noise::dac_sources $dir $band $integ $vr_mean]]]] ring dac

    # record
    set kick_objects {}
    foreach k [dict get $kicks kicks] {
        lappend kick_objects [json::write object node [json::write string [dict get $k node]] \
            charge_c [dict get $k charge] phase [dict get $k phase] fast_s [dict get $k fast] \
            slow_s [dict get $k slow] shift_s [dict get $k shift]]
    }
    set point_objects {}
    foreach {phase nodes} $ring {
        set node_objects {}
        foreach {node devices} $nodes {
            set device_objects {}
            foreach {device triple} $devices {
                lassign $triple other white flicker
                lappend device_objects $device [json::write object other [json::write string $other] \
                    white_a2_per_hz $white flicker_a2 $flicker]
            }
            lappend node_objects $node [json::write object {*}$device_objects]
        }
        lappend point_objects [json::write object phase $phase nodes [json::write object {*}$node_objects]]
    }
    set offset_objects {}
    foreach {node x} $offsets { lappend offset_objects $node $x }
    set cpu $noise::spice_cpu
    set text [json::write object \
        corner [json::write string [spice::env CORNER]] vdd [spice::env VDD] temp [spice::env TEMP] \
        band $band integ $integ f_hz [expr {1.0 / $period}] period_s $period vr_v $vr_mean \
        tau_vr_s [dict get $kicks tau] fit_residual_s [dict get $kicks residual] \
        kicks [json::write array {*}$kick_objects] node_offsets [json::write object {*}$offset_objects] \
        points [json::write array {*}$point_objects] \
        dac [json::write object white_a2_per_hz [lindex $dac 0] flicker_a2 [lindex $dac 1]] \
        bbpd [json::write object {*}[noise::json_numbers $bbpd]] \
        ngspice_runs $noise::runs cpu_s $cpu]
    set measured [file join [spice::env DIR] noise_measured.json]
    set fh [open $measured w]
    puts $fh $text
    close $fh
    set output [file join [spice::env DIR] noise.json]
    exec python3 [file join $root model noise.py] budget $measured $output >@ stdout 2>@ stderr
    set fh [open $output]
    set budget [json::json2dict [read $fh]]
    close $fh
    puts stderr [format "noise::measure: %d ngspice runs, %.0f s wall, %.0f s CPU" $noise::runs \
        [expr {([clock milliseconds] - $started) / 1000.0}] $cpu]
    return $budget
}

proc noise::json_numbers {values} {
    set result {}
    foreach {key v} $values {
        measure::check_numbers [list $v] $key
        lappend result $key $v
    }
    return $result
}

