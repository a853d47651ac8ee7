source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loop.tcl]
source [file join [file dirname [info script]] beh.tcl]

namespace eval agree {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable model [file join $root model run.py]
    variable beh_cycles 20          ;# lock-run cycles that the behavioural loop follows at first
    variable start_tolerance 0.3e-12
    variable attempts 3             ;# behavioural runs after the one started beside the lock run
    variable gear_kpen 127
    variable log stderr             ;# channel of the per-cycle listings
}

# START FREQUENCY
# DCO frequency (Hz) at an integral code from two trim runs in hold, a list of {code f_hz},
# on the line through both. Both loops take their start from here.
proc agree::start_frequency {trims code} {
    if {[llength $trims] != 2} { error "agree: [llength $trims] trim runs, not two" }
    foreach row $trims {
        if {[llength $row] != 2} { error "agree: trim '$row' is not a code and a frequency" }
        measure::check_numbers $row "agree: trim"
    }
    measure::check_numbers [list $code] "agree: integral code"
    lassign $trims first second
    lassign $first code_a f_a
    lassign $second code_b f_b
    if {$code_a == $code_b} { error "agree: both trims are at code $code_a" }
    set lsb [expr {($f_b - $f_a) / double($code_b - $code_a)}]
    if {$lsb <= 0} { error "agree: the trims give an integral LSB of $lsb Hz, which does not raise the frequency" }
    return [expr {$f_a + ($code - $code_a) * $lsb}]
}

# JUDGED WINDOW
# Cycles judged from cycle 0: up to the cycle before the first change of bb. After it the
# edge sits within a P step or two of the detector's threshold, where one decision early or
# late moves the edge by two whole-bank steps.
proc agree::window {bb} {
    foreach b $bb {
        if {$b ni {0 1}} { error "agree: decision '$b' is not 0 or 1" }
    }
    set k 1
    foreach previous [lrange $bb 0 end-1] b [lrange $bb 1 end] {
        if {$b != $previous} break
        incr k
    }
    if {$k >= [llength $bb]} {
        error "agree: bb holds [lindex $bb 0] over all [llength $bb] cycles, so the slew does not end within the run"
    }
    if {$k < 3} { error "agree: bb changes at cycle $k, which leaves no slew to judge" }
    return $k
}

# Largest difference over the window (ps) as a share of the run's cycle 0 error, in percent
proc agree::share {reference other window} {
    measure::check_count $window "agree: judged cycles"
    foreach {name sequence} [list reference $reference compared $other] {
        if {[llength $sequence] < $window} {
            error "agree: the $name sequence has [llength $sequence] cycles of the $window judged"
        }
    }
    set reference [lrange $reference 0 $window-1]
    return [loop::step_share $reference [lrange $other 0 $window-1] [lindex $reference 0]]
}

# INPUTS
proc agree::check_inputs {inputs} {
    foreach key {blocks blocks_path straps trims start_err_s offset_s cycles target} {
        if {![dict exists $inputs $key]} { error "agree: the inputs have no $key" }
    }
    foreach key {band integ kp ki mode n skip} {
        if {![dict exists $inputs straps $key]} { error "agree: the straps have no $key" }
    }
    measure::check_numbers [list [dict get $inputs start_err_s] [dict get $inputs offset_s] \
        [dict get $inputs target]] "agree: start, offset and target"
    measure::check_count [dict get $inputs cycles] "agree: lock-run cycles"
}

# Cycle 0 of a lock trace: edge difference less the offset (s), the decision of the
# strap-loading edge and the divider's falls since the reset release
proc agree::trace_start {trace} {
    foreach column {error_ps bb_in falls} {
        if {![dict exists $trace $column]} { error "agree: the trace has no $column column" }
    }
    return [dict create error_s [expr {[lindex [dict get $trace error_ps] 0] * 1e-12}] \
        decision [lindex [dict get $trace bb_in] 0] falls [lindex [dict get $trace falls] 0]]
}

# MODEL
# Start of model/run.py step from reset on the run's straps, with the strap-loading
# decision and the falls before cycle 0 replayed. No state of the run is checked.
proc agree::model_start {inputs start cycles} {
    set straps [dict get $inputs straps]
    set integ [dict get $straps integ]
    set values [dict create error_s [dict get $start error_s] \
        freq_error_hz [expr {[agree::start_frequency [dict get $inputs trims] $integ] - [dict get $inputs target]}] \
        freq_code $integ step_s 0.0 step_after 0 cycles $cycles band [dict get $straps band]]
    foreach key {band integ kp ki mode n skip} {
        dict set values strap_$key [dict get $straps $key]
    }
    dict set values replay [list [list [dict get $start decision] [dict get $start falls]]]
    return $values
}

# Model lines "cycle error_ps bb word kp" back as lists of errors (ps) and words
proc agree::model_lines {text cycles} {
    set errors {}
    set words {}
    foreach line [split [string trim $text] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5} { error "agree: model line '$line' is not 'cycle error_ps bb word kp'" }
        measure::check_numbers $values "agree: model line '$line'"
        if {[lindex $values 0] != [llength $errors]} {
            error "agree: model cycle [lindex $values 0] where [llength $errors] was due"
        }
        lappend errors [lindex $values 1]
        lappend words [lindex $values 3]
    }
    if {[llength $errors] < $cycles} { error "agree: the model printed [llength $errors] cycles for $cycles" }
    return [list $errors $words]
}

# Model from the run's start through the judged window. entry is the model's run.py.
proc agree::model_compare {dir inputs trace window {entry {}}} {
    variable model
    if {$entry eq ""} { set entry $model }
    if {![file readable $entry]} { error "agree: the model's entry point $entry is missing" }
    file mkdir $dir
    set start_path [file join $dir model_start.json]
    set fh [open $start_path w]
    puts -nonewline $fh [loop::json [agree::model_start $inputs [agree::trace_start $trace] $window] {} replay]
    close $fh
    set log [file join $dir model.err]
    if {[catch {exec python3 $entry step [dict get $inputs blocks_path] $start_path 2> $log} text]} {
        set fh [open $log]
        set message [string trim [read $fh]]
        close $fh
        error "agree: the model failed: [expr {$message eq "" ? $text : $message}]"
    }
    lassign [agree::model_lines $text $window] errors words
    set reference [dict get $trace error_ps]
    return [dict create model_step_err_pct [agree::share $reference $errors $window] \
        integ_last_judged_model [lindex $words $window-1] model_errors [lrange $errors 0 $window-1]]
}

# BEHAVIOURAL LOOP
# Reference lag for the first behavioural run, from the deck's first divider edge (start_ps
# after the reference and 3.5 ps of probe chain) and one cycle at the strap code with the
# whole P bank on the strap-loading decision
proc agree::first_lag {inputs f_code decision aim_s} {
    variable gear_kpen
    set blocks [dict get $inputs blocks]
    set period [expr {1.0 / [dict get $blocks fref_hz]}]
    set move [expr {(2 * $decision - 1) * $gear_kpen * [dict get $blocks p_unit_s]}]
    set first [expr {50e-12 + 3.5e-12 + [dict get $inputs straps n] / $f_code - $period + $move}]
    return [expr {$first - $aim_s}]
}

proc agree::beh_start {dir inputs decision lag cycles} {
    set fit [beh::fit [dict get $inputs blocks]]
    set f_code [agree::start_frequency [dict get $inputs trims] [dict get $inputs straps integ]]
    set run [beh::start $dir [beh::lock_options $fit [dict get $inputs straps] $f_code $decision $cycles $lag]]
    return [dict merge $run [dict create lag_s $lag decision $decision]]
}

# Behavioural runs until one starts from the run's strap-loading decision, within
# start_tolerance of the run's cycle 0, and covers the window. run is the one started beside
# the lock run, or empty.
proc agree::beh_compare {dir inputs trace window run} {
    variable start_tolerance
    variable attempts
    variable beh_cycles
    set start [agree::trace_start $trace]
    set offset [dict get $inputs offset_s]
    set aim [expr {[dict get $start error_s] + $offset}]
    set decision [dict get $start decision]
    set word0 [lindex [dict get $trace word] 0]
    set f_code [agree::start_frequency [dict get $inputs trims] [dict get $inputs straps integ]]
    set cycles [expr {max($window, min($beh_cycles, [dict get $inputs cycles]))}]
    set lag [agree::first_lag $inputs $f_code $decision $aim]
    set cpu 0.0
    set runs 0
    set notes {}
    while 1 {
        if {$run eq ""} {
            if {$runs > $attempts} {
                error "agree: no behavioural run met the run's start in $runs runs ([join $notes {; }])"
            }
            set run [agree::beh_start [file join $dir beh[expr {$runs + 1}]] $inputs $decision $lag $cycles]
        }
        incr runs
        set result [beh::collect $run]
        set run {}
        set cpu [expr {$cpu + [dict get $result cpu_s]}]
        if {[dict get $result decision] != $decision} {
            lappend notes "strap-loading decision [dict get $result decision], the run's $decision"
            continue
        }
        set word [lindex [dict get $result word_trace] 1]
        if {$word != $word0} {
            error "agree: the behavioural loop's word at cycle 0 is $word, the run's $word0"
        }
        set first [lindex [dict get $result errors] 1]
        set covered [expr {[dict get $result cycles] - 1}]
        if {abs($first - $aim) <= $start_tolerance && $covered >= $window} break
        lappend notes [format "cycle 0 at %.3f ps, %d cycles" [expr {($first - $offset) * 1e12}] $covered]
        set lag [beh::relag [dict get $result lag_s] $first $aim]
        set cycles [expr {max($cycles, $window)}]
    }
    set errors [lmap e [lrange [dict get $result errors] 1 end] { expr {($e - $offset) * 1e12} }]
    return [dict create beh_step_err_pct [agree::share [dict get $trace error_ps] $errors $window] \
        integ_last_judged_beh [lindex [dict get $result word_trace] $window] beh_cpu_s $cpu \
        beh_runs $runs beh_errors [lrange $errors 0 $window-1]]
}

# LAUNCH AND FINISH
# Called just before the lock run starts. The behavioural loop starts beside it from the
# planned start and a strap-loading decision of 1, and agree::finish reruns it when the run
# started otherwise. Nothing fails here: a comparison that cannot start is left out in finish.
proc agree::launch {dir inputs} {
    set dir [file join [file normalize $dir] agree]
    file mkdir $dir
    set handle [dict create dir $dir inputs $inputs run {} missed {} beh_missed {}]
    if {[catch {
        agree::check_inputs $inputs
        agree::write_inputs [file join $dir inputs.txt] $inputs
    } message]} {
        dict set handle missed [list "behavioural loop: $message" "model: $message"]
        return $handle
    }
    if {[catch {
        beh::fit [dict get $inputs blocks]
        set f_code [agree::start_frequency [dict get $inputs trims] [dict get $inputs straps integ]]
        set aim [expr {[dict get $inputs start_err_s] + [dict get $inputs offset_s]}]
        set cycles [expr {min($agree::beh_cycles, [dict get $inputs cycles])}]
        dict set handle run [agree::beh_start [file join $dir beh0] $inputs 1 \
            [agree::first_lag $inputs $f_code 1 $aim] $cycles]
    } message]} {
        dict set handle beh_missed "behavioural loop: $message"
    }
    return $handle
}

# Called after the lock run with its trace. Returns the figures, and under missed a message
# for each comparison that could not finish, whose figure is then left out.
proc agree::finish {handle trace_path} {
    set dir [dict get $handle dir]
    set inputs [dict get $handle inputs]
    set run [dict get $handle run]
    set result [dict create]
    set missed [dict get $handle missed]
    if {[llength $missed]} {
        if {$run ne ""} { catch {spice::finish [dict get $run handle]} }
        dict set result missed $missed
        return $result
    }
    if {[catch {
        set trace [loop::read_trace $trace_path]
        set window [agree::window [dict get $trace bb]]
    } message]} {
        catch {spice::finish [dict get $run handle]}
        dict set result missed [list "behavioural loop: $message" "model: $message"]
        return $result
    }
    dict set result agree_cycles $window
    dict set result integ_last_judged_tr [lindex [dict get $trace word] $window-1]

    if {[dict exists $handle beh_missed] && [dict get $handle beh_missed] ne ""} {
        lappend missed [dict get $handle beh_missed]
    } elseif {[catch {agree::beh_compare $dir $inputs $trace $window $run} figures]} {
        # A comparison that stopped before it took the background run still waits for it.
        if {$run ne ""} { catch {spice::finish [dict get $run handle]} }
        lappend missed "behavioural loop: $figures"
    } else {
        set result [dict merge $result [dict remove $figures beh_errors]]
        dict set result beh_step_err_pct [format %.2f [dict get $figures beh_step_err_pct]]
        dict set result beh_cpu_s [format %.2f [dict get $figures beh_cpu_s]]
        puts $agree::log "behavioural loop, cycles 0 to [expr {$window - 1}] (ps): [join [lmap e [dict get $figures beh_errors] {format %.3f $e}]]"
    }
    if {[catch {agree::model_compare $dir $inputs $trace $window} figures]} {
        lappend missed "model: $figures"
    } else {
        set result [dict merge $result [dict remove $figures model_errors]]
        dict set result model_step_err_pct [format %.2f [dict get $figures model_step_err_pct]]
        puts $agree::log "model, cycles 0 to [expr {$window - 1}] (ps): [join [dict get $figures model_errors]]"
    }
    puts $agree::log "transistors, cycles 0 to [expr {$window - 1}] (ps): [join [lrange [dict get $trace error_ps] 0 $window-1]]"
    dict set result missed $missed
    return $result
}

# The inputs as a Tcl dict, so a comparison can be made again on a bench folder
proc agree::write_inputs {path inputs} {
    set fh [open $path w]
    puts $fh [dict remove $inputs blocks]
    close $fh
}

proc agree::read_inputs {path} {
    if {![file readable $path]} { error "agree: $path is missing" }
    set fh [open $path]
    set inputs [string trim [read $fh]]
    close $fh
    if {[catch {dict size $inputs}]} { error "agree: $path does not hold a dict" }
    package require json
    set path [dict get $inputs blocks_path]
    if {![file readable $path]} { error "agree: $path is missing" }
    set fh [open $path]
    dict set inputs blocks [json::json2dict [read $fh]]
    close $fh
    agree::check_inputs $inputs
    return $inputs
}
