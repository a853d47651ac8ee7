source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval loop {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable deck [file join $root tb loop.sp]
    variable period 4e-9
    variable edge 20e-12
    variable step 2.5e-12
    variable cosim_delay 30e-12
    variable settle 14e-9
    variable release 1e-9       ;# reset release after the strap-loading edge
    variable skip 1             ;# strap_skip, tied in every deck
    variable flats 6            ;# flat reference vertices after each sampling edge
}

# A time in seconds as PWL text, to 0.01 ps at any length of run
proc loop::time_text {t} {
    return [format %.2fe-12 [expr {$t * 1e12}]]
}

proc loop::bits {prefix msb} {
    set names {}
    for {set i $msb} {$i >= 0} {incr i -1} { lappend names $prefix$i }
    return $names
}

# A strap value that fits its width, as the deck's strap sources take it bit by bit
proc loop::check_strap {name value width} {
    if {![string is integer -strict $value] || $value < 0 || $value >= (1 << $width)} {
        error "loop: strap $name value '$value' does not fit $width bits"
    }
    return $value
}

# A sampling edge moved off the solver's time points
# After a reference breakpoint the solver climbs back to the largest step in 0.25, 0.5, 1 and
# 2 ps, so until an event moves them its time points lie half a step off the strap edge's grid.
# A vertex within rounding of one stopped the ff lock run with "timestep too small".
proc loop::off_lattice {rise first {clear 0.1e-12}} {
    variable step
    measure::check_numbers [list $rise $first] "loop: edge"
    set lattice [expr {$first + $step / 2 + round(($rise - $first - $step / 2) / $step) * $step}]
    set distance [expr {$rise - $lattice}]
    if {abs($distance) >= $clear} { return $rise }
    return [expr {$distance < 0 ? $lattice - $clear : $lattice + $clear}]
}

# SUBCIRCUIT PORTS
# Port names of a subcircuit, in order, from the file that defines it
proc loop::ports {path name} {
    if {![file readable $path]} { error "loop: $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {![regexp {^\+(.*)$} $line -> rest]} break
            lappend ports {*}$rest
        } elseif {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ports $rest
            set inside 1
        }
    }
    if {!$inside} { error "loop: $path defines no subcircuit $name" }
    return $ports
}

# DECK
# tb/loop.sp takes the run's values from setup.inc, its reference source from reference.inc
# and the logic model from logic.inc, all three written into the run folder here.
# settings: dict with band integ kp ki mode n (straps), vr and vbp (presets), ref_edges
# (rising, s) and tstop.
proc loop::write_deck {dir settings} {
    variable period
    variable edge
    variable step
    variable cosim_delay
    variable release
    variable skip
    variable flats
    set vdd [spice::env VDD]
    foreach key {band integ kp ki mode n vr vbp ref_edges tstop} {
        if {![dict exists $settings $key]} { error "loop: the deck needs $key" }
    }
    dict with settings {}
    if {[llength $ref_edges] == 0} { error "loop: the deck needs a reference edge" }

    set params {}
    foreach {name width} {band 6 integ 8 kp 7 ki 10 mode 2 n 5} {
        lappend params strap_$name [loop::check_strap $name [set $name] $width]
    }
    lappend params strap_skip $skip
    measure::check_numbers [list $vr $vbp $tstop {*}$ref_edges] "loop: deck"
    lappend params vr $vr vbp $vbp reset_time [expr {[lindex $ref_edges 0] + $release}]
    lappend params tstep $step tstop $tstop
    spice::setup $dir $params

    # The first edge loads the straps, so the DAC sees its codes from the start.
    # Every later edge is a sampling edge, and gets flat vertices after its rise. They are
    # breakpoints that hold the step to 1 ps or less across the sampler's clock edge, where a
    # whole 2.5 ps step sent Newton in the StrongARM to NaN at ff.
    set lines [list "Vref sref 0 pwl(0 0"]
    set first 1
    foreach rise $ref_edges {
        if {!$first} { set rise [loop::off_lattice $rise [lindex $ref_edges 0]] }
        set high [expr {$rise + $edge}]
        set fall [expr {$rise + $period / 2}]
        set points "+ [loop::time_text $rise] 0 [loop::time_text $high] $vdd"
        if {!$first} {
            for {set k 1} {$k <= $flats} {incr k} {
                append points " [loop::time_text [expr {$high + $k * $step}]] $vdd"
            }
        }
        append points " [loop::time_text $fall] $vdd [loop::time_text [expr {$fall + $edge}]] 0"
        lappend lines $points
        set first 0
    }
    lset lines end "[lindex $lines end])"
    set fh [open [file join $dir reference.inc] w]
    puts $fh [join $lines \n]
    close $fh

    set fh [open [file join $dir logic.inc] w]
    puts $fh ".model logic d_cosim(simulation=\"[spice::cosim_library]\" delay=$cosim_delay)"
    close $fh
    return $tstop
}

# BSIM-CMG instances in the expanded netlist that "listing e" printed into a log: element
# lines whose model card is of type bsimcmg.
proc loop::device_count {log} {
    set models {}
    set elements {}
    foreach line [split $log \n] {
        if {![regexp {^\s*\d+ : (.*)$} $line -> card]} continue
        if {[regexp -nocase {^\.model\s+(\S+)\s+bsimcmg} $card -> name]} {
            lappend models [string tolower $name]
        } elseif {[regexp -nocase {^n\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $card -> model]} {
            lappend elements [string tolower $model]
        }
    }
    if {[llength $models] == 0} { error "loop: the log lists no BSIM-CMG model card" }
    set count 0
    foreach model $elements {
        if {$model in $models} { incr count }
    }
    if {$count == 0} { error "loop: the log lists no BSIM-CMG instance" }
    return $count
}

# ANALYSIS
# Value of a bus at time t from its probe columns, MSB first names.
proc loop::bus_at {table names t vdd} {
    set times [dict get $table time]
    set index [loop::index_at $times $t]
    set value 0
    foreach name $names {
        set v [lindex [dict get $table v($name)] $index]
        set value [expr {($value << 1) | ($v > $vdd / 2 ? 1 : 0)}]
    }
    return $value
}

# Index of the last sample at or before t (times sorted).
proc loop::index_at {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $hi]} {
        error "loop: time $t is outside the run"
    }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    if {[lindex $times $hi] <= $t} { return $hi }
    return $lo
}

# PRESETS
# Settled bias voltage, from the bias point of the DCO's DAC table (dco::characterize). An
# operating point of sairo_bias alone failed at ff once the start-up lift was added.
proc loop::bias_vbp {} {
    if {![dict exists $dco::presets bias vbp]} { error "loop: no bias point, run dco::characterize first" }
    set vbp [dict get $dco::presets bias vbp]
    set vdd [spice::env VDD]
    if {![string is double -strict $vbp] || $vbp <= 0 || $vbp >= $vdd} { error "loop: vbp of $vbp V is outside the supply" }
    return $vbp
}

# Mean output frequency (Hz) at lane 0 over the rising edges after t0
proc loop::lane_frequency {table vdd t0} {
    set times [dict get $table time]
    set edges {}
    foreach t [measure::crossings $times [dict get $table v(lane0)] [expr {$vdd / 2}] rise] {
        if {$t >= $t0} { lappend edges $t }
    }
    if {[llength $edges] < 3} { error "loop: fewer than 3 lane edges after $t0 s" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Integral strap that puts the parked loop on target, from two runs side by side in hold
# (P bank at its centre) at two codes, along their secant. The ring takes over 10 ns to
# settle from its preset, so the frequency is read after loop::settle, over one whole
# divider period, since the divider's load moves the ring's frequency within the period by
# about 0.3 MHz. Each run goes on a quarter period more, so that a divider edge that ends a
# whole count after the settle lies inside it.
# Returns a dict with integ, lsb (Hz), trials {code frequency ...} and dirs {code folder ...}.
proc loop::trim {settings target codes} {
    variable deck
    variable settle
    variable period
    set vdd [spice::env VDD]
    if {[llength $codes] != 2 || [lindex $codes 0] == [lindex $codes 1]} {
        error "loop: the trim needs two different codes, not '$codes'"
    }
    set runs {}
    set dirs {}
    set k 0
    foreach code $codes {
        set dir [spice::workdir trim$k]
        set run_settings [dict replace $settings integ $code mode 2 ref_edges {10e-12} \
            tstop [expr {$settle + 1.25 * $period}]]
        lappend runs [list $dir $deck [loop::write_deck $dir $run_settings]]
        lappend dirs $code $dir
        incr k
    }
    spice::run_all $runs
    set trials {}
    foreach {code dir} $dirs {
        lappend trials $code [loop::lane_frequency [spice::read_table [file join $dir loop.dat]] $vdd $settle]
    }
    return [dict merge [loop::secant $trials $target] [dict create trials $trials dirs $dirs]]
}

# Code on target along the secant of two trials {code frequency code frequency}, from the
# trial nearer the target. Returns a dict with integ and lsb (Hz).
proc loop::secant {trials target} {
    measure::check_numbers $trials "loop: trim"
    if {[llength $trials] != 4} { error "loop: the trim needs two trials, not '$trials'" }
    lassign $trials c0 f0 c1 f1
    if {$c0 == $c1} { error "loop: both trims ran at code $c0" }
    set lsb [expr {($f1 - $f0) / double($c1 - $c0)}]
    if {$lsb <= 0} { error "loop: the integral code does not raise the frequency ($trials)" }
    if {abs($f1 - $target) < abs($f0 - $target)} { set c0 $c1; set f0 $f1 }
    set integ [expr {min(249, max(1, $c0 + round(($target - $f0) / $lsb)))}]
    return [dict create integ $integ lsb $lsb]
}

# LOCK RUN START
# First divider edge that ends a whole count (at least 0.8 n / target after the one before)
# after loop::settle, from a trim or pre-run table
proc loop::count_edge {table vdd n target} {
    variable settle
    set edges [measure::crossings [dict get $table time] [dict get $table v(xtop.div)] [expr {$vdd / 2}] rise]
    set full [expr {0.8 * $n / $target}]
    foreach previous [lrange $edges 0 end-1] t [lrange $edges 1 end] {
        if {$t > $settle && $t - $previous > $full} { return $t }
    }
    error "loop: the divider gave no whole count after [expr {$settle * 1e9}] ns"
}

# Move (s) of an edge at time t, counted from the ring's preset at time zero, when the ring
# runs at f instead of f_run: later for a slower ring
proc loop::edge_shift {t f_run f} {
    measure::check_numbers [list $t $f_run $f] "loop: edge shift"
    if {$f_run <= 0 || $f <= 0} { error "loop: frequencies must be positive: $f_run, $f" }
    return [expr {$t * ($f_run / $f - 1.0)}]
}

# Cycle from which the gear stayed off to the end of a run, from the gear column of a trace
# (one 0 or 1 a cycle). Empty when the gear was on at the last cycle.
proc loop::gear_end {gears} {
    if {[llength $gears] == 0} { error "loop: no gear states" }
    foreach g $gears {
        if {$g ni {0 1}} { error "loop: gear state '$g' is not 0 or 1" }
    }
    set end ""
    for {set k [expr {[llength $gears] - 1}]} {$k >= 0 && [lindex $gears $k] == 0} {incr k -1} { set end $k }
    return $end
}

# STEP RUN TRACE
# Edge differences (s) and the logic's state after each reference edge of a run, from its
# wrdata table. The first reference edge only loads the straps and is left out. bb is read
# after its retiming on the falling edge, and the outputs 0.5 ns after the edge, when the
# logic's new values have reached the pins. bb_in is the level that the logic takes at the
# edge, which for cycle 0 is the decision of the strap-loading edge, and falls counts the
# divider's falling edges since the edge before (for cycle 0, since the reset release).
proc loop::trace {table vdd} {
    variable period
    variable release
    set times [dict get $table time]
    set level [expr {$vdd / 2}]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $level rise]
    set strap_edge [lindex $ref_edges 0]
    set ref_edges [lrange $ref_edges 1 end]
    set div_edges [measure::crossings $times [dict get $table v(xtop.div)] $level rise]
    set div_falls [measure::crossings $times [dict get $table v(xtop.div)] $level fall]
    set trace [dict create ref_edges $ref_edges errors [measure::edge_errors $ref_edges $div_edges]]
    foreach name {bb word code kpen ki gear bb_in falls} { dict set trace $name {} }
    set previous [expr {$strap_edge + $release}]
    foreach t $ref_edges {
        set v [lindex [dict get $table v(bb)] [loop::index_at $times [expr {$t + 0.75 * $period}]]]
        dict lappend trace bb [expr {$v > $level ? 1 : 0}]
        set v [lindex [dict get $table v(bb)] [loop::index_at $times [expr {$t - 0.25 * $period}]]]
        dict lappend trace bb_in [expr {$v > $level ? 1 : 0}]
        set falls 0
        foreach f $div_falls {
            if {$f > $previous && $f <= $t} { incr falls }
        }
        dict lappend trace falls $falls
        set previous $t
        set after [expr {$t + 0.5e-9}]
        set thermometer [loop::bus_at $table [loop::bits ith 14] $after $vdd]
        set ones 0
        for {set bits $thermometer} {$bits} {set bits [expr {$bits >> 1}]} { incr ones [expr {$bits & 1}] }
        dict lappend trace word [loop::bus_at $table [loop::bits oword 7] $after $vdd]
        dict lappend trace code [expr {16 * $ones + [loop::bus_at $table [loop::bits ibin 3] $after $vdd]}]
        dict lappend trace kpen [loop::bus_at $table [loop::bits kpen 6] $after $vdd]
        dict lappend trace ki [loop::bus_at $table [loop::bits oki 9] $after $vdd]
        dict lappend trace gear [loop::bus_at $table ogear $after $vdd]
    }
    if {[llength [dict get $trace errors]] != [llength $ref_edges]} {
        error "loop: [llength [dict get $trace errors]] divider edges paired for [llength $ref_edges] reference edges"
    }
    return $trace
}

# A trace written before bb_in and falls were recorded still reads, but gives no replay.
variable loop::trace_columns {cycle error_ps bb word code kpen ki gear bb_in falls}
variable loop::trace_columns_short {cycle error_ps bb word code kpen ki gear}

# One line a cycle, the edge difference less the BBPD offset in ps
proc loop::write_trace {path trace offset} {
    variable trace_columns
    set fh [open $path w]
    puts $fh $trace_columns
    set k 0
    foreach e [dict get $trace errors] b [dict get $trace bb] w [dict get $trace word] \
            c [dict get $trace code] p [dict get $trace kpen] i [dict get $trace ki] g [dict get $trace gear] \
            bi [dict get $trace bb_in] f [dict get $trace falls] {
        puts $fh [format "%d %.3f %d %d %d %d %d %d %d %d" $k [expr {($e - $offset) * 1e12}] $b $w $c $p $i $g $bi $f]
        incr k
    }
    close $fh
}

# A trace file back as a dict of columns. Cycles must run 0, 1, 2 and so on.
proc loop::read_trace {path} {
    variable trace_columns
    variable trace_columns_short
    if {![file readable $path]} { error "loop: trace $path is missing" }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$columns ne $trace_columns && $columns ne $trace_columns_short} {
        error "loop: trace $path does not start with the line '$trace_columns'"
    }
    set trace [dict create]
    set row 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "loop: trace $path, cycle $row: [llength $values] values for [llength $columns] columns"
        }
        measure::check_numbers $values "loop: trace $path, cycle $row"
        if {[lindex $values 0] != $row} { error "loop: trace $path: cycle [lindex $values 0] where $row was due" }
        foreach name $columns v $values { dict lappend trace $name $v }
        incr row
    }
    if {$row == 0} { error "loop: trace $path holds no cycle" }
    return $trace
}

# AGREEMENT
# Frequency (Hz) that a settling ring at lane 0 tends to, from the last three windows of
# `cycles` ring periods each, one divider period when cycles is N, so the divider's load
# ripple drops out. The steps between the windows are taken as geometric. A last step
# against the one before is noise on a settled ring, and the last window stands; a ratio of
# one half or more is too slow a settling to extrapolate, and fails.
proc loop::settled_frequency {table vdd cycles} {
    measure::check_count $cycles "ring periods a window"
    if {![dict exists $table v(lane0)]} { error "loop: the table has no v(lane0)" }
    set edges [measure::crossings [dict get $table time] [dict get $table v(lane0)] [expr {$vdd / 2}] rise]
    set last [expr {[llength $edges] - 1}]
    if {$last < 3 * $cycles} {
        error "loop: [llength $edges] lane edges, fewer than three windows of $cycles periods"
    }
    set f {}
    foreach k {3 2 1} {
        set begin [lindex $edges [expr {$last - $k * $cycles}]]
        set end [lindex $edges [expr {$last - ($k - 1) * $cycles}]]
        lappend f [expr {$cycles / ($end - $begin)}]
    }
    lassign $f f1 f2 f3
    set before [expr {$f2 - $f1}]
    set step [expr {$f3 - $f2}]
    if {$before == 0.0 || $step / $before <= 0.0} { return $f3 }
    set ratio [expr {$step / $before}]
    if {$ratio >= 0.5} {
        error "loop: the ring has not settled: frequency steps of [format %.0f $before] and [format %.0f $step] Hz"
    }
    return [expr {$f3 + $step * $ratio / (1.0 - $ratio)}]
}

# Largest difference between two edge-difference sequences (ps, the same cycles in the same
# order) as a share of the start error (ps), in percent
proc loop::step_share {reference other start} {
    measure::check_numbers $reference "reference sequence"
    measure::check_numbers $other "compared sequence"
    measure::check_numbers [list $start] "start error"
    if {[llength $reference] == 0} { error "loop: no cycles to compare" }
    if {[llength $reference] != [llength $other]} {
        error "loop: [llength $other] cycles to compare with [llength $reference]"
    }
    if {$start == 0} { error "loop: a start error of zero gives no share" }
    set worst 0.0
    foreach a $reference b $other {
        set worst [expr {max($worst, abs($b - $a))}]
    }
    return [expr {100.0 * $worst / abs($start)}]
}

# JSON
# A flat object from a dict. Every value is a number, except the keys named in strings
# (written as strings) and in tables (a list of rows of numbers).
proc loop::json {values {strings {}} {tables {}}} {
    set items {}
    dict for {key value} $values {
        if {$key in $strings} {
            if {[regexp {["\\]} $value]} { error "loop: JSON string '$value' holds a quote or backslash" }
            lappend items "\"$key\": \"$value\""
        } elseif {$key in $tables} {
            set rows {}
            foreach row $value {
                measure::check_numbers $row "loop: JSON table $key"
                lappend rows "\[[join $row ", "]\]"
            }
            lappend items "\"$key\": \[[join $rows ", "]\]"
        } else {
            if {[llength $value] != 1} { error "loop: JSON value of $key, '$value', is not one number" }
            measure::check_numbers [list $value] "loop: JSON value of $key"
            lappend items "\"$key\": $value"
        }
    }
    return "{\n  [join $items ",\n  "]\n}\n"
}
