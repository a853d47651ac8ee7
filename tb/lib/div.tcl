source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] phbuf.tcl]

namespace eval div {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable edge 25e-12
    variable source_ohm 200
    # sampler input of the BBPD on div and divb
    variable load 0.3e-15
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
    # Route from a driver of the logic to the divider, which gives a 26 ps fall and a 32 ps rise
    # (10 to 90 percent) at tt
    variable route 1.0e-15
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

# DECKS

# Complementary ring-like phases from 0 to vr through the source resistors
proc div::input_sources {fh freq_ghz vr} {
    variable edge
    variable source_ohm
    set period [expr {1e-9 / $freq_ghz}]
    set width [expr {$period / 2.0 - $edge}]
    puts $fh "Vp sp 0 pulse(0 $vr [expr {$period / 4.0}] $edge $edge $width $period)"
    # inn is the exact complement of inp, so the two cross in the middle of every edge
    puts $fh "Bn sn 0 v = $vr - v(sp)"
    puts $fh "Rp sp inp $source_ohm"
    puts $fh "Rn sn inn $source_ohm"
}

# Logic inputs held at a level through the source resistors
proc div::logic_inputs {fh vdd levels} {
    variable source_ohm
    foreach {name level} $levels {
        puts $fh "V$name s$name 0 [expr {$level ? $vdd : 0}]"
        puts $fh "R$name s$name $name $source_ohm"
    }
}

# Two inverters of kit devices from a source to a full-swing logic input, as the logic's
# output drivers are. source is the source's value, a level or a pwl(...).
proc div::driver {fh net source} {
    variable route
    puts $fh "V$net s$net 0 $source"
    puts $fh "N${net}n1 ${net}d s$net 0 0 nmos_lvt l=20n nfin=1"
    puts $fh "N${net}p1 ${net}d s$net vdd vdd pmos_lvt l=20n nfin=1"
    puts $fh "N${net}n2 $net ${net}d 0 0 nmos_lvt l=20n nfin=1"
    puts $fh "N${net}p2 $net ${net}d vdd vdd pmos_lvt l=20n nfin=1"
    puts $fh "C${net}d ${net}d 0 {cwire}"
    puts $fh "C$net $net 0 {cwire + $route * cscale}"
}

# Ring swing at freq_ghz, linear between the two frequencies of the phase buffer's table
proc div::vr {corner freq_ghz} {
    set low [phbuf::vr $corner 3.0]
    set high [phbuf::vr $corner 4.4]
    if {![string is double -strict $freq_ghz] || $freq_ghz < 3.0 || $freq_ghz > 4.4} {
        error "div: no ring swing at '$freq_ghz' GHz, only from 3.0 to 4.4"
    }
    return [format %.3f [expr {$low + ($high - $low) * ($freq_ghz - 3.0) / 1.4}]]
}

# Modulus control bits for N
proc div::modulus {n} {
    if {![string is integer -strict $n] || $n < 12 || $n > 16} { error "div: N = '$n' is outside 12 to 16" }
    set m [expr {$n >> 1}]
    return [list m3 [expr {($m >> 3) & 1}] m2 [expr {($m >> 2) & 1}] m1 [expr {($m >> 1) & 1}] \
        m0 [expr {$m & 1}] sw [expr {$n & 1}]]
}

# The division and reset runs drive the buffer, prescaler and counter of sairo_div. fcount
# sits in clear there and only loads q, so it is left out and replaced by the two gates of
# its clock input, because it would more than double the cost of every time step.
proc div::core {fh} {
    variable load
    puts $fh "Xbuf vdd 0 inp inn ck sairo_phbuf"
    puts $fh "Xpre vdd 0 ck mc rst q qb sairo_prescaler"
    puts $fh "Xcnt vdd 0 q m3 m2 m1 m0 sw rst mc div divb sairo_counter"
    puts $fh "Nfcn fct q 0 0 nmos_lvt l=20n nfin=1"
    puts $fh "Nfcp fct q vdd vdd pmos_lvt l=20n nfin=1"
    puts $fh "Cfct fct 0 {cwire}"
    foreach net {ck mc q qb} { puts $fh "C$net $net 0 {cwire}" }
    puts $fh "Cdiv div 0 $load"
    puts $fh "Cdivb divb 0 $load"
}

proc div::count_deck {dir freq_ghz vr n steps} {
    variable startup_cycles
    variable periods
    set vdd [spice::env VDD]
    set period [expr {1e-9 / $freq_ghz}]
    set tstop [expr {$period * ($startup_cycles + ($periods + 1) * $n + 2)}]
    set fh [open [file join $dir div.sp] w]
    puts $fh "divider count bench"
    puts $fh ".include [spice::header]"
    puts $fh ".include [spice::netlist]"
    puts $fh "Vdd vdd 0 $vdd"
    div::input_sources $fh $freq_ghz $vr
    div::logic_inputs $fh $vdd [div::modulus $n]
    div::driver $fh rst 0
    div::core $fh
    # The floating nodes of the TSPC stages defeat the operating point, so the run starts
    # from zero node voltages as at power-up.
    puts $fh ".control"
    puts $fh "tran 0.5p $tstop 0 [expr {$period / $steps}] uic"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "wrdata div.dat v(inp) v(inn) v(ck) v(q) v(div) v(divb)"
    puts $fh "let tend = time\[length(time)-1\]"
    puts $fh "echo tran_end = \$&tend"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $tstop
}

# RUNS
# A job is {dir deck command}, where command takes the steps a cycle, writes the deck and
# returns its stop time. Each job is run at the first step, and once more at the second if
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
                puts stderr "[file tail $dir]/$deck stopped on its time step;\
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
proc div::count_job {name freq_ghz vr n} {
    set dir [spice::workdir div_$name]
    return [list $dir div.sp [list div::count_deck $dir $freq_ghz $vr $n]]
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

proc div::count_run {name freq_ghz vr n} {
    lassign [div::count_job $name $freq_ghz $vr $n] dir deck command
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

proc div::reset_deck {dir freq_ghz vr n steps} {
    variable edge
    set vdd [spice::env VDD]
    set period [expr {1e-9 / $freq_ghz}]
    set times [div::reset_times $freq_ghz $n]
    set points "0 $vdd"
    foreach release [dict get $times releases] assert [dict get $times asserts] {
        append points [format " %.6e %s %.6e 0" $release $vdd [expr {$release + $edge}]]
        append points [format " %.6e 0 %.6e %s" $assert [expr {$assert + $edge}] $vdd]
    }
    set tstop [dict get $times tstop]
    set fh [open [file join $dir reset.sp] w]
    puts $fh "divider reset bench"
    puts $fh ".include [spice::header]"
    puts $fh ".include [spice::netlist]"
    puts $fh "Vdd vdd 0 $vdd"
    div::input_sources $fh $freq_ghz $vr
    div::logic_inputs $fh $vdd [div::modulus $n]
    div::driver $fh rst "pwl($points)"
    div::core $fh
    puts $fh ".control"
    puts $fh "tran 0.5p $tstop 0 [expr {$period / $steps}] uic"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "wrdata reset.dat v(inp) v(inn) v(ck) v(q) v(div) v(rst)"
    puts $fh "let tend = time\[length(time)-1\]"
    puts $fh "echo tran_end = \$&tend"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $tstop
}

# Time to the first div edge after releases at release_phases phases of one input period
proc div::reset_run {name freq_ghz vr n} {
    variable release_phases
    set dir [spice::workdir div_$name]
    div::run_steps $dir reset.sp [list div::reset_deck $dir $freq_ghz $vr $n]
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

# Event times of the fcount run: a first count, clear, en high for window prescaler cycles,
# and hold for four cycles. en and clr change at input falling crossings, away from the
# rising ones that move q.
proc div::fcount_times {freq_ghz window} {
    variable edge
    set period [expr {1e-9 / $freq_ghz}]
    set cycle [expr {2 * $period}]
    set first_fall [expr {$period * 3.0 / 4.0 + $edge / 2.0 + 6 * $cycle}]
    set clear_on [expr {$first_fall + $cycle}]
    set clear_off [expr {$clear_on + 2 * $cycle}]
    set en_rise [expr {$clear_off + $cycle}]
    set en_fall [expr {$en_rise + $window * $cycle}]
    return [dict create first_fall $first_fall clear_on $clear_on clear_off $clear_off \
        en_rise $en_rise en_fall $en_fall tstop [expr {$en_fall + 4 * $cycle}]]
}

# Whole sairo_div with N = 16, so q is a plain half of the input
proc div::fcount_deck {dir freq_ghz vr window steps} {
    variable root
    variable edge
    variable source_ohm
    variable load
    set vdd [spice::env VDD]
    set period [expr {1e-9 / $freq_ghz}]
    set times [div::fcount_times $freq_ghz $window]
    dict with times {}
    set en_points "0 $vdd $first_fall $vdd [expr {$first_fall + $edge}] 0"
    append en_points " $en_rise 0 [expr {$en_rise + $edge}] $vdd $en_fall $vdd [expr {$en_fall + $edge}] 0"
    set clr_points "0 0 $clear_on 0 [expr {$clear_on + $edge}] $vdd $clear_off $vdd [expr {$clear_off + $edge}] 0"

    set fh [open [file join $dir fcount.sp] w]
    puts $fh "fcount bench"
    puts $fh ".include [spice::header]"
    puts $fh ".include [spice::netlist]"
    puts $fh ".include [file join $root ip sairo_div.sp]"
    puts $fh "Vdd vdd 0 $vdd"
    div::input_sources $fh $freq_ghz $vr
    div::logic_inputs $fh $vdd [div::modulus 16]
    puts $fh "Ven sen 0 pwl($en_points)"
    puts $fh "Ren sen en $source_ohm"
    puts $fh "Vclr sclr 0 pwl($clr_points)"
    puts $fh "Rclr sclr clr $source_ohm"
    div::driver $fh rst 0
    puts $fh "Xdiv vdd 0 inp inn m3 m2 m1 m0 sw en clr rst div divb cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 sairo_div"
    puts $fh "Cdiv div 0 $load"
    puts $fh "Cdivb divb 0 $load"
    puts $fh ".control"
    puts $fh "tran 0.5p $tstop 0 [expr {$period / $steps}] uic"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    set bits {}
    for {set k 9} {$k >= 0} {incr k -1} { lappend bits v(cnt$k) }
    puts $fh "wrdata fcount.dat v(xdiv.q) v(en) v(clr) $bits"
    puts $fh "let tend = time\[length(time)-1\]"
    puts $fh "echo tran_end = \$&tend"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    return $tstop
}

# A first count is cleared, then the window is counted and read. The result holds the wrong
# bits after clear and after the window.
proc div::fcount_job {name freq_ghz vr {window 27}} {
    set dir [spice::workdir div_$name]
    return [list $dir fcount.sp [list div::fcount_deck $dir $freq_ghz $vr $window]]
}

proc div::fcount_result {dir freq_ghz {window 27}} {
    set table [spice::read_table [file join $dir fcount.dat]]
    set times [div::fcount_times $freq_ghz $window]
    lassign [div::read_count $table [spice::env VDD] [dict get $times clear_on]] first
    if {$first == 0} { error "fcount: nothing counted before the clear, so the clear is not tested" }
    set result [div::fcount_errors $table [spice::env VDD] [dict get $times clear_off] \
        [dict get $times en_rise] [dict get $times en_fall] [dict get $times tstop] $window]
    dict set result first $first
    return $result
}

proc div::fcount_run {name freq_ghz vr {window 27}} {
    lassign [div::fcount_job $name $freq_ghz $vr $window] dir deck command
    div::run_steps $dir $deck $command
    return [div::fcount_result $dir $freq_ghz $window]
}

# Wrong bits at the end of clear and at the end of the run, against the count of q
proc div::fcount_errors {table vdd clear_off en_rise en_fall tstop window {guard 50e-12}} {
    set times [dict get $table time]
    set half [expr {$vdd / 2.0}]
    set q_rises [measure::crossings $times [dict get $table v(xdiv.q)] $half rise]
    set q_falls [measure::crossings $times [dict get $table v(xdiv.q)] $half fall]
    set accepted [div::expected_counts $q_rises $q_falls $en_rise $en_fall $guard]
    if {abs([lindex $accepted 0] - $window) > 1} {
        error "fcount: q gives [lindex $accepted 0] cycles for a window of $window"
    }
    lassign [div::read_count $table $vdd $clear_off] cleared undefined_clear
    lassign [div::read_count $table $vdd $tstop] value undefined_end
    set wrong {}
    foreach expected $accepted { lappend wrong [div::bit_errors $value $expected] }
    set errors [expr {[div::bit_errors $cleared 0] + $undefined_clear + $undefined_end \
        + [tcl::mathfunc::min {*}$wrong]}]
    return [dict create errors $errors count $value expected $accepted cleared $cleared]
}
