source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval power {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable step 2.5e-12
    variable retry_step 1e-12
    variable period 4e-9        ;# reference period
    variable tref 1e-9          ;# first reference rise at the source
    variable start 7e-9         ;# window start, after the bias servo and the ring have settled
    variable cycles 2           ;# reference cycles in the window, 32 DCO cycles at 4 GHz
    variable n 16
    # kpen in lock equals kp, and PICO converges to 13 at tt and ss in the loop model.
    variable kp 13
    variable blocks {bias dco lane_buffers div bbpd}
    variable apart {lane_samplers drivers}
}

# AVERAGING

# Error unless t0..t1 holds a whole number (at least 1) of reference periods. Returns the count.
proc power::whole_cycles {t0 t1 period} {
    measure::check_numbers [list $t0 $t1 $period] "window"
    if {$period <= 0} { error "power: reference period $period s is not positive" }
    set count [expr {($t1 - $t0) / $period}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6} {
        error [format "power: the window %.4g to %.4g s holds %.4f reference periods, not a whole number" $t0 $t1 $count]
    }
    return $whole
}

# Time average of a sampled waveform over t0..t1, trapezoidal, with the ends interpolated
# linearly. The samples must cover the window.
proc power::mean {times values t0 t1} {
    if {[llength $times] != [llength $values]} {
        error "power: [llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} { error "power: a waveform needs 2 points or more" }
    measure::check_numbers $times times
    measure::check_numbers $values values
    measure::check_numbers [list $t0 $t1] window
    if {$t1 <= $t0} { error "power: the window $t0 to $t1 s is empty" }
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "power: the window $t0 to $t1 s is outside the run, [lindex $times 0] to [lindex $times end] s"
    }
    set area 0.0
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        if {$tb < $ta} { error "power: time goes back from $ta s to $tb s" }
        set lo [expr {max($ta, $t0)}]
        set hi [expr {min($tb, $t1)}]
        if {$hi > $lo} {
            set slope [expr {($vb - $va) / ($tb - $ta)}]
            set vlo [expr {$va + $slope * ($lo - $ta)}]
            set vhi [expr {$va + $slope * ($hi - $ta)}]
            set area [expr {$area + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
        }
        set ta $tb
        set va $vb
    }
    return [expr {$area / ($t1 - $t0)}]
}

# SHARES
# Mean power (mW) of every supply branch over t0..t1, a whole number of reference periods,
# from a table with i(v<branch>) for each branch and i(vdd) for the common supply (negative
# while it delivers). Returns a dict with <branch>_mw for the IP blocks and the branches apart,
# total_mw (the IP blocks alone), supply_mw and the IP blocks' <block>_pct. The branches must
# add up to the supply within 0.1 %.
proc power::shares {table vdd t0 t1 period blocks apart} {
    power::whole_cycles $t0 $t1 $period
    measure::check_numbers [list $vdd] vdd
    if {![dict exists $table time]} { error "power: the table has no time column" }
    set times [dict get $table time]
    set result [dict create]
    set total 0.0
    set sum 0.0
    foreach branch [concat $blocks $apart] {
        set column i(v$branch)
        if {![dict exists $table $column]} { error "power: no current $column for branch $branch" }
        set mw [expr {1e3 * $vdd * [power::mean $times [dict get $table $column] $t0 $t1]}]
        dict set result ${branch}_mw $mw
        set sum [expr {$sum + $mw}]
        if {$branch in $blocks} { set total [expr {$total + $mw}] }
    }
    if {![dict exists $table i(vdd)]} { error "power: no current i(vdd) for the common supply" }
    set supply [expr {-1e3 * $vdd * [power::mean $times [dict get $table i(vdd)] $t0 $t1]}]
    if {$supply <= 0} { error "power: the common supply delivers $supply mW" }
    if {abs($sum - $supply) > 1e-3 * $supply} {
        error [format "power: the branches add up to %.4f mW, the supply gives %.4f mW" $sum $supply]
    }
    foreach branch $blocks {
        dict set result ${branch}_pct [expr {100.0 * [dict get $result ${branch}_mw] / $total}]
    }
    dict set result total_mw $total
    dict set result supply_mw $supply
    return $result
}

# RUN
# Runs tb/power.sp once at the largest step given. Returns a dict with stopped, tend, cpu (s),
# table and log. ngspice's own message on a stop must not reach the bench's output, so
# spice::finish is not used.
proc power::simulate {name params tstop} {
    variable root
    set dir [spice::workdir $name]
    spice::setup $dir [concat $params [list tstop $tstop]]
    set handle [spice::start $dir [file join $root tb power.sp] $tstop]
    catch {close [dict get $handle channel]}
    set log [dict get $handle log]
    if {![file readable $log]} { error "power: ngspice wrote no log $log" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set result [spice::outcome $text $tstop power]
    dict set result cpu [spice::cpu_seconds $log]
    dict set result log $log
    if {![dict get $result stopped]} {
        dict set result table [spice::read_table [file join $dir power.dat]]
    }
    return $result
}

# Rising edges of a vector within t0..t1 at level
proc power::edges {table vector level t0 t1} {
    if {![dict exists $table $vector]} { error "power: no vector $vector in the table" }
    set result {}
    foreach t [measure::crossings [dict get $table time] [dict get $table $vector] $level rise] {
        if {$t >= $t0 && $t <= $t1} { lappend result $t }
    }
    return $result
}
