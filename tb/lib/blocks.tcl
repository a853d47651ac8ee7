source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] bbpd.tcl]
source [file join [file dirname [info script]] div.tcl]
source [file join [file dirname [info script]] schedule.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable fref 250e6
    variable n 16
    variable target 4.0e9
    variable integ_codes 256
    variable step 2e-12              ;# largest time step, as the DCO bench
    # P step run
    variable kpen 127
    variable levels {1 0 1}          ;# bbq in the reference cycles after the settle
    variable settle 1.5e-9
    variable skip 0.15e-9            ;# start of a static window after the bbq edge
    # integral step after the P cycles: ibin bit 3, 8 LSB
    variable step_bit 3
    variable step_hold 1.6e-9
    # drift runs
    variable drift_settle 2.5e-9
    variable drift_window 0.6e-9
    variable temp_step 20.0
    variable temp_range {-40.0 125.0}
    variable vdd_step 0.05
    # tuning table: bands reaching into this range, and one more at either end
    variable tuning_range {2.9e9 4.1e9}
    # band steps under mismatch: the major carries, stepped up from the word below
    variable carries {16 32 48}
    variable carry_integ 230         ;# the logic's band-up threshold
    variable far_keys {temp tuning integ_lsb_hz band_step_hz band_step_lsb p_unit_s vr_tau_s dfdt_hz_per_k}
    variable last {}                  ;# details of the last blocks::measure, for printing
}

# JSON
# The keys of blocks.json, in the order written. corner is a string, tuning a list of
# {band f0 f255}, every other value a finite number.
proc blocks::keys {} {
    return {corner vdd temp fref_hz n f_target_hz band integ band_step_hz integ_lsb_hz integ_codes
        band_step_lsb tuning p_unit_ppm_static p_unit_s vr_tau_s bbpd_offset_s ref_to_bbq_s
        div_delay_s dfdt_hz_per_k dfdvdd_hz_per_v}
}

# Written only where the model bench measures them: the worst seed's step errors
# ({carry lsb hz} rows) and the DCO at the far end of the temperature range (a dict of far_keys)
proc blocks::optional_keys {} {
    return {mismatch_seed band_step_errors far}
}

proc blocks::json_number {value what} {
    measure::check_numbers [list $value] $what
    if {[string is wide -strict $value]} { return [format %lld $value] }
    return [format %.10g $value]
}

proc blocks::json_text {data} {
    set lines {}
    foreach key [blocks::keys] {
        if {![dict exists $data $key]} { error "blocks.json: no value for $key" }
        set value [dict get $data $key]
        switch -- $key {
            corner {
                if {![regexp {^[A-Za-z0-9_]+$} $value]} { error "blocks.json: corner '$value' is not a name" }
                set text "\"$value\""
            }
            tuning { set text [blocks::json_rows $value {band f0 f255} tuning] }
            default { set text [blocks::json_number $value $key] }
        }
        lappend lines "  \"$key\": $text"
    }
    foreach key [blocks::optional_keys] {
        if {![dict exists $data $key]} continue
        set value [dict get $data $key]
        switch -- $key {
            band_step_errors { set text [blocks::json_rows $value {carry lsb hz} "band step error"] }
            far {
                set items {}
                foreach far_key $blocks::far_keys {
                    if {![dict exists $value $far_key]} { error "blocks.json: far end has no $far_key" }
                    set item [dict get $value $far_key]
                    if {$far_key eq "tuning"} {
                        set item [blocks::json_rows $item {band f0 f255} "far tuning"]
                    } else {
                        set item [blocks::json_number $item "far $far_key"]
                    }
                    lappend items "\"$far_key\": $item"
                }
                foreach far_key [dict keys $value] {
                    if {$far_key ni $blocks::far_keys} { error "blocks.json: unknown far key $far_key" }
                }
                set text "\{[join $items {, }]\}"
            }
            default { set text [blocks::json_number $value $key] }
        }
        lappend lines "  \"$key\": $text"
    }
    foreach key [dict keys $data] {
        if {$key ni [blocks::keys] && $key ni [blocks::optional_keys]} { error "blocks.json: unknown key $key" }
    }
    return "\{\n[join $lines ,\n]\n\}\n"
}

# Rows of the shape's numbers, as a JSON list of lists
proc blocks::json_rows {value shape what} {
    if {[llength $value] == 0} { error "blocks.json: the $what table is empty" }
    set rows {}
    foreach row $value {
        if {[llength $row] != [llength $shape]} { error "blocks.json: $what row '$row' is not {$shape}" }
        set items {}
        foreach item $row { lappend items [blocks::json_number $item "$what row '$row'"] }
        lappend rows "\[[join $items {, }]\]"
    }
    return "\[[join $rows {, }]\]"
}

proc blocks::write_json {path data} {
    set text [blocks::json_text $data]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# PHASE FROM EDGES

# Cycles completed at time t, from rising edges: the index of the last edge at or before t
# plus the fraction of the period that follows it
proc blocks::phase_at {edges t} {
    set count [llength $edges]
    if {$count < 2} { error "phase: $count edges" }
    if {$t < [lindex $edges 0] || $t >= [lindex $edges end]} {
        error "phase: $t s lies outside the edges from [lindex $edges 0] to [lindex $edges end] s"
    }
    set lo 0
    set hi [expr {$count - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $edges $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set a [lindex $edges $lo]
    set b [lindex $edges $lo+1]
    return [expr {$lo + ($t - $a) / ($b - $a)}]
}

# Cycles advanced between consecutive boundaries, from the rising edges of lanes that
# interleave evenly (the eight phases). The phase is interpolated between the merged edges,
# an eighth of a period apart. Between the edges of one lane, a frequency step inside the
# period moved each boundary by up to a sixth of the step's share of the period, which
# took 4 % off a P step of 0.2 % per cycle in a known-answer test.
proc blocks::advances {lanes boundaries} {
    set count [llength $lanes]
    if {$count == 0} { error "advances: no edge lists" }
    if {[llength $boundaries] < 2} { error "advances: [llength $boundaries] boundaries" }
    measure::check_edges $boundaries boundaries
    foreach edges $lanes { measure::check_edges $edges "lane edges" }
    set merged [lsort -real [concat {*}$lanes]]
    set steps {}
    foreach a [lrange $merged 0 end-1] b [lrange $merged 1 end] { lappend steps [expr {$b - $a}] }
    set median [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    foreach step $steps {
        if {$step < 0.5 * $median || $step > 1.5 * $median} {
            error "advances: the lanes do not interleave evenly (edges [format %.3g $step] s apart, median [format %.3g $median] s)"
        }
    }
    set result {}
    foreach a [lrange $boundaries 0 end-1] b [lrange $boundaries 1 end] {
        lappend result [expr {([blocks::phase_at $merged $b] - [blocks::phase_at $merged $a]) / double($count)}]
    }
    return $result
}

# Least-squares fit of values = a + b*k + c*level over the cycles k, which leaves out a
# steady drift of the ring; returns c
proc blocks::level_effect {values levels} {
    set count [llength $values]
    if {$count != [llength $levels]} { error "level effect: $count values for [llength $levels] levels" }
    measure::check_numbers $values "cycle values"
    set ones 0
    foreach level $levels {
        if {$level ni {0 1}} { error "level effect: bbq level '$level' is not 0 or 1" }
        incr ones $level
    }
    if {$ones == 0 || $ones == $count} { error "level effect: bbq takes one value only" }
    if {$count < 3} { error "level effect: $count cycles, at least 3 needed" }
    # normal equations of the basis {1, k, level}
    set rows {}
    set k 0
    foreach v $values level $levels {
        lappend rows [list 1.0 [expr {double($k)}] [expr {double($level)}] $v]
        incr k
    }
    for {set i 0} {$i < 3} {incr i} {
        set line {}
        for {set j 0} {$j < 4} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        lappend matrix $line
    }
    set solution [blocks::solve $matrix]
    return [lindex $solution 2]
}

# Gaussian elimination with partial pivoting of an augmented n x (n+1) matrix
proc blocks::solve {matrix} {
    set size [llength $matrix]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row $col} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} { set pivot $row }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-12} { error "solve: singular system" }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $col $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# Signed P step (s) per enabled unit from the cycles advanced in each reference cycle, the
# bbq level of each cycle, the ring's mean period and the enabled units. The step is the
# delay that bbq = 1 adds to the next divider edge against the bank's parked centre, half
# the difference between the two levels, and it is positive when bbq = 1 slows the ring.
proc blocks::p_step_s {advances levels period units} {
    measure::check_numbers [list $period] "ring period"
    measure::check_count $units "enabled P units"
    if {$period <= 0} { error "ring period '$period' is not positive" }
    set effect [blocks::level_effect $advances $levels]
    return [expr {-$effect * $period / 2.0 / $units}]
}

# Static P unit (ppm) from window frequencies referred to one vr: {level f_hz} pairs
proc blocks::static_unit_ppm {windows units} {
    measure::check_count $units "enabled P units"
    set sums {0 0.0 0 0.0}
    foreach item $windows {
        if {[llength $item] != 2} { error "static window '$item' is not {bbq f}" }
        lassign $item level f
        measure::check_numbers [list $f] "static window frequency"
        if {$level ni {0 1}} { error "static window: bbq level '$level' is not 0 or 1" }
        set i [expr {2 * $level}]
        lset sums $i [expr {[lindex $sums $i] + 1}]
        lset sums $i+1 [expr {[lindex $sums $i+1] + $f}]
    }
    lassign $sums n0 s0 n1 s1
    if {$n0 == 0 || $n1 == 0} { error "static windows: bbq takes one value only" }
    set f0 [expr {$s0 / $n0}]
    set f1 [expr {$s1 / $n1}]
    return [expr {($f0 - $f1) / (0.5 * ($f0 + $f1)) / $units * 1e6}]
}

# TIME CONSTANT

# Mean of vector between consecutive edges, as {t_mid mean} pairs
proc blocks::period_means {table vector edges} {
    measure::check_edges $edges "period edges"
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [list [expr {0.5 * ($a + $b)}] [dco::average $table $vector $a $b]]
    }
    return $result
}

# Residual sum of squares of v = a + b*exp(-(t - t0)/tau) with a and b fitted
proc blocks::exp_residual {points t0 tau} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point t v
        set x [expr {exp(-($t - $t0) / $tau)}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $v}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 0} { return Inf }
    set b [expr {($n * $sxy - $sx * $sy) / $det}]
    set a [expr {($sy - $b * $sx) / $n}]
    set sum 0.0
    foreach point $points {
        lassign $point t v
        set r [expr {$v - $a - $b * exp(-($t - $t0) / $tau)}]
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# Time constant (s) of an exponential settling through {t v} points after t0: a log-spaced
# search from 10 ps to 20 ns, refined by golden sections. A best fit at either end of the
# search means the points do not settle like one exponential within their span.
proc blocks::time_constant {points t0} {
    if {[llength $points] < 6} { error "time constant: [llength $points] points, at least 6 needed" }
    foreach point $points {
        if {[llength $point] != 2} { error "time constant: point '$point' is not {t v}" }
        measure::check_numbers $point "time constant point"
    }
    measure::check_numbers [list $t0] "step time"
    set values [lmap point $points {lindex $point 1}]
    if {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] <= 0} {
        error "time constant: the points do not move"
    }
    set low [expr {log(10e-12)}]
    set high [expr {log(20e-9)}]
    set count 120
    set best {}
    for {set i 0} {$i <= $count} {incr i} {
        set tau [expr {exp($low + ($high - $low) * $i / $count)}]
        set r [blocks::exp_residual $points $t0 $tau]
        if {$best eq "" || $r < [lindex $best 1]} { set best [list $i $r] }
    }
    set i [lindex $best 0]
    if {$i == 0 || $i == $count} {
        error "time constant: the best fit lies at the end of the search ([format %.3g [expr {exp($low + ($high - $low) * $i / $count)}]] s)"
    }
    set a [expr {$low + ($high - $low) * ($i - 1) / $count}]
    set b [expr {$low + ($high - $low) * ($i + 1) / $count}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set k 0} {$k < 40} {incr k} {
        set c [expr {$b - $golden * ($b - $a)}]
        set d [expr {$a + $golden * ($b - $a)}]
        if {[blocks::exp_residual $points $t0 [expr {exp($c)}]] < [blocks::exp_residual $points $t0 [expr {exp($d)}]]} {
            set b $d
        } else {
            set a $c
        }
    }
    return [expr {exp(0.5 * ($a + $b))}]
}

# DECK
# tb/blocks_dco.sp runs from a folder of its own, where setup.inc carries the run's values and
# drive.inc the sources of bbq, bbqb and ibin3. Settings: band integ vr tstop tsave, optional
# kpen (static code), bbq (events {time level ...}), step (events of ibin bit step_bit), temp and
# vdd (the run's own, set after the header's). Returns the deck.
proc blocks::deck {dir settings} {
    variable root
    variable step
    variable step_bit
    set s [dict merge [dict create kpen 0 bbq {0 0} step {} tsave 0] $settings]
    foreach key {band integ vr tstop} {
        if {![dict exists $s $key]} { error "blocks deck: no $key" }
    }
    if {$step_bit != 3} { error "blocks deck: tb/blocks_dco.sp steps ibin bit 3, not $step_bit" }
    set vdd [expr {[dict exists $s vdd] ? [dict get $s vdd] : [spice::env VDD]}]
    set temp [expr {[dict exists $s temp] ? [dict get $s temp] : [spice::env TEMP]}]
    measure::check_numbers [list $vdd $temp [dict get $s vr] [dict get $s tstop]] "blocks deck"
    set kpen [dict get $s kpen]
    if {![string is integer -strict $kpen] || $kpen < 0 || $kpen > 127} { error "blocks deck: kpen '$kpen' is not 0..127" }
    set bits [dco::code_bits [dict get $s band] [dict get $s integ]]
    set level [lindex $bits end-$step_bit]
    set events [dict get $s step]
    if {$events eq ""} {
        set events [list 0 $level]
    } elseif {[lindex $events 1] != $level} {
        error "blocks deck: the stepped bit starts away from the integral code"
    }
    set bbq [dict get $s bbq]

    set lines {}
    lappend lines "Vbbq src_bbq 0 [dco::pwl $bbq $vdd]"
    lappend lines "Vbbqb src_bbqb 0 [dco::pwl $bbq $vdd 1]"
    lappend lines "Vistep src_istep 0 [dco::pwl $events $vdd]"
    # The operating point starts its search at the bias point of the DAC table, without which it
    # failed at ss at the far temperature.
    if {[dict exists $dco::presets bias]} {
        set point {}
        foreach {node net} {vbp v(vbp) follow v(xbias.follow) res v(xbias.res) set v(xbias.set)} {
            lappend point "$net=[dict get $dco::presets bias $node]"
        }
        lappend lines ".nodeset [join $point { }]"
    }
    set fh [open [file join $dir drive.inc] w]
    puts $fh [join $lines \n]
    close $fh

    set params [list band [dict get $s band] integ [dict get $s integ] kpen $kpen vr [dict get $s vr] \
        bbq0 [lindex $bbq 1] step $step tstop [dict get $s tstop] tsave [dict get $s tsave] celsius $temp]
    if {[dict exists $s vdd]} { lappend params vdd $vdd }
    spice::setup $dir $params
    return [file join $root tb blocks_dco.sp]
}

# Runs a deck in the folder blocks/name and returns its table. The log must show the
# temperature and supply that the settings ask for (the corner's own where they ask for none).
proc blocks::simulate {name settings} {
    set dir [spice::workdir blocks/$name]
    set deck [blocks::deck $dir $settings]
    set text [spice::run $dir $deck [dict get $settings tstop]]
    set temp [expr {[dict exists $settings temp] ? [dict get $settings temp] : [spice::env TEMP]}]
    set vdd [expr {[dict exists $settings vdd] ? [dict get $settings vdd] : [spice::env VDD]}]
    blocks::check_log $name $text $temp $vdd
    return [spice::read_table [file join $dir blocks.dat]]
}

# Error unless a run's log shows the temperature and supply asked for
proc blocks::check_log {name text temp vdd} {
    set temp_run [spice::value $text run_temp]
    set vdd_run [spice::value $text run_vdd]
    measure::check_numbers [list $temp_run $temp $vdd_run $vdd] "run $name conditions"
    if {abs($temp_run - $temp) > 0.01} { error "run $name: ngspice ran at [format %g $temp_run] C, not $temp C" }
    if {abs($vdd_run - $vdd) > 1e-4} { error "run $name: the supply was [format %g $vdd_run] V, not $vdd V" }
}

# Rising lane edges (eight lists) within t0..t1
proc blocks::lane_edges {table level t0 t1} {
    set lanes {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dco::slice $table v(lane$k) $t0 $t1] times values
        if {[llength $times] < 2} { error "lane $k: no samples within $t0 to $t1 s" }
        lappend lanes [measure::crossings $times $values $level rise]
    }
    return $lanes
}

# vr preset (V) for a code: the tables' crossing plus the last settled run's offset
proc blocks::preset {band integ} {
    lassign [dco::predict $band $integ] vr
    if {$dco::offset ne ""} { set vr [expr {$vr + $dco::offset}] }
    return $vr
}

# P STEP AND DAC LAG
# One run at the 4 GHz codes with kpen at blocks::kpen: a settle with bbq low, then bbq at
# blocks::levels for one reference cycle each, then bbq held low and ibin bit step_bit
# flipped, which steps the integral code by 8 LSB.
proc blocks::p_step {band integ {temp ""} {offset ""}} {
    variable fref
    variable kpen
    variable levels
    variable settle
    variable step_bit
    variable step_hold
    set vdd [spice::env VDD]
    set period [expr {1.0 / $fref}]
    set bbq {0 0}
    set t $settle
    set previous 0
    foreach level $levels {
        if {$level == $previous} { error "P step: bbq levels $levels do not change every cycle from 0" }
        set previous $level
        lappend bbq $t $level
        set t [expr {$t + $period}]
    }
    set t_step $t
    set bit [expr {($integ >> $step_bit) & 1}]
    set tstop [expr {$t_step + $step_hold}]
    set settings [dict create band $band integ $integ vr [blocks::preset $band $integ] \
        kpen $kpen bbq $bbq step [list 0 $bit $t_step [expr {1 - $bit}]] tstop $tstop \
        tsave [expr {$settle - 0.5e-9}]]
    set name p_step
    if {$temp ne ""} {
        dict set settings temp $temp
        dict set settings vr [expr {[lindex [dco::predict $band $integ] 0] + $offset}]
        set name p_step_far
    }
    set table [blocks::simulate $name $settings]
    set figures [blocks::p_step_figures $table $levels $kpen $period $vdd]
    puts stderr [format "P step: advances %s, %.2f fs a unit (%.0f ppm for %d units, static %.0f ppm), vr %.4f V, tau %.3f ns" \
        [join [lmap a [dict get $figures advances] {format %.4f $a}] { }] [expr {[dict get $figures p_unit_s] * 1e15}] \
        [dict get $figures dynamic_ppm] $kpen [expr {[dict get $figures p_unit_ppm_static] * $kpen}] \
        [dict get $figures vr] [expr {[dict get $figures vr_tau_s] * 1e9}]]
    return $figures
}

# Figures of a P step table (time, v(lane0..7), v(xdco.vr), v(bbq), v(istep)): bbq takes the
# levels for a reference period each from its first edge, and the integral bit steps after
# the last cycle.
proc blocks::p_step_figures {table levels kpen period vdd} {
    variable skip
    foreach vector {time v(xdco.vr) v(bbq) v(istep)} {
        if {![dict exists $table $vector]} { error "P step: no $vector in the table" }
    }
    set half [expr {$vdd / 2.0}]
    set times [dict get $table time]

    # reference cycles from the bbq edges at the ring's pin
    set edges [measure::crossings $times [dict get $table v(bbq)] $half both]
    if {[llength $edges] != [llength $levels]} {
        error "P step: [llength $edges] bbq edges for the levels $levels"
    }
    # The cycles are counted over exactly one reference period each, on the grid that fits
    # the edges best, because an error of 1 ps in a cycle's length moves its count by 0.004,
    # an eighth of what the whole bank moves it between the two levels.
    set offset 0.0
    set k 0
    foreach e $edges {
        set offset [expr {$offset + $e - $k * $period}]
        incr k
    }
    set offset [expr {$offset / [llength $edges]}]
    set boundaries {}
    for {set k 0} {$k <= [llength $edges]} {incr k} { lappend boundaries [expr {$offset + $k * $period}] }
    foreach e $edges b [lrange $boundaries 0 end-1] {
        if {abs($e - $b) > 5e-12} { error "P step: the bbq edge at $e s is off the reference grid" }
    }
    set lanes [blocks::lane_edges $table $half [expr {[lindex $boundaries 0] - 0.5e-9}] [expr {[lindex $boundaries end] + 0.5e-9}]]
    set advances [blocks::advances $lanes $boundaries]
    set ring_period [expr {([lindex $boundaries end] - [lindex $boundaries 0]) / [tcl::mathop::+ {*}$advances]}]
    set p_unit [blocks::p_step_s $advances $levels $ring_period $kpen]

    # static unit: frequency late in each cycle, referred to the run's mean vr
    set vr_ref [dco::period_average $table v(xdco.vr) $half [lindex $boundaries 0] [lindex $boundaries end]]
    set slope [dco::slope $vr_ref]
    set windows {}
    foreach a [lrange $boundaries 0 end-1] b [lrange $boundaries 1 end] level $levels {
        set f [dco::frequency $table $half [expr {$a + $skip}] $b]
        set v [dco::period_average $table v(xdco.vr) $half [expr {$a + $skip}] $b]
        lappend windows [list $level [expr {$f - $slope * ($v - $vr_ref)}]]
    }
    set static [blocks::static_unit_ppm $windows $kpen]

    # vr after the integral step, one point an eighth of a ring period from the driver's edge
    # on, which is one period of vr's ripple
    set t_switch [lindex [measure::crossings $times [dict get $table v(istep)] $half both] 0]
    if {$t_switch eq ""} { error "P step: the integral bit did not switch" }
    set eighths [lsort -real [concat {*}[blocks::lane_edges $table $half $t_switch [lindex $times end]]]]
    set points [blocks::period_means $table v(xdco.vr) $eighths]
    set tau [blocks::time_constant $points $t_switch]
    set dynamic_ppm [expr {2.0 * $p_unit * $kpen / $period * 1e6}]
    return [dict create p_unit_s $p_unit p_unit_ppm_static $static vr_tau_s $tau vr $vr_ref \
        ring_period $ring_period advances $advances dynamic_ppm $dynamic_ppm]
}

# DRIFT
# Frequency (Hz) at band and integ, P bank parked, at temp (C) and supply (V)
proc blocks::frequency_at {name band integ temp vdd} {
    return [dict get [blocks::settle_at $name $band $integ $temp $vdd] f]
}

# Frequency (Hz), vr at the end (V), the vr preset (V) and the offset of the settled vr from the
# table's (V) at band and integ, P bank parked, at temp (C) and supply (V). The preset is the
# table's vr plus offset, or blocks::preset without one. A run whose vr still moves by more than
# 2 MHz worth across its window is run once more from where it ended.
proc blocks::settle_at {name band integ temp vdd {offset ""}} {
    variable drift_settle
    variable drift_window
    if {$offset eq ""} {
        set vr [blocks::preset $band $integ]
    } else {
        measure::check_numbers [list $offset] "vr offset"
        set vr [expr {[lindex [dco::predict $band $integ] 0] + $offset}]
    }
    set preset $vr
    set settle $drift_settle
    set half [expr {$vdd / 2.0}]
    # Every lane needs two rising edges in the window, which 0.6 ns misses below about 3 GHz.
    set window [expr {max($drift_window, 2.4 / [lindex [dco::predict $band $integ] 1])}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set tstop [expr {$settle + $window}]
        set table [blocks::simulate ${name}_$attempt [dict create band $band integ $integ vr $vr \
            temp $temp vdd $vdd tstop $tstop tsave [expr {$settle - 0.1e-9}]]]
        set f [dco::frequency $table $half $settle $tstop]
        set middle [expr {$settle + $window / 2.0}]
        set early [dco::period_average $table v(xdco.vr) $half $settle $middle]
        set late [dco::period_average $table v(xdco.vr) $half $middle $tstop]
        set drift [expr {2.0 * abs($late - $early) * [dco::slope $late]}]
        if {$drift < 2e6} break
        set vr [expr {$late + 2.0 * ($late - $early)}]
        set settle [expr {2.0 * $settle}]
    }
    if {$drift >= 2e6} { error "drift run $name: vr still moves by [format %.1f [expr {$drift / 1e6}]] MHz worth" }
    puts stderr [format "%s: %.1f C, %.4f V: %.4f GHz, vr %.4f V, drift %.2f MHz" $name $temp $vdd \
        [expr {$f / 1e9}] $late [expr {$drift / 1e6}]]
    if {$offset eq ""} { set offset [expr {$preset - [lindex [dco::predict $band $integ] 0]}] }
    return [dict create f $f vr $late preset $preset \
        offset [expr {$offset + $late - $preset}]]
}

# Second temperature: temp_step above the corner's, or below where that leaves the range
proc blocks::other_temp {temp} {
    variable temp_step
    variable temp_range
    measure::check_numbers [list $temp] "corner temperature"
    if {$temp < [lindex $temp_range 0] || $temp > [lindex $temp_range 1]} {
        error "corner temperature $temp C is outside $temp_range"
    }
    if {$temp + $temp_step <= [lindex $temp_range 1]} { return [expr {$temp + $temp_step}] }
    return [expr {$temp - $temp_step}]
}

# df/dT (Hz/K) and df/dvdd (Hz/V) at fixed codes, from four runs side by side
proc blocks::drift {band integ} {
    variable vdd_step
    set temp [spice::env TEMP]
    set vdd [spice::env VDD]
    set other [blocks::other_temp $temp]
    set low [expr {$vdd * (1.0 - $vdd_step)}]
    set high [expr {$vdd * (1.0 + $vdd_step)}]
    set tasks {}
    foreach {name t v} [list drift_base $temp $vdd drift_temp $other $vdd drift_vlow $temp $low drift_vhigh $temp $high] {
        lappend tasks [list "" [list blocks::frequency_at $name $band $integ $t $v]]
    }
    lassign [schedule::all $tasks] f_base f_temp f_low f_high
    return [dict create dfdt_hz_per_k [expr {($f_temp - $f_base) / ($other - $temp)}] \
        dfdvdd_hz_per_v [expr {($f_high - $f_low) / ($high - $low)}] \
        f_base $f_base f_temp $f_temp temp_other $other f_vlow $f_low f_vhigh $f_high]
}

# TUNING
# Ratio of measured to predicted frequency at f_pred, linear between anchors {f_pred ratio}
# and held beyond the outer ones
proc blocks::correction {anchors f_pred} {
    if {[llength $anchors] < 2} { error "correction: [llength $anchors] anchors, at least 2 needed" }
    foreach anchor $anchors { measure::check_numbers $anchor "correction anchor" }
    set anchors [lsort -real -index 0 $anchors]
    if {$f_pred <= [lindex $anchors 0 0]} { return [lindex $anchors 0 1] }
    if {$f_pred >= [lindex $anchors end 0]} { return [lindex $anchors end 1] }
    foreach a [lrange $anchors 0 end-1] b [lrange $anchors 1 end] {
        lassign $a fa ra
        lassign $b fb rb
        if {$f_pred <= $fb} {
            if {$fb == $fa} { return $rb }
            return [expr {$ra + ($rb - $ra) * ($f_pred - $fa) / ($fb - $fa)}]
        }
    }
}

# Bands whose predicted range reaches into the tuning range, with one more at either end
proc blocks::tuning_bands {} {
    variable tuning_range
    lassign $tuning_range lo hi
    set first {}
    set last {}
    for {set band 0} {$band < 64} {incr band} {
        set f0 [lindex [dco::predict $band 0] 1]
        set f1 [lindex [dco::predict $band 255] 1]
        if {$f0 <= $hi && $f1 >= $lo} {
            if {$first eq ""} { set first $band }
            set last $band
        }
    }
    if {$first eq ""} { error "no band reaches into [expr {$lo / 1e9}] to [expr {$hi / 1e9}] GHz" }
    set bands {}
    for {set band [expr {max(0, $first - 1)}]} {$band <= min(63, $last + 1)} {incr band} { lappend bands $band }
    return $bands
}

# Measured frequency of a code through dco::measure_code, kept with its prediction
proc blocks::anchor {band integ} {
    set f [dict get [dco::measure_code $band $integ] f]
    set f_pred [lindex [dco::predict $band $integ] 1]
    return [list $band $integ $f $f_pred]
}

# Tuning rows {band f0 f255} from the tables' predictions scaled by the measured anchors
proc blocks::tuning_rows {bands anchors} {
    set ratios {}
    foreach anchor $anchors {
        lassign $anchor band integ f f_pred
        lappend ratios [list $f_pred [expr {$f / $f_pred}]]
    }
    set rows {}
    foreach band $bands {
        set row [list $band]
        foreach integ {0 255} {
            set f_pred [lindex [dco::predict $band $integ] 1]
            lappend row [expr {$f_pred * [blocks::correction $ratios $f_pred]}]
        }
        lappend rows $row
    }
    return $rows
}

# DIVIDER
# Divider delay (s) at N = 16 from a count run of one output period at 4 GHz, with the ring
# swing vr (V) of this corner. The divider library may run its ngspice itself, so the run
# holds a slot of the schedule.
proc blocks::div_delay {vr} {
    variable n
    variable target
    set periods $div::periods
    set div::periods 1
    set failed [catch {
        schedule::hold [list div::count_run blocks_n$n [expr {$target / 1e9}] [format %.4f $vr] $n]
    } result options]
    set div::periods $periods
    if {$failed} { return -options $options $result }
    if {[dict get $result miscounts] != 0} {
        error "divider: counts [dict get $result counts] for N = $n"
    }
    return [expr {[dict get $result delay_ps] * 1e-12}]
}

# MEASURE
# Every block figure of blocks.json at this corner; writes blocks.json into the bench's folder
# and returns the same dict. The BBPD runs need no codes and start beside the code search.
# Once the 4 GHz codes are known, the anchors, the P step with the divider after it, and the
# drift runs go side by side, schedule::limit ngspice runs at once in all. beside, when given,
# is a command that is called with the band and the integral code in a lane of its own, and
# its result is kept in blocks::last. extras names the measurements that the model bench adds:
# far (the DCO at the far end of the temperature range) and mismatch (band steps at the major
# carries over the mismatch seeds).
proc blocks::measure {{beside {}} {extras {}}} {
    variable fref
    variable n
    variable target
    variable integ_codes
    variable last
    set wall_start [clock milliseconds]
    set cpu_start [spice::process_cpu_seconds]
    lassign [schedule::all [list [list detector blocks::detector] [list codes [list blocks::from_codes $beside $extras]]]] \
        detector measured
    dict with measured {}
    set offset [dict get $detector offset]
    set bbq_delay [dict get $detector delay]
    foreach anchor $anchors {
        lassign $anchor b i f f_pred
        puts stderr [format "anchor band %d integral %d: %.4f GHz measured, %.4f GHz predicted" $b $i \
            [expr {$f / 1e9}] [expr {$f_pred / 1e9}]]
    }

    set data [dict create corner [spice::env CORNER] vdd [spice::env VDD] temp [spice::env TEMP] \
        fref_hz $fref n $n f_target_hz $target band $band integ $integ \
        band_step_hz $band_step integ_lsb_hz $lsb integ_codes $integ_codes \
        band_step_lsb [expr {$band_step / $lsb}] tuning $tuning \
        p_unit_ppm_static [dict get $step p_unit_ppm_static] p_unit_s [dict get $step p_unit_s] \
        vr_tau_s [dict get $step vr_tau_s] bbpd_offset_s $offset ref_to_bbq_s $bbq_delay \
        div_delay_s $div_delay dfdt_hz_per_k [dict get $drift dfdt_hz_per_k] \
        dfdvdd_hz_per_v [dict get $drift dfdvdd_hz_per_v]]
    set extra {}
    if {[dict exists $extra_results far]} {
        set far [blocks::far_figures [dict get $extra_results far] $bands]
        dict set data far $far
        dict set extra far $far
        dict set extra far_f_base [dict get $extra_results far f_base]
    }
    if {[dict exists $extra_results mismatch]} {
        set mismatch [dict get $extra_results mismatch]
        lassign [blocks::worst_seed [dict get $mismatch samples]] seed errors
        set rows {}
        foreach carry [dict get $mismatch carries] error $errors {
            lappend rows [list $carry $error [expr {$error * [blocks::carry_lsb_hz $tuning $carry $lsb]}]]
        }
        dict set data mismatch_seed $seed
        dict set data band_step_errors $rows
        dict set extra mismatch $mismatch
    }
    blocks::write_json [file join [spice::env DIR] blocks.json] $data

    # Stage figures are the ngspice CPU of each stage's runs and the wall time from its first
    # start to its last end. The total CPU also holds this process and the model's noise budget.
    set stages {}
    set walls {}
    set names {codes tuning p_step drift divider detector}
    if {$beside ne ""} { lappend names beside }
    lappend names {*}$extras
    foreach stage $names {
        lappend stages $stage [schedule::cpu_seconds $stage]
        lappend walls $stage [schedule::wall_seconds $stage]
    }
    set last [dict create cpu_s [expr {[spice::process_cpu_seconds] - $cpu_start}] \
        wall_s [expr {([clock milliseconds] - $wall_start) / 1000.0}] parallel [schedule::peak] \
        stages $stages walls $walls step $step drift $drift anchors $anchors beside $beside_result \
        extra $extra]
    return $data
}

# BBPD offset and reference to bbq (s), side by side after the counter's own pre-run
proc blocks::detector {} {
    bbpd::counter_edge
    lassign [schedule::all {{detector {bbpd::offset_ps blocks_offset 20.0 1.3}} {detector {bbpd::ref_to_bbq_ps blocks_bbq}}}] \
        offset delay
    return [dict create offset [expr {$offset * 1e-12}] delay [expr {$delay * 1e-12}]]
}

# The 4 GHz codes, then every DCO figure and the divider side by side, and the extra
# measurements (far, mismatch) in lanes of their own after them
proc blocks::from_codes {beside {extras {}}} {
    dco::characterize
    set codes [dco::codes_for $blocks::target]
    set band [dict get $codes band]
    set integ [dict get $codes integ]

    # band step and LSB near 4 GHz, and the anchors of the tuning table
    if {$band >= 63} { error "the 4 GHz band $band has no band above it" }
    set bands [blocks::tuning_bands]
    set bottom [lindex $bands 0]
    set middle [lindex $bands [expr {[llength $bands] / 2}]]
    set tasks [list [list p_step [list blocks::step_and_divider $band $integ]]]
    if {$beside ne ""} { lappend tasks [list beside [concat $beside [list $band $integ]]] }
    lappend tasks [list drift [list blocks::drift $band $integ]]
    set points [list $band 0 $band 255 [expr {$band + 1}] 0 $bottom 0 $middle 128]
    foreach {b i} $points { lappend tasks [list tuning [list blocks::anchor_run $b $i]] }
    set extra_results {}
    foreach extra $extras {
        switch -- $extra {
            far { lappend tasks [list far [list blocks::far_end $band $integ $points]] }
            mismatch { lappend tasks [list mismatch blocks::band_step_mismatch] }
            default { error "blocks: unknown extra measurement '$extra'" }
        }
    }
    set results [schedule::all $tasks]
    if {[llength $extras]} {
        foreach extra $extras result [lrange $results end-[expr {[llength $extras] - 1}] end] {
            dict set extra_results $extra $result
        }
        set results [lrange $results 0 end-[llength $extras]]
    }
    lassign [lindex $results 0] step div_delay
    if {$beside ne ""} {
        set beside_result [lindex $results 1]
        set results [lrange $results 2 end]
    } else {
        set beside_result {}
        set results [lrange $results 1 end]
    }
    set drift [lindex $results 0]

    # The code search presets vr from the last run's offset. The anchors ran side by side, so
    # the offsets are set as the anchors in turn would have left them.
    set anchors {}
    foreach result [lrange $results 1 end] {
        lassign $result anchor offset
        lappend anchors $anchor
        dict set dco::offsets [lindex $anchor 1] $offset
        set dco::offset $offset
    }
    lassign [lindex $anchors 0] - - f0
    lassign [lindex $anchors 1] - - f1
    lassign [lindex $anchors 2] - - f_next
    set lsb [expr {($f1 - $f0) / 255.0}]
    set band_step [expr {$f_next - $f0}]
    set tuning [blocks::tuning_rows $bands $anchors]
    return [dict create band $band integ $integ anchors $anchors lsb $lsb band_step $band_step \
        tuning $tuning step $step div_delay $div_delay drift $drift beside_result $beside_result \
        bands $bands extra_results $extra_results]
}

# An anchor with the vr offset that its run left for the next preset
proc blocks::anchor_run {band integ} {
    set anchor [blocks::anchor $band $integ]
    return [list $anchor $dco::offset]
}

# The divider is driven with the ring swing of the P step, so it follows that run.
proc blocks::step_and_divider {band integ} {
    set step [blocks::p_step $band $integ]
    set div_delay [lindex [schedule::all [list [list divider [list blocks::div_delay [dict get $step vr]]]]] 0]
    return [list $step $div_delay]
}

# BAND STEPS UNDER MISMATCH
# Each carry c is read from three DAC codes at one held vr: band c-1 and band c at integral 0,
# and band c-1 at integral 255. The step in LSB is the current the band adds over the
# integral LSB of the same sample.

# Codes {band integ vr} of the carries, vr where the word reaches the band-up threshold
proc blocks::carry_codes {carries} {
    variable carry_integ
    set codes {}
    foreach carry $carries {
        if {![string is integer -strict $carry] || $carry < 1 || $carry > 63} { error "carry '$carry' is not 1..63" }
        set below [expr {$carry - 1}]
        lassign [dco::predict $below $carry_integ] vr
        lappend codes [list $below 0 $vr] [list $carry 0 $vr] [list $below 255 $vr]
    }
    return $codes
}

# Control block for tb/blocks_idac.sp: every bit and vr set, then one operating point, for
# each code {band integ vr}
proc blocks::dac_control {codes vdd} {
    set pins {b5 b4 b3 b2 b1 b0 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 i3 i2 i1 i0}
    set lines {.control {set numdgt=12}}
    set k 0
    foreach code $codes {
        lassign $code band integ vr
        measure::check_numbers [list $vr] "held vr"
        foreach pin $pins bit [dco::code_bits $band $integ] {
            lappend lines "alter v$pin = [expr {$bit * $vdd}]"
        }
        lappend lines "alter vvr = $vr" op "let dac_current_$k = vout#branch" "print dac_current_$k"
        incr k
    }
    lappend lines "echo tran_end = 1" .endc
    return [join $lines \n]
}

# DAC currents (A) of count codes from a log, in order
proc blocks::dac_currents {text count} {
    set currents {}
    for {set k 0} {$k < $count} {incr k} {
        set value [spice::value $text dac_current_$k]
        if {$value <= 0} { error "DAC current $k is $value A, not positive" }
        lappend currents $value
    }
    return $currents
}

# Band steps (LSB) from the currents of blocks::carry_codes, one a carry
proc blocks::step_lsb {currents} {
    if {[llength $currents] == 0 || [llength $currents] % 3} {
        error "band steps: [llength $currents] currents, not three a carry"
    }
    measure::check_numbers $currents "DAC currents"
    set steps {}
    foreach {below above full} $currents {
        set lsb [expr {($full - $below) / 255.0}]
        if {$lsb <= 0} { error "band steps: the integral code adds no current" }
        lappend steps [expr {($above - $below) / $lsb}]
    }
    return $steps
}

# The seed whose largest step error is the largest, from {seed {error ...}} items, as
# {seed {error ...}}. The first of equal seeds is kept.
proc blocks::worst_seed {samples} {
    if {[llength $samples] == 0} { error "band steps: no seeds" }
    set best {}
    foreach sample $samples {
        if {[llength $sample] != 2} { error "band steps: sample '$sample' is not {seed errors}" }
        lassign $sample seed errors
        measure::check_numbers $errors "step errors of seed $seed"
        if {[llength $errors] == 0} { error "band steps: seed $seed has no errors" }
        set size [tcl::mathfunc::max {*}[lmap error $errors {expr {abs($error)}}]]
        if {$best eq "" || $size > [lindex $best 0]} { set best [list $size $sample] }
    }
    return [lindex $best 1]
}

# Mean, rms and signed worst of a list
proc blocks::spread {values} {
    measure::check_numbers $values "spread"
    if {[llength $values] == 0} { error "spread: no values" }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + $value * $value}] }
    set worst [lindex $values 0]
    foreach value $values { if {abs($value) > abs($worst)} { set worst $value } }
    return [list $mean [expr {sqrt($squares / $count)}] $worst]
}

# One DC run of the codes, with the sample of seed, or the netlist as drawn for seed 0
proc blocks::dac_run {name seed codes} {
    variable root
    set dir [spice::workdir blocks/$name]
    if {$seed == 0} {
        spice::setup $dir {}
    } else {
        mismatch::setup $dir {} $seed
    }
    set fh [open [file join $dir codes.inc] w]
    puts $fh [blocks::dac_control $codes [spice::env VDD]]
    close $fh
    set text [spice::run $dir [file join $root tb blocks_idac.sp] 1]
    return [blocks::dac_currents $text [llength $codes]]
}

# Step errors (LSB) against the drawn DAC at every carry for each seed of the corner
proc blocks::band_step_mismatch {} {
    variable carries
    set codes [blocks::carry_codes $carries]
    set drawn [blocks::step_lsb [blocks::dac_run dac_drawn 0 $codes]]
    set samples {}
    foreach seed [mismatch::seeds [spice::env MISMATCH_SEEDS]] {
        set steps [blocks::step_lsb [blocks::dac_run dac_seed$seed $seed $codes]]
        lappend samples [list $seed [lmap step $steps nominal $drawn {expr {$step - $nominal}}]]
    }
    return [dict create carries $carries drawn $drawn samples $samples]
}

# Integral LSB (Hz) below a carry from the tuning rows, or lsb beyond them
proc blocks::carry_lsb_hz {tuning carry lsb} {
    foreach row $tuning {
        lassign $row band f0 f255
        if {$band == $carry - 1} { return [expr {($f255 - $f0) / 255.0}] }
    }
    return $lsb
}

# FAR END OF THE TEMPERATURE RANGE
# The end of the range farther from the corner's temperature, the upper one at equal distance
proc blocks::far_temp {temp} {
    variable temp_range
    measure::check_numbers [list $temp] "corner temperature"
    lassign $temp_range low high
    if {$temp < $low || $temp > $high} { error "corner temperature $temp C is outside $temp_range" }
    if {$high - $temp >= $temp - $low} { return $high }
    return $low
}

# The anchors, the integral LSB and band step, df/dT and the P step at the far end, with
# the P bank parked. The run at the 4 GHz codes comes first, and its vr sets the preset of
# the others, since vr moves by tens of mV over the range.
proc blocks::far_end {band integ points} {
    variable temp_step
    set vdd [spice::env VDD]
    set far [blocks::far_temp [spice::env TEMP]]
    set start [expr {$dco::offset eq "" ? 0.0 : $dco::offset}]
    set base [blocks::settle_at far_base $band $integ $far $vdd $start]
    set offset [dict get $base offset]
    set partner [blocks::other_temp $far]

    set tasks [list [list far [list blocks::p_step $band $integ $far $offset]] \
        [list far [list blocks::settle_at far_partner $band $integ $partner $vdd $offset]]]
    foreach {b i} $points { lappend tasks [list far [list blocks::settle_at far_b${b}_$i $b $i $far $vdd $offset]] }
    set results [schedule::all $tasks]
    set step [lindex $results 0]
    set f_partner [dict get [lindex $results 1] f]
    set anchors {}
    foreach {b i} $points result [lrange $results 2 end] {
        lappend anchors [list $b $i [dict get $result f] [lindex [dco::predict $b $i] 1]]
    }
    return [dict create temp $far anchors $anchors p_unit_s [dict get $step p_unit_s] \
        vr_tau_s [dict get $step vr_tau_s] f_base [dict get $base f] \
        dfdt_hz_per_k [expr {($f_partner - [dict get $base f]) / ($partner - $far)}]]
}

# The far end's figures for blocks.json from its anchors, ordered as the corner's own:
# the 4 GHz band at integral 0 and 255 and the band above at 0 first
proc blocks::far_figures {far bands} {
    lassign [lindex [dict get $far anchors] 0] - - f0
    lassign [lindex [dict get $far anchors] 1] - - f1
    lassign [lindex [dict get $far anchors] 2] - - f_next
    set lsb [expr {($f1 - $f0) / 255.0}]
    if {$lsb <= 0} { error "far end: the integral code does not raise the frequency" }
    set band_step [expr {$f_next - $f0}]
    return [dict create temp [dict get $far temp] tuning [blocks::tuning_rows $bands [dict get $far anchors]] \
        integ_lsb_hz $lsb band_step_hz $band_step band_step_lsb [expr {$band_step / $lsb}] \
        p_unit_s [dict get $far p_unit_s] vr_tau_s [dict get $far vr_tau_s] \
        dfdt_hz_per_k [dict get $far dfdt_hz_per_k]]
}
