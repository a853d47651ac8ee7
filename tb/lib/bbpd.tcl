source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval bbpd {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable period 4e-9
    variable first 0.5e-9
    variable edge 20e-12             ;# reference edge, as in the decks
    # largest time step, as in the loop run; 1 ps moved the offset by 0.1 ps at tt
    variable step 2.5e-12
    variable retry_step 1e-12        ;# largest step of a run that stopped on its step
    # counter: div and divb from sairo_counter at M = 8; ramps: ideal complementary ramps
    variable drive counter
    variable counter_clock 500e-12   ;# as in tb/bbpd_counter.sp
    # first divider edge after a whole count, from the counter's own pre-run
    variable counter_edge {}
    # details of the last offset search and delay run, for printing
    variable last {}
    variable last_delay {}
}

# DECKS
# The plain decks tb/bbpd_counter.sp and tb/bbpd_ramps.sp hold four reference cycles each,
# with the edges and step as run values in setup.inc.

# One reference cycle for each skew (ps, divider edge minus reference edge, positive when
# the divider lags). Writes the run's setup and returns the deck and its stop time.
proc bbpd::write_deck {dir skews {tmax ""}} {
    variable drive
    variable step
    if {$tmax eq ""} { set tmax $step }
    if {[llength $skews] != 4} { error "bbpd: [llength $skews] skews, the decks hold 4 cycles" }
    foreach skew $skews {
        if {![string is double -strict $skew] || abs($skew) > 1000} {
            error "bbpd: skew '$skew' ps is not a number within 1 ns"
        }
    }
    switch -- $drive {
        counter { return [bbpd::counter_setup $dir $skews $tmax] }
        ramps { return [bbpd::ramp_setup $dir $skews $tmax] }
        default { error "bbpd: unknown drive '$drive'" }
    }
}

# The divider is a 50 % square wave whose rising edge moves with the skew. Edges are written
# as the 0-100 % points, with the crossing half an edge later.
proc bbpd::ramp_setup {dir skews tmax} {
    variable root
    variable period
    variable first
    set params {}
    set k 0
    foreach skew $skews {
        set rise [expr {$first + $k * $period}]
        lappend params ref$k $rise div$k [expr {$rise + $skew * 1e-12}]
        incr k
    }
    set tstop [expr {$first + [llength $skews] * $period}]
    spice::setup $dir [concat $params [list tstop $tstop tmax $tmax]]
    return [list [file join $root tb bbpd_ramps.sp] $tstop]
}

# The counter of the loop gives div and divb. Each reference edge is placed against the
# divider edge that the pre-run found, and the skew is then measured at the pins.
proc bbpd::counter_setup {dir skews tmax} {
    variable root
    variable period
    set first [bbpd::counter_edge]
    set params {}
    set k 0
    foreach skew $skews {
        lappend params ref$k [expr {$first + $k * $period - $skew * 1e-12}]
        incr k
    }
    set tstop [expr {$first + ([llength $skews] - 1) * $period + 2.3e-9}]
    spice::setup $dir [concat $params [list tstop $tstop tmax $tmax]]
    return [list [file join $root tb bbpd_counter.sp] $tstop]
}

# Start time (s) of the reference edge that lines up with the counter's first divider edge
# after a whole count, less the reference's own lag to vdd/2, from a run without reference
# edges. The counter has no reset, so its first periods are not whole counts.
proc bbpd::counter_edge {} {
    variable root
    variable counter_edge
    variable counter_clock
    variable period
    variable edge
    if {$counter_edge ne ""} { return $counter_edge }
    set vdd [spice::env VDD]
    set dir [spice::workdir bbpd_counter]
    set tstop 12e-9
    # reference edges after the stop
    set params {}
    for {set k 0} {$k < 4} {incr k} { lappend params ref$k [expr {$tstop + (1 + $k) * $period}] }
    spice::setup $dir [concat $params [list tstop $tstop tmax $bbpd::step]]
    spice::run $dir [file join $root tb bbpd_counter.sp] $tstop
    set table [spice::read_table [file join $dir bbpd.dat]]
    set rises [measure::crossings [dict get $table time] [dict get $table v(div)] [expr {$vdd / 2.0}] rise]
    foreach previous [lrange $rises 0 end-1] t [lrange $rises 1 end] {
        if {abs($t - $previous - $period) < 0.04 * $counter_clock && $t > 2e-9} {
            set counter_edge [expr {$t - $edge / 2.0}]
            return $counter_edge
        }
    }
    error "bbpd: the counter gave no whole count of [expr {$period * 1e9}] ns in $tstop s ([llength $rises] edges)"
}

# ANALYSIS
# For cycle k: the measured skew at the BBPD pins (ps) to the nearest rising divider edge,
# bbq and bb as logic values just before the next reference edge (end of run for the last),
# and the time from the reference edge to the first bbq crossing of vdd/2 in the cycle (ps,
# empty when bbq held).
proc bbpd::analyse {table vdd cycles} {
    variable period
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
    set div_edges [measure::crossings $times [dict get $table v(div)] $half rise]
    set bbq_edges [measure::crossings $times [dict get $table v(bbq)] $half both]
    if {[llength $ref_edges] != $cycles} {
        error "bbpd: [llength $ref_edges] reference edges for $cycles cycles"
    }

    set results {}
    set bbq_wave [dict get $table v(bbq)]
    set bbqb_wave [dict get $table v(bbqb)]
    set bb_wave [dict get $table v(bb)]
    for {set k 0} {$k < $cycles} {incr k} {
        set tref [lindex $ref_edges $k]
        if {$k == $cycles - 1} {
            set tend [lindex $times end]
        } else {
            set tend [expr {[lindex $ref_edges $k+1] - 25e-12}]
        }

        # nearest divider edge, within a quarter period
        set tdiv {}
        foreach t $div_edges {
            if {abs($t - $tref) < $period / 4.0 && ($tdiv eq "" || abs($t - $tref) < abs($tdiv - $tref))} {
                set tdiv $t
            }
        }
        if {$tdiv eq ""} { error "bbpd: no divider edge near the reference edge of cycle $k" }

        # sample index just before tend
        set i [bbpd::index_before $times $tend]
        set q [lindex $bbq_wave $i]
        set qb [lindex $bbqb_wave $i]
        set b [lindex $bb_wave $i]
        foreach {name v} [list bbq $q bbqb $qb bb $b] {
            if {$v > 0.2 * $vdd && $v < 0.8 * $vdd} {
                error "bbpd: $name at [format %.3f $v] V is not a logic level at the end of cycle $k"
            }
        }
        if {($q > $half) == ($qb > $half)} { error "bbpd: bbq and bbqb equal at the end of cycle $k" }

        set delay {}
        foreach t $bbq_edges {
            if {$t > $tref && $t < $tend} { set delay [expr {($t - $tref) * 1e12}]; break }
        }
        lappend results [dict create \
            skew_ps [expr {($tdiv - $tref) * 1e12}] \
            bbq [expr {$q > $half}] bb [expr {$b > $half}] ref_to_bbq_ps $delay]
    }
    return $results
}

proc bbpd::index_before {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {[lindex $times $hi] <= $t} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# RUN
# A run that stops on its time step is run once more at retry_step. The stop is reported in
# words of our own, because signoff reads ngspice's message as a failed bench.
proc bbpd::run {name skews} {
    variable step
    variable retry_step
    set dir [spice::workdir bbpd_$name]
    lassign [bbpd::write_deck $dir $skews] deck tstop
    if {[catch {spice::run $dir $deck $tstop} message options]} {
        if {![bbpd::step_stop $message]} { return -options $options $message }
        puts stderr [format "bbpd run %s: ended early at a %.1f ps largest step, running it again at %.1f ps" \
            $name [expr {$step * 1e12}] [expr {$retry_step * 1e12}]]
        set dir [spice::workdir bbpd_${name}_retry]
        lassign [bbpd::write_deck $dir $skews $retry_step] deck tstop
        if {[catch {spice::run $dir $deck $tstop} message options]} {
            if {[bbpd::step_stop $message]} {
                error [format "bbpd run %s: the retry at %.1f ps ended early as well, see %s" \
                    $name [expr {$retry_step * 1e12}] $dir]
            }
            return -options $options $message
        }
    }
    set table [spice::read_table [file join $dir bbpd.dat]]
    return [bbpd::analyse $table [spice::env VDD] [llength $skews]]
}

# 1 when a failure of spice::run is a transient that ended early
proc bbpd::step_stop {message} {
    return [regexp -nocase {timestep too small|stopped at [-+0-9.eE]+ s of} $message]
}

# OFFSET
# Bisection of the skew for each previous decision: a clear lag (bb = 0) or a clear lead
# (bb = 1) comes first, then the test cycle. Both searches share each transient. The offset
# is the mean of the two switching skews, measured at the pins; positive when the divider
# must lag the reference for a 50/50 decision. A side that never saw both decisions has its
# switch outside the span, or the detector's sign is reversed.
proc bbpd::offset_ps {name {span 25.0} {resolution 0.2} {preset 200.0}} {
    variable last
    set lo [list [expr {-$span}] [expr {-$span}]]
    set hi [list $span $span]
    set lo_meas {{} {}}
    set hi_meas {{} {}}
    set delays {}
    set pass 0

    while {1} {
        set test {}
        foreach l $lo h $hi { lappend test [expr {($l + $h) / 2.0}] }
        set cycles [bbpd::run ${name}_$pass \
            [list $preset [lindex $test 0] [expr {-$preset}] [lindex $test 1]]]
        foreach j {0 1} preset_bb {0 1} {
            set c [lindex $cycles [expr {2 * $j}]]
            if {[dict get $c bb] != $preset_bb} {
                error "bbpd: a clear [expr {$preset_bb ? {lead} : {lag}}] gave bb = [dict get $c bb]"
            }
            set c [lindex $cycles [expr {2 * $j + 1}]]
            set s [lindex $test $j]
            set b [dict get $c bb]
            # bb = 1 below the switching skew
            if {$b} {
                lset lo $j $s
                lset lo_meas $j [dict get $c skew_ps]
            } else {
                lset hi $j $s
                lset hi_meas $j [dict get $c skew_ps]
            }
            lappend delays [list $j [dict get $c skew_ps] $b [dict get $c ref_to_bbq_ps]]
        }
        incr pass
        set done 1
        foreach l $lo h $hi { if {$h - $l > $resolution} { set done 0 } }
        if {$done} break
        if {$pass > 40} { error "bbpd: offset search did not converge" }
    }

    foreach side {lag lead} l $lo_meas h $hi_meas {
        if {$l eq "" || $h eq ""} {
            error "bbpd: after a $side the decision did not change within $span ps of zero skew"
        }
    }
    set switch {}
    foreach l $lo_meas h $hi_meas { lappend switch [expr {($l + $h) / 2.0}] }
    set offset [expr {([lindex $switch 0] + [lindex $switch 1]) / 2.0}]
    set last [dict create after_lag_ps [lindex $switch 0] after_lead_ps [lindex $switch 1] \
        runs $pass points $delays]
    return $offset
}

# REF TO BBQ
# Reference edge to the bbq crossing at a divider lead and a lag of skew ps about center
# (ps), each after the opposite decision so that bbq moves. Returns the larger of the two and
# keeps both in last_delay.
proc bbpd::ref_to_bbq_ps {name {skew 20.0} {center 0.0} {preset 200.0}} {
    variable last_delay
    set lead_skew [expr {$center - $skew}]
    set lag_skew [expr {$center + $skew}]
    set cycles [bbpd::run $name [list $preset $lead_skew [expr {-$preset}] $lag_skew]]
    set lead [lindex $cycles 1]
    set lag [lindex $cycles 3]
    if {[dict get $lead bb] != 1 || [dict get $lead bbq] != 1} {
        error "bbpd: the divider at $lead_skew ps did not give bbq = bb = 1"
    }
    if {[dict get $lag bb] != 0 || [dict get $lag bbq] != 0} {
        error "bbpd: the divider at $lag_skew ps did not give bbq = bb = 0"
    }
    foreach c [list $lead $lag] {
        if {[dict get $c ref_to_bbq_ps] eq ""} { error "bbpd: bbq did not move after a $skew ps skew" }
    }
    set last_delay [dict create lead_ps [dict get $lead ref_to_bbq_ps] lag_ps [dict get $lag ref_to_bbq_ps]]
    return [tcl::mathfunc::max [dict get $lead ref_to_bbq_ps] [dict get $lag ref_to_bbq_ps]]
}
