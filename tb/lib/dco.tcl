source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval dco {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable step 2e-12          ;# max step of frequency runs (s)
    variable settle 0.4e-9       ;# settling after the vr preset (s)
    variable window 0.5e-9       ;# shortest frequency window (s), at least 2.2 periods are kept
    variable offset {}           ;# settled vr less the table's, learned from the last run (V)
    variable offsets {}          ;# the same for each integral code run so far
    variable presets {}          ;# ring and DAC tables of this corner, filled by dco::characterize
    variable retry_step 1e-12    ;# max step of a run that stopped on its step (s)
    variable loads loop          ;# sampler: a whole sairo_sa on every lane; loop: on lane 0 only
    variable runs 0
    variable cpu 0.0             ;# ngspice CPU of the runs so far (s)
}

# CODES

# Input levels of sairo_dco for band (0..63) and integral code (0..255), MSB first
proc dco::code_bits {band integ} {
    if {![string is integer -strict $band] || $band < 0 || $band > 63} { error "band '$band' is not 0..63" }
    if {![string is integer -strict $integ] || $integ < 0 || $integ > 255} { error "integral code '$integ' is not 0..255" }
    set bits {}
    for {set k 5} {$k >= 0} {incr k -1} { lappend bits [expr {($band >> $k) & 1}] }
    set top [expr {$integ >> 4}]
    for {set k 14} {$k >= 0} {incr k -1} { lappend bits [expr {$top > $k}] }
    for {set k 3} {$k >= 0} {incr k -1} { lappend bits [expr {($integ >> $k) & 1}] }
    return $bits
}

# PWL text for a digital waveform: events {time level ...} with 20 ps edges between vss and vdd
proc dco::pwl {events vdd {invert 0}} {
    if {[llength $events] % 2 || [llength $events] == 0} { error "events '$events' are not time-level pairs" }
    set points {}
    set previous {}
    foreach {t level} $events {
        if {$invert} { set level [expr {1 - $level}] }
        set v [expr {$level ? $vdd : 0.0}]
        if {$previous eq ""} {
            lappend points 0 $v
        } else {
            if {$t <= [lindex $points end-1]} { error "events not in time order at $t s" }
            lappend points $t $previous [expr {$t + 20e-12}] $v
        }
        set previous $v
    }
    return "pwl([join $points { }])"
}

# DECK
# tb/dco.sp runs from a folder of its own, where setup.inc carries the run's values and
# drive.inc the sources of kpen, bbq and the bias enable. Settings (dict): band, integ, vr
# (preset, V), tstop, tsave, step, start (normal, alternating, cold or preset), loads (sampler or
# loop), kpen and bbq (events {time value ...}) and enable (events of the bias enable). A preset
# start needs the bias point of dco::characterize. Returns the deck.
proc dco::deck {dir settings} {
    variable root
    variable step
    set vdd [spice::env VDD]
    set s [dict merge [dict create start normal kpen {0 0} bbq {0 0} enable {0 1} \
        tsave 0 step $step band 0 integ 0 vr 0.45 loads $dco::loads] $settings]
    if {![dict exists $s tstop]} { error "dco deck: no tstop" }
    dco::code_bits [dict get $s band] [dict get $s integ]
    set starts {normal 0 alternating 1 cold 2 preset 3}
    if {![dict exists $starts [dict get $s start]]} { error "dco deck: unknown start '[dict get $s start]'" }
    set whole [dict create sampler 1 loop 0]
    if {![dict exists $whole [dict get $s loads]]} { error "dco deck: unknown loads '[dict get $s loads]'" }

    set lines {}
    for {set k 6} {$k >= 0} {incr k -1} {
        set events {}
        foreach {t code} [dict get $s kpen] { lappend events $t [expr {($code >> $k) & 1}] }
        lappend lines "Vk$k src_k$k 0 [dco::pwl $events $vdd]"
    }
    lappend lines "Vq src_q 0 [dco::pwl [dict get $s bbq] $vdd]"
    lappend lines "Vqb src_qb 0 [dco::pwl [dict get $s bbq] $vdd 1]"
    lappend lines "Ven src_en 0 [dco::pwl [dict get $s enable] $vdd]"

    # A run from the operating point starts its search at the bias point of the DAC table, without
    # which the operating point failed for some codes at ss, -40 C and passives 15 % low. A preset
    # start begins there.
    variable presets
    if {[dict get $s start] in {normal preset}} {
        set point {}
        if {[dict exists $presets bias]} {
            foreach {node net} {vbp v(vbp) follow v(xbias.follow) res v(xbias.res) set v(xbias.set)} {
                lappend point "$net=[dict get $presets bias $node]"
            }
        }
        if {[dict get $s start] eq "normal" && [llength $point]} {
            lappend lines ".nodeset [join $point { }]"
        } elseif {[dict get $s start] eq "preset"} {
            if {![llength $point]} { error "dco deck: a preset start needs the bias point of dco::characterize" }
            lappend lines ".ic [join $point { }]"
        }
    }
    set fh [open [file join $dir drive.inc] w]
    puts $fh [join $lines \n]
    close $fh

    spice::setup $dir [list band [dict get $s band] integ [dict get $s integ] vr [dict get $s vr] \
        start [dict get $starts [dict get $s start]] whole [dict get $whole [dict get $s loads]] \
        step [dict get $s step] tstop [dict get $s tstop] tsave [dict get $s tsave]]
    return [file join $root tb dco.sp]
}

# Runs tb/dco.sp with settings in the folder dco/name and returns its table, with the DCO supply
# current as idco. A normal run whose operating point fails is run once more as a preset start,
# and a run that stops on its time step once more at retry_step. The stop is reported in words
# of our own, because signoff reads ngspice's message as a failed bench.
proc dco::simulate {name settings} {
    variable retry_step
    set tstop [dict get $settings tstop]
    set dir [spice::workdir dco/$name]
    set deck [dco::deck $dir $settings]
    if {[catch {spice::run $dir $deck $tstop} text options]} {
        set log [file join $dir dco.log]
        set start [expr {[dict exists $settings start] ? [dict get $settings start] : "normal"}]
        if {$start eq "normal" && [dco::op_failed $log]} {
            dco::count $log
            puts stderr "dco run $name: no operating point, running it again from the bias point with the ring preset"
            dict set settings start preset
            set dir [spice::workdir dco/${name}_preset]
            set deck [dco::deck $dir $settings]
            set text [spice::run $dir $deck $tstop]
            dco::count [file join $dir dco.log]
            return [dco::result $dir $text $settings]
        }
        if {![dco::step_stop $log]} { return -options $options $text }
        dco::count $log
        set first [expr {[dict exists $settings step] ? [dict get $settings step] : $dco::step}]
        puts stderr [format "dco run %s: ended early at a %.1f ps largest step, running it again at %.1f ps" \
            $name [expr {$first * 1e12}] [expr {$retry_step * 1e12}]]
        dict set settings step $retry_step
        set dir [spice::workdir dco/${name}_retry]
        set deck [dco::deck $dir $settings]
        if {[catch {spice::run $dir $deck $tstop} text options]} {
            set log [file join $dir dco.log]
            if {[dco::step_stop $log]} { error "dco run $name: the retry ended early as well, see $log" }
            return -options $options $text
        }
    }
    dco::count [file join $dir dco.log]
    return [dco::result $dir $text $settings]
}

# The table of a finished run in dir, with idco and, for an alternating start, split
proc dco::result {dir text settings} {
    set table [spice::read_table [file join $dir dco.dat]]
    dict set table idco [spice::value $text idco_avg]
    if {[dict exists $settings start] && [dict get $settings start] eq "alternating"} {
        dict set table split [dco::latched_split $text]
    }
    return $table
}

# 1 when a log shows that the operating point of a transient failed
proc dco::op_failed {log} {
    if {![file readable $log]} { return 0 }
    set fh [open $log]
    set text [read $fh]
    close $fh
    return [regexp {Transient op failed} $text]
}

# Largest difference of a latched pair (ph_k, ph_k+4) over the first 20 ps, from the deck's
# latched_split line (V)
proc dco::latched_split {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*latched_split\s*=(.*)$} $line -> values]} { set found [string trim $values] }
    }
    if {[llength $found] != 4} { error "no latched_split of four pairs in the ngspice log" }
    foreach v $found {
        if {![regexp {^[-+0-9.eE]+$} $v] || ![string is double -strict $v]} {
            error "latched_split '$found' is not four numbers"
        }
    }
    return [tcl::mathfunc::max {*}$found]
}

# Adds a finished run to the count and its CPU to the total
proc dco::count {log} {
    variable runs
    variable cpu
    incr runs
    set cpu [expr {$cpu + [spice::cpu_seconds $log]}]
}

# 1 when a log shows a transient that stopped on its time step
proc dco::step_stop {log} {
    if {![file readable $log]} { return 0 }
    set fh [open $log]
    set text [read $fh]
    close $fh
    return [regexp -nocase {timestep too small} $text]
}

# EDGES

# Values of one vector of a table between t0 and t1
proc dco::slice {table vector t0 t1} {
    if {![dict exists $table $vector]} { error "no vector $vector in the table" }
    set times {}
    set values {}
    foreach t [dict get $table time] v [dict get $table $vector] {
        if {$t >= $t0 && $t <= $t1} {
            lappend times $t
            lappend values $v
        }
    }
    return [list $times $values]
}

# Mean frequency (Hz) of the eight lane outputs from their rising edges at level within t0..t1.
# Each lane gives whole periods from its first to its last edge; all eight must agree within 1%.
proc dco::frequency {table level t0 t1} {
    set periods {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dco::slice $table v(lane$k) $t0 $t1] times values
        if {[llength $times] < 2} { error "lane $k: no samples within $t0 to $t1 s" }
        set edges [measure::crossings $times $values $level rise]
        if {[llength $edges] < 2} { error "lane $k: [llength $edges] rising edges within $t0 to $t1 s" }
        lappend periods [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$periods] / [llength $periods]}]
    foreach p $periods {
        if {abs($p - $mean) > 0.01 * $mean} { error "lane periods disagree: $periods" }
    }
    return [expr {1.0 / $mean}]
}

# Mean of a vector over t0..t1, sample-weighted by time
proc dco::average {table vector t0 t1} {
    lassign [dco::slice $table $vector $t0 $t1] times values
    if {[llength $times] < 2} { error "$vector: no samples within $t0 to $t1 s" }
    set area 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] \
            va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# Mean of a vector between the first and the last rising edge of any lane within t0..t1. The eight
# stage transitions a period are alike, so the ripple of vr drops out over whole eighths.
proc dco::period_average {table vector level t0 t1} {
    set edges {}
    for {set k 0} {$k < 8} {incr k} {
        lassign [dco::slice $table v(lane$k) $t0 $t1] times values
        lappend edges {*}[measure::crossings $times $values $level rise]
    }
    if {[llength $edges] < 2} { error "[llength $edges] lane edges within $t0 to $t1 s" }
    set edges [lsort -real $edges]
    return [dco::average $table $vector [lindex $edges 0] [lindex $edges end]]
}

# 1 when every lane output and the divider clock make three rising edges or more within t0..t1,
# with periods within 30 % of each other (vr may still be rising after a cold start)
proc dco::oscillates {table level t0 t1} {
    foreach vector {v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck)} {
        lassign [dco::slice $table $vector $t0 $t1] times values
        if {[llength $times] < 2} { error "$vector: no samples within $t0 to $t1 s" }
        set edges [measure::crossings $times $values $level rise]
        if {[llength $edges] < 3} { return 0 }
        set periods {}
        foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] { lappend periods [expr {$b - $a}] }
        set low [tcl::mathfunc::min {*}$periods]
        set high [tcl::mathfunc::max {*}$periods]
        if {$high > 1.3 * $low} { return 0 }
    }
    return 1
}

# INTERPOLATION

# Quadratic interpolation of y(x) through the three tabulated points nearest to x;
# xs must increase, and x may lie at most one spacing outside them.
proc dco::interpolate {xs ys x} {
    set n [llength $xs]
    if {$n < 3 || $n != [llength $ys]} { error "interpolation needs 3 points or more, got $n" }
    set span [expr {[lindex $xs 1] - [lindex $xs 0]}]
    if {$x < [lindex $xs 0] - $span || $x > [lindex $xs end] + $span} {
        error "$x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    set j 0
    while {$j < $n - 2 && $x > [lindex $xs $j+1]} { incr j }
    if {$j == 0} {
        set i 0
    } elseif {$j == $n - 2} {
        set i [expr {$n - 3}]
    } elseif {$x - [lindex $xs $j-1] < [lindex $xs $j+2] - $x} {
        set i [expr {$j - 1}]
    } else {
        set i $j
    }
    lassign [lrange $xs $i $i+2] x0 x1 x2
    lassign [lrange $ys $i $i+2] y0 y1 y2
    return [expr {$y0 * ($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))
                + $y1 * ($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))
                + $y2 * ($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# PRESETS
# The vr preset comes from two cheap runs. The bare ring runs from a stepped ideal source on vr,
# which gives its mean current and frequency at each level, and a DC sweep gives the DAC current.
# The preset only shortens settling, and every figure comes from sairo_dco runs.
proc dco::characterize {} {
    variable presets
    variable root
    set levels {}
    set holds {}
    for {set v 0.26} {$v < 0.645} {set v [expr {$v + 0.04}]} {
        lappend levels [format %.2f $v]
        lappend holds [expr {$v < 0.35 ? 2.0e-9 : 1.0e-9}]
    }
    set points {}
    set t 0.0
    foreach v $levels hold $holds {
        if {$t == 0.0} {
            lappend points 0 $v
        } else {
            lappend points $t [lindex $points end] [expr {$t + 50e-12}] $v
        }
        set t [expr {$t + $hold}]
    }
    set tstop $t
    set first [lindex $levels 0]

    # ring levels
    set dir [spice::workdir dco_presets/ring]
    set fh [open [file join $dir levels.inc] w]
    puts $fh "Vvr vr 0 pwl([join $points { }])"
    close $fh
    spice::setup $dir [list vr0 $first tstop $tstop]
    spice::run $dir [file join $root tb dco_ring.sp] $tstop
    set table [spice::read_table [file join $dir ring.dat]]
    set times [dict get $table time]
    set diff {}
    foreach a [dict get $table v(ph0)] b [dict get $table v(ph4)] { lappend diff [expr {$a - $b}] }
    set current [dict get $table iring]

    # whole periods in the last two thirds of each level
    set ring_v {}
    set ring_i {}
    set ring_f {}
    set t 0.0
    foreach v $levels hold $holds {
        set t0 [expr {$t + $hold / 3.0}]
        set t1 [expr {$t + $hold}]
        set t $t1
        set sub_t {}
        set sub_d {}
        set sub_i {}
        foreach tt $times d $diff i $current {
            if {$tt >= $t0 && $tt <= $t1} { lappend sub_t $tt; lappend sub_d $d; lappend sub_i $i }
        }
        set edges [measure::crossings $sub_t $sub_d 0.0 rise]
        if {[llength $edges] < 2} continue
        set ea [lindex $edges 0]
        set eb [lindex $edges end]
        set charge 0.0
        foreach ta [lrange $sub_t 0 end-1] tb [lrange $sub_t 1 end] \
                ia [lrange $sub_i 0 end-1] ib [lrange $sub_i 1 end] {
            if {$ta >= $ea && $tb <= $eb} { set charge [expr {$charge + 0.5 * ($ia + $ib) * ($tb - $ta)}] }
        }
        lappend ring_v $v
        lappend ring_i [expr {$charge / ($eb - $ea)}]
        lappend ring_f [expr {([llength $edges] - 1) / ($eb - $ea)}]
    }
    if {[llength $ring_v] < 4} { error "ring oscillated at only [llength $ring_v] vr levels: $ring_v" }

    # DAC currents of the base, of all bands and of the full integral code, against vr
    set dir [spice::workdir dco_presets/dac]
    spice::setup $dir {}
    set text [spice::run $dir [file join $root tb dco_dac.sp] 1]
    set dac [spice::read_table [file join $dir dac.dat]]
    set dac_v [dict get $dac v-sweep]
    set bias {}
    foreach node {vbp follow res set} { dict set bias $node [spice::value $text bias_$node] }
    set presets [dict create ring_v $ring_v ring_i $ring_i ring_f $ring_f dac_v $dac_v \
        base [dict get $dac i(Vbase)] band [dict get $dac i(Vband)] integ [dict get $dac i(Vinteg)] bias $bias]
    return $presets
}

# DAC current (A) at band, integral code and vr, from the DC tables
proc dco::dac_current {band integ vr} {
    variable presets
    set v [dict get $presets dac_v]
    set base [dco::interpolate $v [dict get $presets base] $vr]
    set bands [expr {[dco::interpolate $v [dict get $presets band] $vr] - $base}]
    set full [expr {[dco::interpolate $v [dict get $presets integ] $vr] - $base}]
    return [expr {$base + $band * $bands / 63.0 + $integ * $full / 255.0}]
}

# Settled vr (V) and predicted frequency (Hz) for a code, where the DAC current meets the ring's
proc dco::predict {band integ} {
    variable presets
    if {$presets eq ""} { dco::characterize }
    set rv [dict get $presets ring_v]
    set ri [dict get $presets ring_i]
    set span [expr {[lindex $rv 1] - [lindex $rv 0]}]
    set low [expr {[lindex $rv 0] - $span}]
    set high [expr {[lindex $rv end] + $span}]
    if {[dco::dac_current $band $integ $low] < [dco::interpolate $rv $ri $low]
            || [dco::dac_current $band $integ $high] > [dco::interpolate $rv $ri $high]} {
        error "band $band integral $integ settles outside the ring table ($low to $high V)"
    }
    for {set k 0} {$k < 40} {incr k} {
        set vr [expr {0.5 * ($low + $high)}]
        if {[dco::dac_current $band $integ $vr] > [dco::interpolate $rv $ri $vr]} {
            set low $vr
        } else {
            set high $vr
        }
    }
    return [list $vr [dco::interpolate $rv [dict get $presets ring_f] $vr]]
}

# FREQUENCY RUNS

# Derivative of the table frequency with vr (Hz/V)
proc dco::slope {vr} {
    variable presets
    set rv [dict get $presets ring_v]
    set rf [dict get $presets ring_f]
    return [expr {([dco::interpolate $rv $rf [expr {$vr + 0.005}]] - [dco::interpolate $rv $rf [expr {$vr - 0.005}]]) / 0.01}]
}

# Frequency (Hz), mean vr (V) and DCO supply current (A) at band and integral code, with the P bank
# parked, buffer loads (sampler or loop, dco::loads when empty) and settling time (s) after the
# preset. The preset is the table's vr plus the offset of the last run at the same integral code,
# or of the last run. A run whose vr still moves by more than 10 MHz worth across its window is run
# once more from where it ended.
proc dco::measure_code {band integ {loads {}} {settle {}}} {
    variable offset
    variable offsets
    variable window
    if {$settle eq ""} { set settle $dco::settle }
    if {$loads eq ""} { set loads $dco::loads }
    lassign [dco::predict $band $integ] vr_table f_table
    if {$offset eq ""} {
        set offset 0.0
        set settle [expr {max($settle, 2e-9)}]
    }
    if {[dict exists $offsets $integ]} {
        set vr [expr {$vr_table + [dict get $offsets $integ]}]
    } else {
        set vr [expr {$vr_table + $offset}]
    }
    set preset $vr
    set length [expr {max($window, 2.2 / $f_table)}]
    set vdd [spice::env VDD]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set tstop [expr {$settle + $length}]
        set table [dco::simulate "code_${band}_${integ}_$attempt" [dict create band $band integ $integ \
            vr $vr tstop $tstop tsave [expr {$settle - 0.1e-9}] loads $loads]]
        set f [dco::frequency $table [expr {$vdd / 2.0}] $settle $tstop]
        set half [expr {$settle + $length / 2.0}]
        set early [dco::period_average $table v(xdco.vr) [expr {$vdd / 2.0}] $settle $half]
        set late [dco::period_average $table v(xdco.vr) [expr {$vdd / 2.0}] $half $tstop]
        set vr_mean [expr {0.5 * ($early + $late)}]
        set drift [expr {2.0 * abs($late - $early) * [dco::slope $vr_mean]}]
        if {$drift < 10e6} break
        set vr [expr {$late + 2.0 * ($late - $early)}]
        set settle [expr {2.0 * $settle}]
    }
    set offset [expr {$late - $vr_table}]
    dict set offsets $integ $offset
    puts stderr [format "band %2d integral %3d: %.4f GHz, vr %.4f V, preset %+.2f mV, drift %.2f MHz, %d runs" \
        $band $integ [expr {$f / 1e9}] $vr_mean [expr {($vr_mean - $preset) * 1e3}] \
        [expr {$drift / 1e6}] [expr {min($attempt + 1, 2)}]]
    return [dict create f $f vr $vr_mean idco [dict get $table idco] drift $drift]
}

# Band and integral code for f_hz (dict {band B integ I}): the tables pick the band that puts f_hz
# nearest mid-range, then up to three runs of sairo_dco set the integral code by the secant rule.
proc dco::codes_for {f_hz} {
    measure::check_numbers [list $f_hz] "target frequency"
    set best {}
    for {set band 0} {$band < 64} {incr band} {
        set f0 [lindex [dco::predict $band 0] 1]
        set f1 [lindex [dco::predict $band 255] 1]
        if {$f_hz < $f0 || $f_hz > $f1} continue
        set integ [expr {255.0 * ($f_hz - $f0) / ($f1 - $f0)}]
        if {$best eq "" || abs($integ - 127.5) < abs([lindex $best 1] - 127.5)} {
            set best [list $band $integ [expr {($f1 - $f0) / 255.0}]]
        }
    }
    if {$best eq ""} { error "no band reaches [expr {$f_hz / 1e9}] GHz" }
    lassign $best band integ lsb
    set integ [expr {round($integ)}]
    set f [dict get [dco::measure_code $band $integ] f]
    set closest [list $integ $f]
    for {set k 0} {$k < 2} {incr k} {
        set next [expr {min(255, max(0, round($integ + ($f_hz - $f) / $lsb)))}]
        if {$next == $integ} break
        set f_next [dict get [dco::measure_code $band $next] f]
        if {abs($next - $integ) >= 4} { set lsb [expr {($f_next - $f) / ($next - $integ)}] }
        set integ $next
        set f $f_next
        if {abs($f - $f_hz) < abs([lindex $closest 1] - $f_hz)} { set closest [list $integ $f] }
    }
    return [dict create band $band integ [lindex $closest 0]]
}

# P GAIN
# One run at band and integ, with segments of segment (s) and buffer loads (sampler or loop,
# dco::loads when empty): kpen 127 with bbq low and high, then kpen 0, 1, 16 and 64 with bbq low
# and high, then kpen 127 again with bbq high and low. Each window's frequency is referred to the
# mean vr of the run through the table's slope, which removes what is left of the settling.
# Returns the figures of dco::kp_figures, the delay from bbq to the bit 6 half B gates (s), the
# mean vr (V) and the DCO supply current (A).
proc dco::kp_run {band integ {segment 1.0e-9} {loads {}}} {
    variable offset
    set settle 2e-9
    if {$loads eq ""} { set loads $dco::loads }
    set vdd [spice::env VDD]
    lassign [dco::predict $band $integ] vr
    if {$offset ne ""} { set vr [expr {$vr + $offset}] }
    set order {{127 0} {127 1} {0 0} {0 1} {1 0} {1 1} {16 0} {16 1} {64 0} {64 1} {127 1} {127 0}}
    set kpen {}
    set bbq {}
    set t 0.0
    set windows {}
    foreach item $order {
        lassign $item code level
        lappend kpen $t $code
        lappend bbq $t $level
        set start [expr {$t == 0.0 ? $settle : $t}]
        set t [expr {$start + $segment}]
        lappend windows [list $code $level [expr {$start + 0.15e-9}] $t]
    }
    set table [dco::simulate "kp_${band}_$integ" [dict create band $band integ $integ vr $vr \
        kpen $kpen bbq $bbq tstop $t tsave [expr {$settle - 0.1e-9}] loads $loads]]
    set vr_ref [dco::period_average $table v(xdco.vr) [expr {$vdd / 2.0}] $settle $t]
    set slope [dco::slope $vr_ref]
    foreach w $windows {
        lassign $w code level t0 t1
        set f [dco::frequency $table [expr {$vdd / 2.0}] $t0 $t1]
        set v [dco::period_average $table v(xdco.vr) [expr {$vdd / 2.0}] $t0 $t1]
        lappend measured [list $code $level [expr {$f - $slope * ($v - $vr_ref)}]]
    }
    set figures [dco::kp_figures $measured]
    foreach item $measured {
        puts stderr [format "kpen %3d bbq %d: %.6f GHz referred to vr %.5f V" {*}[lrange $item 0 1] \
            [expr {[lindex $item 2] / 1e9}] $vr_ref]
    }

    # bbq to the bit 6 half B gates, both edges of the first pair
    lassign [dco::slice $table v(bbq) $settle $t] times values
    set q_edges [measure::crossings $times $values [expr {$vdd / 2.0}] both]
    lassign [dco::slice $table v(xdco.xring.half_b6) $settle $t] times values
    set b_edges [measure::crossings $times $values [expr {$vdd / 2.0}] both]
    dict set figures switch_s [dco::follow_delay [lrange $q_edges 0 1] $b_edges]
    dict set figures vr $vr_ref
    dict set figures idco [dict get $table idco]
    return $figures
}

# Unit gain (ppm), mean shift (ppm) and kpen 127 mean (Hz) from window frequencies {kpen bbq f_hz}.
# Both kpen 127 pairs are averaged. The mean shift is the highest less the lowest of the codes'
# means of bbq 0 and 1, in ppm of the kpen 127 mean.
proc dco::kp_figures {measured} {
    foreach item $measured {
        if {[llength $item] != 3} { error "window '$item' is not {kpen bbq f}" }
        lassign $item code level f
        measure::check_numbers [list $f] "kpen $code bbq $level"
        if {$level ni {0 1}} { error "bbq level '$level' is not 0 or 1" }
        lappend freq($code,$level) $f
    }
    foreach key {127,0 127,1} {
        if {![info exists freq($key)]} { error "no kpen 127 window with bbq [lindex [split $key ,] 1]" }
    }
    set means {}
    foreach key [lsort [array names freq *,0]] {
        set code [lindex [split $key ,] 0]
        if {![info exists freq($code,1)]} { error "kpen $code has no bbq 1 window" }
        set f0 [expr {[tcl::mathop::+ {*}$freq($code,0)] / [llength $freq($code,0)]}]
        set f1 [expr {[tcl::mathop::+ {*}$freq($code,1)] / [llength $freq($code,1)]}]
        dict set means $code [expr {0.5 * ($f0 + $f1)}]
        if {$code == 127} {
            set low $f0
            set high $f1
        }
    }
    if {[dict size $means] < 2} { error "no kpen code besides 127" }
    set mean127 [dict get $means 127]
    set values [dict values $means]
    set shift [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $mean127 * 1e6}]
    set unit [expr {($low - $high) / $mean127 / 127.0 * 1e6}]
    return [dict create unit_ppm $unit shift_ppm $shift mean_hz $mean127]
}

# Longest time from each edge in from_edges to the first later edge in to_edges (s)
proc dco::follow_delay {from_edges to_edges} {
    if {[llength $from_edges] == 0} { error "no edges to follow" }
    measure::check_numbers $from_edges "leading edges"
    measure::check_numbers $to_edges "following edges"
    set delay {}
    foreach q $from_edges {
        set nearest {}
        foreach e $to_edges {
            if {$e > $q && ($nearest eq "" || $e < $nearest)} { set nearest $e }
        }
        if {$nearest eq ""} { error "no edge follows the edge at $q s" }
        if {$delay eq "" || $nearest - $q > $delay} { set delay [expr {$nearest - $q}] }
    }
    return $delay
}

# The P unit gain in ppm at band and integ, from dco::kp_run
proc dco::kp_unit_ppm {band integ} {
    return [dict get [dco::kp_run $band $integ] unit_ppm]
}

# COLD START
# Starts the DCO from kind alternating (ph_k = ph_k+4, vr preset) or cold (vr at zero with the
# bias disabled, enabled at 0.5 ns). Returns oscillates (1 or 0) and, for the alternating
# start, split, the largest difference of a latched pair over the first 20 ps (V).
proc dco::start {kind band integ} {
    variable offset
    set vdd [spice::env VDD]
    lassign [dco::predict $band $integ] vr
    if {$offset ne ""} { set vr [expr {$vr + $offset}] }
    switch -- $kind {
        alternating {
            set settings [dict create start alternating vr $vr tstop 4e-9]
        }
        cold {
            set settings [dict create start cold enable {0 0 0.5e-9 1} tstop 10e-9]
        }
        default { error "unknown start '$kind'" }
    }
    dict set settings band $band
    dict set settings integ $integ
    set tstop [dict get $settings tstop]
    set table [dco::simulate "start_$kind" $settings]
    set result [dict create oscillates [dco::oscillates $table [expr {$vdd / 2.0}] [expr {$tstop - 1.5e-9}] $tstop]]
    if {[dict exists $table split]} { dict set result split [dict get $table split] }
    return $result
}
