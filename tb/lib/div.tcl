source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]

namespace eval div {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable edge 25e-12         ;# input edges, as in the decks
    # From any power-up state the prescaler and the Johnson counter reach their sequences
    # within 13 input cycles
    variable startup_cycles 16
    variable periods 8
    # Largest time step as a share of the input period, under 2 ps at 4.4 GHz. A run that
    # stops with a step too small is run once more with the second, finer step.
    variable steps_per_cycle {115 200}
    # Check of running jobs, in ms
    variable poll_ms 500
    # Reset run: releases spread evenly over one input period, each after the reset has
    # been held for a few cycles and with the first edge due within N + 1 cycles
    variable release_phases 8
    variable reset_hold_cycles 4
    # Ring run: settling after the preset, window and largest step (s), and the share of the
    # frequency by which a run may miss it before it is run again at moved codes
    variable ring_settle 1.5e-9
    variable ring_window 1.0e-9
    variable ring_step 2e-12
    variable ring_tolerance 0.02
}

# EDGE COUNTING

# Rising crossings of inp - inn through zero
proc div::input_edges {table} {
    set diff {}
    foreach p [dict get $table v(inp)] n [dict get $table v(inn)] { lappend diff [expr {$p - $n}] }
    return [measure::crossings [dict get $table time] $diff 0.0 rise]
}

proc div::rising {table column vdd} {
    return [measure::crossings [dict get $table time] [dict get $table $column] [expr {$vdd / 2.0}] rise]
}

# Input cycles in each output period that starts after start, for at most periods periods
proc div::cycle_counts {in_edges out_edges start periods} {
    measure::check_count $periods periods
    set starts {}
    foreach t $out_edges {
        if {$t > $start} { lappend starts $t }
    }
    set starts [lrange $starts 0 $periods]
    set counts {}
    foreach a [lrange $starts 0 end-1] b [lrange $starts 1 end] {
        set c 0
        foreach t $in_edges {
            if {$t > $a && $t <= $b} { incr c }
        }
        lappend counts $c
    }
    return $counts
}

# Periods that do not hold exactly n input cycles, with those the run did not reach
proc div::miscounts {counts n periods} {
    set missing [expr {$periods - [llength $counts]}]
    set wrong [expr {$missing > 0 ? $missing : 0}]
    foreach c $counts {
        if {$c != $n} { incr wrong }
    }
    return $wrong
}

# Counts from a table with the columns time, v(inp), v(inn) and v(div)
proc div::count_periods {table n start periods vdd} {
    foreach column {time v(inp) v(inn) v(div)} {
        if {![dict exists $table $column]} { error "div: table has no column $column" }
    }
    set counts [div::cycle_counts [div::input_edges $table] [div::rising $table v(div) $vdd] \
        $start $periods]
    return [dict create counts $counts miscounts [div::miscounts $counts $n $periods]]
}

# The same from a wrdata file
proc div::count_table {path n start periods vdd} {
    return [div::count_periods [spice::read_table $path] $n $start $periods $vdd]
}

# DUTY AND DELAY

# High time of div over whole periods after start, in percent
proc div::duty_pct {table vdd start} {
    set half [expr {$vdd / 2.0}]
    set times [dict get $table time]
    set rises {}
    foreach t [measure::crossings $times [dict get $table v(div)] $half rise] {
        if {$t > $start} { lappend rises $t }
    }
    set falls [measure::crossings $times [dict get $table v(div)] $half fall]
    if {[llength $rises] < 2} { error "div: [llength $rises] rising edges after the start-up" }
    set high 0.0
    foreach r [lrange $rises 0 end-1] {
        set f {}
        foreach t $falls {
            if {$t > $r} { set f $t; break }
        }
        if {$f eq "" || $f > [lindex $rises [lsearch -exact $rises $r]+1]} {
            error "div: no falling edge in the period from $r s"
        }
        set high [expr {$high + $f - $r}]
    }
    return [expr {100.0 * $high / ([lindex $rises end] - [lindex $rises 0])}]
}

# Latest edge of a list before t
proc div::before {edges t} {
    set found {}
    foreach e $edges {
        if {$e >= $t} break
        set found $e
    }
    if {$found eq ""} { error "div: no cause found for the edge at $t s" }
    return $found
}

# Mean delay from the input crossing to each rising div edge after start, in ps. The delay
# may exceed an input period, so it is traced back through the buffer output ck and the
# prescaler output q, each hop to the latest edge before.
proc div::delay_ps {table vdd start} {
    foreach column {v(ck) v(q) v(div)} {
        if {![dict exists $table $column]} { error "div: table has no column $column" }
    }
    set in_edges [div::input_edges $table]
    set ck_edges [div::rising $table v(ck) $vdd]
    set q_edges [div::rising $table v(q) $vdd]
    set delays {}
    foreach t [div::rising $table v(div) $vdd] {
        if {$t <= $start} continue
        set q [div::before $q_edges $t]
        set ck [div::before $ck_edges $q]
        set in [div::before $in_edges $ck]
        lappend delays [expr {($t - $in) * 1e12}]
    }
    if {[llength $delays] == 0} { error "div: no div edge after the start-up" }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# RING SWING
# The divider sees ph0 and ph4 of the ring. Its inputs take the levels that the ring gives at
# the corner and at the run's frequency, from one short run of sairo_dco with sairo_bias at the
# codes that the DCO's preset tables give for that frequency.

# Band and integral code for f_hz: the band that holds f_hz nearest its middle, as in
# dco::codes_for, with reach inside. Outside every band the code of the highest (lowest)
# frequency, with reach top (bottom).
proc div::ring_codes {f_hz} {
    measure::check_numbers [list $f_hz] "ring frequency"
    set best {}
    set top {}
    set bottom {}
    for {set band 0} {$band < 64} {incr band} {
        # A code that settles outside the preset tables is no candidate.
        if {[catch {list [lindex [dco::predict $band 0] 1] [lindex [dco::predict $band 255] 1]} range]} continue
        lassign $range f0 f1
        if {$top eq "" || $f1 > [lindex $top 2]} { set top [list $band 255 $f1] }
        if {$bottom eq "" || $f0 < [lindex $bottom 2]} { set bottom [list $band 0 $f0] }
        if {$f_hz < $f0 || $f_hz > $f1} continue
        set integ [expr {255.0 * ($f_hz - $f0) / ($f1 - $f0)}]
        if {$best eq "" || abs($integ - 127.5) < abs([lindex $best 1] - 127.5)} {
            set best [list $band $integ]
        }
    }
    if {$top eq ""} { error "div: the preset tables give no ring code" }
    if {$best ne ""} {
        return [dict create band [lindex $best 0] integ [expr {round([lindex $best 1])}] reach inside]
    }
    if {$f_hz > [lindex $top 2]} {
        return [dict create band [lindex $top 0] integ 255 reach top]
    }
    return [dict create band [lindex $bottom 0] integ 0 reach bottom]
}

# Parameters of the ring deck for a code, with the preset of the ring supply and the bias point
# of the DAC table, where the operating point's search starts
proc div::ring_params {band integ} {
    variable ring_settle
    variable ring_window
    variable ring_step
    if {![dict exists $dco::presets bias]} { error "div: the ring deck needs the bias point of dco::characterize" }
    set params {}
    set names {b5 b4 b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 u3 u2 u1 u0}
    foreach name $names bit [dco::code_bits $band $integ] { lappend params $name $bit }
    set vr0 [lindex [dco::predict $band $integ] 0]
    set tstop [expr {$ring_settle + $ring_window}]
    lappend params vr0 $vr0 tstart [expr {$ring_settle - 0.1e-9}] tstop $tstop tmax $ring_step
    foreach node {vbp follow res set} { lappend params bias_$node [dict get $dco::presets bias $node] }
    return $params
}

# Frequency (Hz) and levels (V) of the ring phases ph0 and ph4 within t0..t1. The frequency comes
# from the rising crossings of ph0 - ph4 over whole periods, and vhi and vlo are the means of
# each phase's highest and lowest sample in every whole period.
proc div::ring_levels {table t0 t1} {
    foreach column {time v(ph0) v(ph4)} {
        if {![dict exists $table $column]} { error "div: ring table has no column $column" }
    }
    set times {}
    set ph0 {}
    set ph4 {}
    foreach t [dict get $table time] a [dict get $table v(ph0)] b [dict get $table v(ph4)] {
        if {$t < $t0 || $t > $t1} continue
        lappend times $t
        lappend ph0 $a
        lappend ph4 $b
    }
    if {[llength $times] < 2} { error "div: no ring samples within $t0 to $t1 s" }
    set diff [lmap a $ph0 b $ph4 {expr {$a - $b}}]
    set edges [measure::crossings $times $diff 0.0 rise]
    if {[llength $edges] < 3} {
        error "div: the ring made [llength $edges] rising crossings within $t0 to $t1 s"
    }
    set highs {}
    set lows {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        foreach phase [list $ph0 $ph4] {
            set inside {}
            foreach t $times v $phase {
                if {$t >= $a && $t < $b} { lappend inside $v }
            }
            lappend highs [tcl::mathfunc::max {*}$inside]
            lappend lows [tcl::mathfunc::min {*}$inside]
        }
    }
    set f [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    return [dict create f_hz $f vhi [expr {[tcl::mathop::+ {*}$highs] / [llength $highs]}] \
        vlo [expr {[tcl::mathop::+ {*}$lows] / [llength $lows]}]]
}

# Ring swing at each frequency (GHz) of the list, from runs side by side. Returns a dict from
# each frequency to its swing: vlo and vhi (V) at that frequency, the measured run's f_hz, band,
# integ, vr (mean ring supply, V) and cpu_s (of its runs). See div::swing_entry for how a run
# is judged. A frequency that the ring does not reach gets an entry error in place of levels.
proc div::swing {freqs_ghz} {
    variable root
    variable ring_settle
    dco::characterize
    set deck [file join $root tb div_ring.sp]
    set result [dict create]
    set asked [dict create]
    foreach freq $freqs_ghz { dict set asked $freq [expr {$freq * 1e9}] }

    for {set round 0} {$round < 2 && [dict size $asked]} {incr round} {
        set runs {}
        set items {}
        dict for {freq f_ask} $asked {
            set codes [div::ring_codes $f_ask]
            set dir [spice::workdir div_ring_[string map {. g} $freq]_$round]
            set params [div::ring_params [dict get $codes band] [dict get $codes integ]]
            spice::setup $dir $params
            lappend runs [list $dir $deck [dict get $params tstop]]
            lappend items [list $freq $codes $dir [dict get $params tstop]]
        }
        spice::run_all $runs
        set asked [dict create]
        foreach item $items {
            lassign $item freq codes dir tstop
            set f_hz [expr {$freq * 1e9}]
            set table [spice::read_table [file join $dir ring.dat]]
            set levels [div::ring_levels $table $ring_settle $tstop]
            set f_run [dict get $levels f_hz]
            set vr [dco::average $table v(xdco.vr) $ring_settle $tstop]
            set cpu [expr {[spice::cpu_seconds [file join $dir div_ring.log]] + ($round ? $spent($freq) : 0.0)}]
            set spent($freq) $cpu
            set entry [dict merge $levels [dict create band [dict get $codes band] integ [dict get $codes integ] \
                vr $vr cpu_s $cpu]]
            set entry [div::swing_entry $f_hz [dict get $codes reach] $entry [dco::slope $vr]]
            if {![dict exists $entry again]} {
                dict set result $freq $entry
            } elseif {$round == 1} {
                error [format "div: the ring ran at %.4f GHz for %s GHz twice" [expr {[dict get $entry f_hz] / 1e9}] $freq]
            } else {
                # Ask again with the table's error at this code taken out.
                dict set asked $freq [dict get $entry again]
            }
        }
    }
    return $result
}

# Judges one ring run for f_hz (Hz) at a code of the given reach. entry holds the run's f_hz,
# vhi and vlo, and slope is the table's df/dvr there (Hz/V). A run past f_hz at an end code
# gets error. One within ring_tolerance of f_hz has vhi moved along the slope to f_hz, and one
# further off gets again, the frequency to ask the tables for in its place.
proc div::swing_entry {f_hz reach entry slope} {
    variable ring_tolerance
    set f_run [dict get $entry f_hz]
    measure::check_numbers [list $f_hz $f_run $slope] "ring run"
    if {($reach eq "top" && $f_run < $f_hz) || ($reach eq "bottom" && $f_run > $f_hz)} {
        dict set entry error [format "the ring reaches only %.4f GHz at its %s code (band %s integral %s)" \
            [expr {$f_run / 1e9}] $reach [dict get $entry band] [dict get $entry integ]]
    } elseif {abs($f_run / $f_hz - 1.0) > $ring_tolerance} {
        dict set entry again [expr {$f_hz * $f_hz / $f_run}]
    } else {
        dict set entry vhi [expr {[dict get $entry vhi] + ($f_hz - $f_run) / $slope}]
    }
    return $entry
}

# Input levels of a deck from a swing entry, or from a bare number as the high level over a
# low level of zero (the model's block measurements pass the ring supply of their own run)
proc div::levels {swing} {
    if {[string is double -strict $swing]} { set swing [dict create vlo 0.0 vhi $swing] }
    foreach key {vlo vhi} {
        if {![dict exists $swing $key]} { error "div: swing '$swing' has no $key" }
        measure::check_numbers [list [dict get $swing $key]] $key
    }
    if {[dict get $swing vhi] <= [dict get $swing vlo]} { error "div: ring swing from [dict get $swing vlo] to [dict get $swing vhi] V" }
    return [list vlo [dict get $swing vlo] vhi [dict get $swing vhi]]
}

# DECKS
# The plain decks tb/div_count.sp, tb/div_reset.sp and tb/div_fcount.sp take their run values
# from setup.inc. Each writer returns the stop time.

# Modulus control bits for N
proc div::modulus {n} {
    if {![string is integer -strict $n] || $n < 12 || $n > 16} { error "div: N = '$n' is outside 12 to 16" }
    set m [expr {$n >> 1}]
    return [list m3 [expr {($m >> 3) & 1}] m2 [expr {($m >> 2) & 1}] m1 [expr {($m >> 1) & 1}] \
        m0 [expr {$m & 1}] sw [expr {$n & 1}]]
}

proc div::count_setup {dir freq_ghz swing n steps} {
    variable startup_cycles
    variable periods
    set period [expr {1e-9 / $freq_ghz}]
    set tstop [expr {$period * ($startup_cycles + ($periods + 1) * $n + 2)}]
    spice::setup $dir [concat [list freq [expr {$freq_ghz * 1e9}]] [div::levels $swing] [div::modulus $n] \
        [list tstop $tstop tmax [expr {$period / $steps}]]]
    return $tstop
}

# RUNS
# A job is {dir deck command}, where command takes the steps a cycle, writes the run's setup
# and returns its stop time. Each job is run at the first step, and once more at the second if
# ngspice stopped with a step too small. At ff a few step sizes meet a point where no step
# converges, with trap or gear alike.

# At most parallel ngspice at once. A retry takes its own slot again at once, so it holds no
# other run. Every started run is waited for before a failure is raised, and no new run is
# started after one. Returns for each job its stop time, steps a cycle and CPU seconds of all
# its attempts.
proc div::run_jobs {jobs {parallel 1}} {
    variable steps_per_cycle
    variable poll_ms
    measure::check_count $parallel parallel
    foreach job $jobs {
        if {[llength $job] != 3} { error "div: job '$job' is not {dir deck command}" }
    }
    set queue {}
    for {set i 0} {$i < [llength $jobs]} {incr i} {
        lappend queue $i
        set attempt($i) 0
        set cpu($i) 0.0
    }
    set running [dict create]
    set failures {}

    while {[llength $queue] || [dict size $running]} {
        # START
        while {[llength $queue] && [dict size $running] < $parallel && ![llength $failures]} {
            set i [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [lindex $jobs $i] dir deck command
            set steps [lindex $steps_per_cycle $attempt($i)]
            if {[catch {
                set tstop($i) [{*}$command $steps]
                dict set running $i [spice::start $dir [file join $dir $deck] $tstop($i)]
            } message]} {
                lappend failures $message
            }
        }
        if {[llength $failures]} { set queue {} }

        # COLLECT
        set done 0
        dict for {i handle} $running {
            if {![spice::ended $handle]} continue
            incr done
            dict unset running $i
            set failed [catch {spice::finish $handle} message]
            if {[catch {spice::cpu_seconds [dict get $handle log]} seconds]} {
                lappend failures $seconds
            } else {
                set cpu($i) [expr {$cpu($i) + $seconds}]
            }
            if {!$failed} continue
            lassign [lindex $jobs $i] dir deck
            if {$attempt($i) == 0 && [string match -nocase "*timestep too small*" $message]} {
                # The notice must not repeat ngspice's text, which signoff reads as a failed run.
                incr attempt($i)
                puts stderr "[file tail $dir]/[file tail $deck] stopped on its time step;\
                    run again at [lindex $steps_per_cycle 1] steps a cycle"
                set queue [linsert $queue 0 $i]
            } else {
                lappend failures $message
            }
        }
        if {!$done && [dict size $running]} { after $poll_ms }
    }

    if {[llength $failures]} { error [join $failures \n] }
    set results {}
    for {set i 0} {$i < [llength $jobs]} {incr i} {
        lappend results [dict create tstop $tstop($i) \
            steps [lindex $steps_per_cycle $attempt($i)] cpu_s $cpu($i)]
    }
    return $results
}

# One job alone. Returns its stop time.
proc div::run_steps {dir deck command} {
    return [dict get [lindex [div::run_jobs [list [list $dir $deck $command]]] 0] tstop]
}

# Counts, duty and delay for one N at one frequency
proc div::count_job {name freq_ghz swing n} {
    variable root
    set dir [spice::workdir div_$name]
    return [list $dir [file join $root tb div_count.sp] [list div::count_setup $dir $freq_ghz $swing $n]]
}

proc div::count_result {dir freq_ghz n} {
    variable startup_cycles
    variable periods
    set vdd [spice::env VDD]
    set start [expr {$startup_cycles * 1e-9 / $freq_ghz}]
    set table [spice::read_table [file join $dir div.dat]]
    set result [div::count_periods $table $n $start $periods $vdd]
    if {[dict get $result miscounts] == 0} {
        dict set result duty_pct [div::duty_pct $table $vdd $start]
        dict set result delay_ps [div::delay_ps $table $vdd $start]
    }
    return $result
}

proc div::count_run {name freq_ghz swing n} {
    lassign [div::count_job $name $freq_ghz $swing $n] dir deck command
    div::run_steps $dir $deck $command
    return [div::count_result $dir $freq_ghz $n]
}

# RESET

# Releases of rst and the first rising div edge after each, up to the next assertion. Each
# entry holds the release time, the time to the first edge and the input cycles from the
# release to the crossing that caused the edge, traced back through ck and q as in
# div::delay_ps. A release with no div edge before the next assertion has no edge.
proc div::first_edges {table vdd} {
    foreach column {time v(inp) v(inn) v(ck) v(q) v(div) v(rst)} {
        if {![dict exists $table $column]} { error "div: table has no column $column" }
    }
    set half [expr {$vdd / 2.0}]
    set times [dict get $table time]
    set releases [measure::crossings $times [dict get $table v(rst)] $half fall]
    set asserts [measure::crossings $times [dict get $table v(rst)] $half rise]
    if {[llength $releases] == 0} { error "div: rst is never released" }
    set in_edges [div::input_edges $table]
    set ck_edges [div::rising $table v(ck) $vdd]
    set q_edges [div::rising $table v(q) $vdd]
    set div_edges [div::rising $table v(div) $vdd]

    set result {}
    foreach release $releases {
        set until [lindex $times end]
        foreach t $asserts {
            if {$t > $release} { set until $t; break }
        }
        set edge {}
        foreach t $div_edges {
            if {$t > $release} {
                if {$t < $until} { set edge $t }
                break
            }
        }
        if {$edge eq ""} {
            lappend result [dict create release $release]
            continue
        }
        set cause [div::before $in_edges [div::before $ck_edges [div::before $q_edges $edge]]]
        set cycles 0
        foreach t $in_edges {
            if {$t > $release && $t <= $cause} { incr cycles }
        }
        lappend result [dict create release $release first_s [expr {$edge - $release}] cycles $cycles]
    }
    return $result
}

# Mean and spread of the times to the first edge, and the releases whose first edge is
# missing or not N input cycles on within one
proc div::first_edge_summary {edges n} {
    measure::check_count $n N
    set times {}
    set errors 0
    foreach entry $edges {
        if {![dict exists $entry first_s] || abs([dict get $entry cycles] - $n) > 1} { incr errors }
        if {[dict exists $entry first_s]} { lappend times [dict get $entry first_s] }
    }
    if {[llength $times] == 0} { error "div: no release is followed by a div edge" }
    set mean [expr {[tcl::mathop::+ {*}$times] / [llength $times]}]
    set spread [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
    return [dict create first_edge_ns [expr {$mean * 1e9}] first_edge_spread_ps [expr {$spread * 1e12}] \
        first_count_errors $errors]
}

# The same from a wrdata file
proc div::reset_table {path vdd n} {
    return [div::first_edge_summary [div::first_edges [spice::read_table $path] $vdd] $n]
}

# Fall time of rst from 90 to 10 percent at its first release, in ps
proc div::release_fall_ps {table vdd} {
    set times [dict get $table time]
    set values [dict get $table v(rst)]
    set high [lindex [measure::crossings $times $values [expr {0.9 * $vdd}] fall] 0]
    if {$high eq ""} { error "div: rst does not fall" }
    foreach t [measure::crossings $times $values [expr {0.1 * $vdd}] fall] {
        if {$t > $high} { return [expr {($t - $high) * 1e12}] }
    }
    error "div: rst does not fall to 10 percent"
}

# Source edges of rst: held from power-up, released at the given phases of the input period,
# each release after the first a whole segment and one more phase step on, and asserted again
# N + 2.5 input cycles after each release
proc div::reset_times {freq_ghz n} {
    variable edge
    variable startup_cycles
    variable release_phases
    variable reset_hold_cycles
    set period [expr {1e-9 / $freq_ghz}]
    set segment [expr {$n + 3 + $reset_hold_cycles}]
    set first [expr {$period / 4.0 + $edge / 2.0 + $startup_cycles * $period}]
    set releases {}
    set asserts {}
    for {set k 0} {$k < $release_phases} {incr k} {
        set release [expr {$first + ($k * $segment + double($k) / $release_phases) * $period}]
        lappend releases $release
        lappend asserts [expr {$release + ($n + 2.5) * $period}]
    }
    return [dict create releases $releases asserts $asserts tstop [expr {[lindex $asserts end] + $period}]]
}

proc div::reset_setup {dir freq_ghz swing n steps} {
    variable release_phases
    if {$release_phases != 8} { error "div: the reset deck holds 8 releases, not $release_phases" }
    set period [expr {1e-9 / $freq_ghz}]
    set times [div::reset_times $freq_ghz $n]
    set params [concat [list freq [expr {$freq_ghz * 1e9}]] [div::levels $swing] [div::modulus $n]]
    set k 0
    foreach release [dict get $times releases] assert [dict get $times asserts] {
        lappend params rel$k $release ast$k $assert
        incr k
    }
    set tstop [dict get $times tstop]
    spice::setup $dir [concat $params [list tstop $tstop tmax [expr {$period / $steps}]]]
    return $tstop
}

# Time to the first div edge after releases at release_phases phases of one input period
proc div::reset_job {name freq_ghz swing n} {
    variable root
    set dir [spice::workdir div_$name]
    return [list $dir [file join $root tb div_reset.sp] [list div::reset_setup $dir $freq_ghz $swing $n]]
}

proc div::reset_result {dir n} {
    variable release_phases
    set vdd [spice::env VDD]
    set table [spice::read_table [file join $dir reset.dat]]
    set edges [div::first_edges $table $vdd]
    if {[llength $edges] != $release_phases} {
        error "div: [llength $edges] releases of rst found, $release_phases written"
    }
    set result [div::first_edge_summary $edges $n]
    dict set result edges $edges
    dict set result rst_fall_ps [div::release_fall_ps $table $vdd]
    return $result
}

# FCOUNT

# Last sample at or before t
proc div::index_before {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {[lindex $times 0] > $t} { error "div: no sample before $t s" }
    if {[lindex $times $hi] <= $t} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# Value of the ten bits at the sample before t, and the number of bits not at a logic level
proc div::read_count {table vdd t} {
    set index [div::index_before [dict get $table time] $t]
    set value 0
    set undefined 0
    for {set k 9} {$k >= 0} {incr k -1} {
        set v [lindex [dict get $table v(cnt$k)] $index]
        if {$v > 0.2 * $vdd && $v < 0.8 * $vdd} { incr undefined }
        set value [expr {($value << 1) | ($v > $vdd / 2.0)}]
    }
    return [list $value $undefined]
}

# Bits that differ between two ten-bit values
proc div::bit_errors {a b} {
    set x [expr {($a ^ $b) & 0x3ff}]
    set count 0
    while {$x} {
        incr count [expr {$x & 1}]
        set x [expr {$x >> 1}]
    }
    return $count
}

# Prescaler cycles counted with en high from en_rise to en_fall: q falls inside, and one more
# when en falls while q is high. Each en edge is also moved by guard either way, and every
# count that gives is accepted, since en is asynchronous to q.
proc div::expected_counts {q_rises q_falls en_rise en_fall guard} {
    set result {}
    foreach rise_shift [list 0 $guard -$guard] {
        foreach fall_shift [list 0 $guard -$guard] {
            set a [expr {$en_rise + $rise_shift}]
            set b [expr {$en_fall + $fall_shift}]
            set count 0
            foreach t $q_falls {
                if {$t > $a && $t < $b} { incr count }
            }
            set last_rise [div::latest $q_rises $b]
            set last_fall [div::latest $q_falls $b]
            if {$last_rise ne "" && ($last_fall eq "" || $last_rise > $last_fall)} { incr count }
            if {$count ni $result} { lappend result $count }
        }
    }
    return [lsort -integer $result]
}

proc div::latest {edges t} {
    set found {}
    foreach e $edges {
        if {$e >= $t} break
        set found $e
    }
    return $found
}

# Event times of the fcount run. As the sequencer does, clr is held from the start and every
# count follows a clear: a first count of three prescaler cycles, clear, en high for window
# cycles, and hold for four cycles. en and clr change at input falling crossings, away from the
# rising ones that move q.
proc div::fcount_times {freq_ghz window} {
    variable edge
    set period [expr {1e-9 / $freq_ghz}]
    set cycle [expr {2 * $period}]
    set start_clear_off [expr {$period * 3.0 / 4.0 + $edge / 2.0 + 2 * $cycle}]
    set first_rise [expr {$start_clear_off + $cycle}]
    set first_fall [expr {$first_rise + 3 * $cycle}]
    set clear_on [expr {$first_fall + $cycle}]
    set clear_off [expr {$clear_on + 2 * $cycle}]
    set en_rise [expr {$clear_off + $cycle}]
    set en_fall [expr {$en_rise + $window * $cycle}]
    return [dict create start_clear_off $start_clear_off first_rise $first_rise \
        first_fall $first_fall clear_on $clear_on clear_off $clear_off \
        en_rise $en_rise en_fall $en_fall tstop [expr {$en_fall + 4 * $cycle}]]
}

# Whole sairo_div with N = 16, so q is a plain half of the input
proc div::fcount_setup {dir freq_ghz swing window steps} {
    set period [expr {1e-9 / $freq_ghz}]
    set times [div::fcount_times $freq_ghz $window]
    set params [concat [list freq [expr {$freq_ghz * 1e9}]] [div::levels $swing]]
    foreach key {start_clear_off first_rise first_fall clear_on clear_off en_rise en_fall tstop} {
        lappend params $key [dict get $times $key]
    }
    spice::setup $dir [concat $params [list tmax [expr {$period / $steps}]]]
    return [dict get $times tstop]
}

# A first count from the starting clear is read, cleared, and the window is counted and read.
# The result holds the wrong bits of both counts and after the clear.
proc div::fcount_job {name freq_ghz swing {window 27}} {
    variable root
    set dir [spice::workdir div_$name]
    return [list $dir [file join $root tb div_fcount.sp] [list div::fcount_setup $dir $freq_ghz $swing $window]]
}

proc div::fcount_result {dir freq_ghz {window 27}} {
    set table [spice::read_table [file join $dir fcount.dat]]
    return [div::fcount_errors $table [spice::env VDD] [div::fcount_times $freq_ghz $window] $window]
}

proc div::fcount_run {name freq_ghz swing {window 27}} {
    lassign [div::fcount_job $name $freq_ghz $swing $window] dir deck command
    div::run_steps $dir $deck $command
    return [div::fcount_result $dir $freq_ghz $window]
}

# Wrong bits of the first count, at the end of clear and at the end of the run, against the
# counts of q
proc div::fcount_errors {table vdd times window {guard 50e-12}} {
    set half [expr {$vdd / 2.0}]
    set q_rises [measure::crossings [dict get $table time] [dict get $table v(xdiv.q)] $half rise]
    set q_falls [measure::crossings [dict get $table time] [dict get $table v(xdiv.q)] $half fall]

    # first count
    set first_accepted [div::expected_counts $q_rises $q_falls \
        [dict get $times first_rise] [dict get $times first_fall] $guard]
    lassign [div::read_count $table $vdd [dict get $times clear_on]] first undefined_first
    if {$first == 0} { error "fcount: nothing counted before the clear, so the clear is not tested" }
    set first_wrong [div::fewest_errors $first $first_accepted]

    # window
    set accepted [div::expected_counts $q_rises $q_falls \
        [dict get $times en_rise] [dict get $times en_fall] $guard]
    if {abs([lindex $accepted 0] - $window) > 1} {
        error "fcount: q gives [lindex $accepted 0] cycles for a window of $window"
    }
    lassign [div::read_count $table $vdd [dict get $times clear_off]] cleared undefined_clear
    lassign [div::read_count $table $vdd [dict get $times tstop]] value undefined_end

    set errors [expr {$first_wrong + $undefined_first + [div::bit_errors $cleared 0] \
        + $undefined_clear + $undefined_end + [div::fewest_errors $value $accepted]}]
    return [dict create errors $errors first $first first_expected $first_accepted \
        cleared $cleared count $value expected $accepted]
}

proc div::fewest_errors {value accepted} {
    set wrong {}
    foreach expected $accepted { lappend wrong [div::bit_errors $value $expected] }
    return [tcl::mathfunc::min {*}$wrong]
}
