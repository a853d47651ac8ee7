source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] mismatch.tcl]
source [file join [file dirname [info script]] schedule.tcl]

namespace eval phases {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable step 2.5e-12
    variable retry_step 1e-12
    variable latched_tstop 5e-9    ;# from the latched state vr is preset but the bias servo is not
    variable cold_tstop 10e-9      ;# the bias servo and vr settle by about 7 ns from a cold start
    variable spacing_window 2.0e-9   ;# eight periods at the end of the cold run
    variable cold_enable 0.5e-9
    variable start_window 1.5e-9     ;# oscillation is judged over the last part of a start run
}

# EDGES
# Rising and falling crossings of vdd/2 of the eight lane outputs, as dicts from lane to times
proc phases::lane_crossings {table vdd edge} {
    set times [dict get $table time]
    set result [dict create]
    for {set k 0} {$k < 8} {incr k} {
        if {![dict exists $table v(lane$k)]} { error "phases: no v(lane$k) in the table" }
        dict set result $k [measure::crossings $times [dict get $table v(lane$k)] [expr {$vdd / 2.0}] $edge]
    }
    return $result
}

# SPACING
# rises: dict from each of the eight lanes to its rising edges. The lanes are put in the order
# of their edges within the first period, and every later edge must keep that order. Each gap
# from one lane's edge to the next edge of any lane is averaged over the window, and its error is
# that mean less T/8, with T the mean period of the lanes. Returns a dict with period (s), order
# (lanes in time order) and errors, a list of {from to error_s} in that order.
proc phases::spacing {rises} {
    if {[dict size $rises] != 8} { error "phases: [dict size $rises] lanes, 8 needed" }
    set edges {}
    set periods {}
    dict for {lane times} $rises {
        if {[llength $times] < 2} { error "phases: lane $lane has [llength $times] rising edges, 2 or more needed" }
        measure::check_edges $times "lane $lane"
        lappend periods [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
        foreach t $times { lappend edges [list $t $lane] }
    }
    set period [expr {[tcl::mathop::+ {*}$periods] / 8.0}]
    set edges [lsort -real -index 0 $edges]

    set order [lmap edge [lrange $edges 0 7] {lindex $edge 1}]
    if {[llength [lsort -unique $order]] != 8} {
        error "phases: the first eight edges come from lanes $order, not from all eight"
    }
    set i 0
    foreach edge $edges {
        lassign $edge t lane
        if {$lane ne [lindex $order [expr {$i % 8}]]} {
            error [format "phases: lane %s rises at %.4f ns out of the order %s" $lane [expr {$t * 1e9}] $order]
        }
        incr i
    }

    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend gaps([lindex $a 1]) [expr {[lindex $b 0] - [lindex $a 0]}]
    }
    set errors {}
    for {set k 0} {$k < 8} {incr k} {
        set from [lindex $order $k]
        set to [lindex $order [expr {($k + 1) % 8}]]
        set mean [expr {[tcl::mathop::+ {*}$gaps($from)] / [llength $gaps($from)]}]
        lappend errors [list $from $to [expr {$mean - $period / 8.0}]]
    }
    return [dict create period $period order $order errors $errors]
}

# DUTY CYCLE
# Mean share of each period that a lane is high, from its rising and falling crossings: each
# rise with the next fall and the next rise. Returns the share less one half.
proc phases::duty_error {rises falls} {
    measure::check_edges $rises "rising edges"
    measure::check_edges $falls "falling edges"
    set shares {}
    foreach r [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set f {}
        foreach t $falls { if {$t > $r} { set f $t; break } }
        if {$f eq "" || $f >= $next} { error [format "phases: no falling edge between the rises at %.4f and %.4f ns" [expr {$r * 1e9}] [expr {$next * 1e9}]] }
        lappend shares [expr {($f - $r) / ($next - $r)}]
    }
    if {[llength $shares] == 0} { error "phases: a duty cycle needs two rising edges" }
    return [expr {[tcl::mathop::+ {*}$shares] / [llength $shares] - 0.5}]
}

# Worst spacing error (s) and worst duty-cycle error (share) of one run's lanes
proc phases::figures {table vdd} {
    set rises [phases::lane_crossings $table $vdd rise]
    set falls [phases::lane_crossings $table $vdd fall]
    set spacing [phases::spacing $rises]
    set duty {}
    for {set k 0} {$k < 8} {incr k} {
        lappend duty [phases::duty_error [dict get $rises $k] [dict get $falls $k]]
    }
    return [dict create spacing [measure::worst [lmap item [dict get $spacing errors] {lindex $item 2}]] \
        duty [measure::worst $duty] period [dict get $spacing period] order [dict get $spacing order] \
        errors [dict get $spacing errors]]
}

# OUTCOME
# spice::outcome, with a failed operating point raised first, since a mismatch sample that
# meets one must not be retried as a stopped step.
proc phases::outcome {text tstop} {
    foreach line [split $text \n] {
        if {[regexp -nocase {operating point could not be simulated|transient op failed} $line]} {
            error "phases: the operating point did not converge"
        }
    }
    return [spice::outcome $text $tstop phases]
}

# RUNS
# One run of tb/phases.sp in its own folder under the bench's, with the sample netlist of seed.
# params are the deck's values besides step. Returns a dict with stopped, tend, cpu (s), and for
# a run that went through, table and the buffers' and DCO's mean supply currents (A).
proc phases::simulate {name params seed step} {
    variable root
    set dir [spice::workdir [file join phases $name]]
    dict set params step $step
    mismatch::setup $dir $params $seed
    set deck [file join $root tb phases.sp]
    set tstop [dict get $params tstop]

    # A stopped run raises with ngspice's own message, which must not reach the bench's output,
    # so the log is judged here.
    if {[catch {spice::run $dir $deck $tstop} message]} {
        if {[string match "schedule: cancelled*" $message]} { error $message }
    }
    set log [file join $dir phases.log]
    if {![file readable $log]} { error "phases: ngspice wrote no log for $name" }
    set result [phases::outcome [mismatch::file_text $log] $tstop]
    dict set result cpu [spice::cpu_seconds $log]
    if {![dict get $result stopped]} {
        set text [mismatch::file_text $log]
        dict set result table [spice::read_table [file join $dir phases.dat]]
        dict set result ibuf [spice::value $text ibuf_avg]
        dict set result idco [spice::value $text idco_avg]
    }
    return $result
}

# A run at the largest step, and again at the retry step if it stopped. A retry that stops too
# is an error.
proc phases::run {name params seed} {
    variable step
    variable retry_step
    set first [phases::simulate $name $params $seed $step]
    if {![dict get $first stopped]} {
        dict set first retried 0
        return $first
    }
    puts stderr [format "phases %s: %s ended early at %.4f ns with a %.1f ps largest step; running it again at %.1f ps" \
        [spice::env CORNER] $name [expr {[dict get $first tend] * 1e9}] [expr {$step * 1e12}] [expr {$retry_step * 1e12}]]
    set second [phases::simulate ${name}_retry $params $seed $retry_step]
    if {[dict get $second stopped]} {
        error [format "phases %s: %s ended early at %.4f ns at the %.1f ps retry step as well" \
            [spice::env CORNER] $name [expr {[dict get $second tend] * 1e9}] [expr {$retry_step * 1e12}]]
    }
    dict set second cpu [expr {[dict get $second cpu] + [dict get $first cpu]}]
    dict set second retried 1
    return $second
}

# One run of a seed, reduced to its figures. codes is a dict with band, integ and vr (preset, V).
# The latched run starts from ph_k = ph_k+4 with vr preset. The cold run starts with vr at zero
# and the bias enabled after cold_enable, and its last periods give the spacing, duty cycle and
# currents. Both must oscillate over their last start_window.
proc phases::seed_run {kind seed codes} {
    variable latched_tstop
    variable spacing_window
    variable cold_tstop
    variable cold_enable
    variable start_window
    set vdd [spice::env VDD]
    set params [dict create band [dict get $codes band] integ [dict get $codes integ] \
        vr [format %.5f [dict get $codes vr]] enable_time $cold_enable]
    switch -- $kind {
        latched {
            dict set params cold 0
            set tstop $latched_tstop
        }
        cold {
            dict set params cold 1
            set tstop $cold_tstop
        }
        default { error "phases: unknown run '$kind'" }
    }
    set tsave [expr {$tstop - ($kind eq "cold" ? max($start_window, $spacing_window) : $start_window)}]
    dict set params tstop $tstop
    dict set params tsave $tsave
    set run [phases::run ${kind}_$seed $params $seed]
    set table [dict get $run table]
    set result [dict create kind $kind seed $seed cpu [dict get $run cpu] retried [dict get $run retried] \
        oscillates [dco::oscillates $table [expr {$vdd / 2.0}] [expr {$tstop - $start_window}] $tstop]]
    if {$kind eq "cold" && [dict get $result oscillates]} {
        set t0 [expr {$tstop - $spacing_window}]
        set window [phases::window $table $t0 $tstop]
        dict set result figures [phases::figures $window $vdd]
        dict set result drift [phases::drift $window $vdd]
        dict set result ibuf [dict get $run ibuf]
        dict set result idco [dict get $run idco]
    }
    return $result
}

# Rows of a table from t0 to t1
proc phases::window {table t0 t1} {
    set times [dict get $table time]
    set first -1
    set last -1
    set i 0
    foreach t $times {
        if {$t >= $t0 && $first < 0} { set first $i }
        if {$t <= $t1} { set last $i }
        incr i
    }
    if {$first < 0 || $last - $first < 2} { error [format "phases: no samples from %.4f to %.4f ns" [expr {$t0 * 1e9}] [expr {$t1 * 1e9}]] }
    set result [dict create]
    dict for {name values} $table { dict set result $name [lrange $values $first $last] }
    return $result
}

# Largest change of a gap's error from the first to the second half of a window (s), which
# shows whether the spacing has settled
proc phases::drift {table vdd} {
    set times [dict get $table time]
    set middle [expr {0.5 * ([lindex $times 0] + [lindex $times end])}]
    set early [phases::spacing [phases::lane_crossings [phases::window $table [lindex $times 0] $middle] $vdd rise]]
    set late [phases::spacing [phases::lane_crossings [phases::window $table $middle [lindex $times end]] $vdd rise]]
    set errors [dict create]
    foreach item [dict get $early errors] { dict set errors [lrange $item 0 1] [lindex $item 2] }
    set result 0.0
    foreach item [dict get $late errors] {
        set pair [lrange $item 0 1]
        if {![dict exists $errors $pair]} { error "phases: the gap $pair appears in the second half only" }
        set result [expr {max($result, abs([lindex $item 2] - [dict get $errors $pair]))}]
    }
    return $result
}
