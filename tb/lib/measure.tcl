namespace eval measure {}

# INPUT CHECKS

# Error unless every element of values is a finite number
proc measure::check_numbers {values what} {
    foreach v $values {
        if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} finite] || !$finite} {
            error "$what: '$v' is not a finite number"
        }
    }
}

# Error unless the list is a non-empty run of strictly increasing numbers
proc measure::check_edges {edges what} {
    if {[llength $edges] == 0} { error "$what: no edges" }
    check_numbers $edges $what
    set previous {}
    foreach t $edges {
        if {$previous ne "" && $t <= $previous} {
            error "$what: edges not increasing at $t s"
        }
        set previous $t
    }
}

# Error unless value is an integer of at least 1
proc measure::check_count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$what: '$value' is not a count of at least 1"
    }
}

# WORST CASE

# Largest magnitude in a list of numbers
proc measure::worst {values} {
    if {[llength $values] == 0} { error "no values to pick a worst from" }
    check_numbers $values values
    set result 0.0
    foreach v $values {
        if {abs($v) > $result} { set result [expr {abs($v)}] }
    }
    return $result
}

# EDGES

# Times where a waveform crosses level, linearly interpolated, for edge rise, fall or both
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall both}} { error "unknown edge '$edge': use rise, fall or both" }
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times for [llength $values] values"
    }
    if {[llength $times] < 2} { error "a waveform needs 2 points or more, got [llength $times]" }
    check_numbers $times times
    check_numbers $values values
    check_numbers [list $level] level

    # A sample exactly at the level counts as high, so rises and falls alternate.
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    set high0 [expr {$v0 >= $level}]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$t1 < $t0} { error "time goes back from $t0 s to $t1 s" }
        set high1 [expr {$v1 >= $level}]
        if {$high1 != $high0 && ($edge eq "both" || $edge eq ($high1 ? "rise" : "fall"))} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
        set high0 $high1
    }
    return $result
}

# For each reference edge, the nearest divider edge less the reference edge (negative when the divider leads)
proc measure::edge_errors {ref_edges div_edges} {
    check_edges $ref_edges "reference"
    check_edges $div_edges "divider"
    if {[llength $ref_edges] < 2} { error "reference: 2 edges or more are needed for its period" }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]

    # Reference edges more than half a period before the first divider edge come before the
    # divider started and are skipped. Past the last divider edge, only the final reference
    # edge may go unpaired (the run ended before its divider edge), because skipping more
    # would hide a divider that stopped.
    set first [expr {[lindex $div_edges 0] - $period / 2}]
    set last [expr {[lindex $div_edges end] + $period / 2}]
    set late 0
    foreach r $ref_edges {
        if {$r > $last} { incr late }
    }
    if {$late > 1} { error "divider stopped: $late reference edges after its last edge" }

    # Nearest divider edge
    set errors {}
    set count [llength $div_edges]
    set j 0
    foreach r $ref_edges {
        if {$r < $first || $r > $last} continue
        while {$j + 1 < $count
               && abs([lindex $div_edges $j+1] - $r) <= abs([lindex $div_edges $j] - $r)} {
            incr j
        }
        lappend errors [expr {[lindex $div_edges $j] - $r}]
    }
    if {[llength $errors] == 0} { error "no reference edge lies within half a period of a divider edge" }
    return $errors
}

# LOCK

# Largest magnitude of error less the BBPD offset over the last n edge errors
proc measure::lock_error {errors offset n} {
    check_count $n "window"
    check_numbers $errors errors
    check_numbers [list $offset] offset
    if {[llength $errors] < $n} { error "[llength $errors] edge errors for a window of $n" }
    set shifted {}
    foreach e [lrange $errors end-[expr {$n - 1}] end] {
        lappend shifted [expr {$e - $offset}]
    }
    return [worst $shifted]
}

# First edge error less the BBPD offset
proc measure::start_error {errors offset} {
    if {[llength $errors] == 0} { error "no edge errors" }
    check_numbers [lrange $errors 0 0] errors
    check_numbers [list $offset] offset
    return [expr {[lindex $errors 0] - $offset}]
}

# 1 when each of parts equal, consecutive pieces of the last n bb decisions holds both 0
# and 1, else 0
proc measure::both_values {bits n {parts 1}} {
    check_count $n "window"
    check_count $parts "parts"
    if {$n % $parts} { error "a window of $n does not split into $parts equal parts" }
    if {[llength $bits] < $n} { error "[llength $bits] decisions for a window of $n" }
    set size [expr {$n / $parts}]
    set window [lrange $bits end-[expr {$n - 1}] end]
    foreach bit $window {
        if {$bit ni {0 1}} { error "decision '$bit' is not 0 or 1" }
    }
    for {set start 0} {$start < $n} {incr start $size} {
        set piece [lrange $window $start [expr {$start + $size - 1}]]
        if {0 ni $piece || 1 ni $piece} { return 0 }
    }
    return 1
}

# Least-squares slope of values against their index (value units a step)
proc measure::slope {values} {
    check_numbers $values values
    set count [llength $values]
    if {$count < 2} { error "a slope needs 2 values or more, got $count" }
    set index_mean [expr {($count - 1) / 2.0}]
    set value_mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set covariance 0.0
    set variance 0.0
    set k 0
    foreach v $values {
        set dk [expr {$k - $index_mean}]
        set covariance [expr {$covariance + $dk * ($v - $value_mean)}]
        set variance [expr {$variance + $dk * $dk}]
        incr k
    }
    return [expr {$covariance / $variance}]
}

# SPUR

# Reference spur in dBc from the output edge times over the last n_ref reference cycles
proc measure::spur_dbc {edges f0 fref n_ref} {
    check_numbers [list $f0 $fref] frequency
    if {$f0 <= 0 || $fref <= 0} { error "frequencies must be positive: f0 $f0, fref $fref" }
    check_count $n_ref "reference cycles"
    check_edges $edges "output"
    set count [expr {round($n_ref * $f0 / $fref)}]
    if {$count < 4 * $n_ref} {
        error "f0/fref = [expr {$f0 / $fref}] gives fewer than 4 edges a reference cycle"
    }
    if {[llength $edges] < $count} {
        error "[llength $edges] output edges, $count needed for $n_ref reference cycles"
    }
    set window [lrange $edges end-[expr {$count - 1}] end]

    # Mean period
    # Times are taken from the window's first edge to keep the picoseconds of a long run.
    set start [lindex $window 0]
    set index_mean [expr {($count - 1) / 2.0}]
    set time_sum 0.0
    foreach t $window { set time_sum [expr {$time_sum + ($t - $start)}] }
    set time_mean [expr {$time_sum / $count}]
    set covariance 0.0
    set variance 0.0
    set k 0
    foreach t $window {
        set dk [expr {$k - $index_mean}]
        set covariance [expr {$covariance + $dk * ($t - $start - $time_mean)}]
        set variance [expr {$variance + $dk * $dk}]
        incr k
    }
    set period [expr {$covariance / $variance}]
    if {abs($period * $f0 - 1) > 0.01} {
        error "mean period [expr {$period * 1e12}] ps is more than 1 % away from 1/f0"
    }

    # DFT at fref
    set omega [expr {2 * acos(-1) * $fref}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach t $window {
        set elapsed [expr {$t - $start}]
        set residual [expr {$elapsed - $time_mean - $period * ($k - $index_mean)}]
        set real [expr {$real + $residual * cos($omega * $elapsed)}]
        set imaginary [expr {$imaginary - $residual * sin($omega * $elapsed)}]
        incr k
    }
    set amplitude [expr {2 * hypot($real, $imaginary) / $count}]
    if {$amplitude == 0} { error "time error has no component at fref" }
    return [expr {20 * log10(acos(-1) * $f0 * $amplitude)}]
}

# DCO BANDS

# Least overlap in percent between adjacent bands where either reaches into lo..hi Hz
proc measure::band_overlap {bands lo hi} {
    if {[llength $bands] == 0} { error "no bands" }
    check_numbers [list $lo $hi] "frequency range"
    if {$lo >= $hi} { error "empty frequency range $lo to $hi Hz" }
    foreach entry $bands {
        if {[llength $entry] != 3} { error "band entry '$entry' is not {band f_bottom f_top}" }
        lassign $entry band f_bottom f_top
        if {![string is integer -strict $band]} { error "band '$band' is not an integer" }
        check_numbers [list $f_bottom $f_top] "band $band"
        if {[info exists bottom($band)]} { error "band $band given twice" }
        if {$f_top < $f_bottom} { error "band $band: top $f_top Hz below bottom $f_bottom Hz" }
        set bottom($band) $f_bottom
        set top($band) $f_top
    }

    # Band sequence
    set numbers [lsort -integer [array names bottom]]
    foreach b [lrange $numbers 0 end-1] next [lrange $numbers 1 end] {
        if {$next != $b + 1} { error "band [expr {$b + 1}] is missing" }
        if {$bottom($next) <= $bottom($b)} {
            error "band $next bottom $bottom($next) Hz is not above band $b bottom $bottom($b) Hz"
        }
    }
    set reaching {}
    foreach b $numbers {
        if {$bottom($b) <= $hi && $top($b) >= $lo} { lappend reaching $b }
    }
    if {[llength $reaching] == 0} { error "no band reaches into $lo to $hi Hz" }

    # Least overlap
    set least {}
    foreach b [lrange $numbers 0 end-1] {
        set next [expr {$b + 1}]
        if {$b ni $reaching && $next ni $reaching} continue
        set percent [expr {($top($b) - $bottom($next)) / ($bottom($next) - $bottom($b)) * 100}]
        if {$least eq "" || $percent < $least} { set least $percent }
    }
    if {$least eq ""} { error "only band $reaching reaches into $lo to $hi Hz, with no neighbour" }
    return $least
}
