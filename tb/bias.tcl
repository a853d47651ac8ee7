source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib measure.tcl]

namespace eval bias {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable tolerance 1e-3      ;# settled band of vbp (V)
    variable final_span 10e-9    ;# the final value is the mean over the last span of a window (s)
    variable enable_at 5e-9
    variable start_band 24
    variable integ 157
    variable vr 0.45             ;# DAC output held here, near the 4 GHz level of every corner
    # band changes {time band ...} after the start window
    variable band_events {205e-9 56 255e-9 24 305e-9 23 355e-9 24}
    variable disable_at 405e-9
    variable tstop 455e-9
}

# SETTLING

# Mean of a sampled waveform over t0..t1 by the trapezoid rule
proc bias::mean {times values t0 t1} {
    set area 0.0
    set span 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set a [expr {max($ta, $t0)}]
        set b [expr {min($tb, $t1)}]
        if {$b <= $a} continue
        set fa [expr {$va + ($vb - $va) * ($a - $ta) / ($tb - $ta)}]
        set fb [expr {$va + ($vb - $va) * ($b - $ta) / ($tb - $ta)}]
        set area [expr {$area + 0.5 * ($fa + $fb) * ($b - $a)}]
        set span [expr {$span + $b - $a}]
    }
    if {$span < 0.99 * ($t1 - $t0)} { error "the samples cover only $span s of $t0..$t1 s" }
    return [expr {$area / $span}]
}

# Settling after an event at t_event within a window ending at t_end: {time final peak}, the time
# (s after the event) after which the waveform stays within tolerance of its final value, the
# final value (mean over the last span) and the largest excursion from it. Crossings are
# interpolated between samples. A window whose last span still leaves the band is an error.
proc bias::settle {times values t_event t_end tolerance span} {
    if {[llength $times] != [llength $values]} { error "[llength $times] times for [llength $values] values" }
    if {[llength $times] < 2} { error "a waveform needs 2 points or more, got [llength $times]" }
    measure::check_numbers $times times
    measure::check_numbers $values values
    measure::check_numbers [list $t_event $t_end $tolerance $span] "settling window"
    if {$tolerance <= 0 || $span <= 0 || $t_end - $span <= $t_event} { error "empty settling window" }
    if {$t_event < [lindex $times 0] || $t_end > [lindex $times end]} {
        error "window $t_event..$t_end s lies outside the samples"
    }
    set final [bias::mean $times $values [expr {$t_end - $span}] $t_end]
    set last $t_event
    set peak 0.0
    set outside {}
    foreach t $times v $values {
        if {$t < $t_event || $t > $t_end} continue
        set error [expr {abs($v - $final)}]
        if {$error > $peak} { set peak $error }
        if {$error > $tolerance} {
            set last $t
            set outside [list $t $error]
        } elseif {$outside ne ""} {
            # interpolated return into the band after the last sample outside it
            lassign $outside to eo
            set last [expr {$to + ($t - $to) * ($eo - $tolerance) / ($eo - $error)}]
            set outside {}
        }
    }
    if {$last > $t_end - $span} { error "not settled within $tolerance of $final by [expr {$t_end - $span}] s" }
    return [list [expr {$last - $t_event}] $final $peak]
}

# RUN SETUP
# The plain deck tb/bias.sp takes the bands, the integral code, the held DAC output and the
# enable times from setup.inc. Returns the deck.
proc bias::setup {dir} {
    variable root
    variable enable_at
    variable start_band
    variable integ
    variable vr
    variable band_events
    variable disable_at
    variable tstop
    if {[llength $band_events] != 8} { error "bias: the deck holds 4 band changes, not [expr {[llength $band_events] / 2}]" }
    set params [list band0 $start_band integ $integ vr $vr enable_at $enable_at disable_at $disable_at tstop $tstop]
    set k 1
    foreach {t band} $band_events {
        lappend params event$k $t band$k $band
        incr k
    }
    spice::setup $dir $params
    return [file join $root tb bias.sp]
}

# BENCH

proc bias::main {} {
    variable enable_at
    variable band_events
    variable disable_at
    variable tstop
    variable tolerance
    variable final_span
    set vdd [spice::env VDD]
    set dir [spice::workdir bias]
    spice::run $dir [bias::setup $dir] $tstop
    set table [spice::read_table [file join $dir settle.dat]]
    set times [dict get $table time]
    set vbp [dict get $table v(vbp)]

    # start-up, from en crossing mid-supply
    set rise [lindex [measure::crossings $times [dict get $table v(en)] [expr {$vdd / 2.0}] rise] 0]
    lassign [bias::settle $times $vbp $rise [lindex $band_events 0] $tolerance $final_span] start final
    puts [format "vbp_start_settle_ns = %.2f" [expr {$start * 1e9}]]
    puts [format "vbp_v = %.5f" $final]
    puts [format "idac_ma = %.4f" [expr {[bias::mean $times [dict get $table idac] \
        [expr {[lindex $band_events 0] - $final_span}] [lindex $band_events 0]] * 1e3}]]

    # band changes, timed from the driver input
    set times_ns {}
    set ends [concat [lrange [dict keys $band_events] 1 end] $disable_at]
    set k 0
    foreach {t band} $band_events end $ends {
        lassign [bias::settle $times $vbp $t $end $tolerance $final_span] settle final peak
        puts [format "vbp_band%d_settle_ns = %.2f" $k [expr {$settle * 1e9}]]
        puts [format "vbp_band%d_kick_mv = %.2f" $k [expr {$peak * 1e3}]]
        puts stderr [format "band %d at %.0f ns: vbp %.5f V, kick %.2f mV, settled in %.2f ns" \
            $band [expr {$t * 1e9}] $final [expr {$peak * 1e3}] [expr {$settle * 1e9}]]
        lappend times_ns [expr {$settle * 1e9}]
        incr k
    }
    puts [format "vbp_band_settle_ns = %.2f" [measure::worst $times_ns]]

    # disabled again, the DAC must be off
    set t0 [expr {$tstop - $final_span}]
    puts [format "vbp_disabled_v = %.4f" [bias::mean $times $vbp $t0 $tstop]]
    puts [format "idac_disabled_ua = %.2f" [expr {[bias::mean $times [dict get $table idac] $t0 $tstop] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    bias::main
}
