package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file dirname [info script]]]
while {![file exists [file join $root tb lib agree.tcl]]} {
    if {[file dirname $root] eq $root} { error "no tb/lib/agree.tcl above [info script]" }
    set root [file dirname $root]
}
source [file join $root tb lib agree.tcl]
# The per-cycle listings would read as a test file that exited with errors.
set agree::log [open /dev/null w]
set cases [file join $root tests cases]

proc near {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $values] != [llength $actual]} { return 0 }
    foreach v $values a $actual {
        if {![string is double -strict $a] || abs($a - $v) > $tolerance} { return 0 }
    }
    return 1
}
customMatch near near

# START FREQUENCY
test start-known {a code between the trims and one beyond them, on the line through both} -body {
    list [agree::start_frequency {{128 4.000e9} {134 4.003e9}} 131] \
        [agree::start_frequency {{128 4.000e9} {134 4.003e9}} 140] \
        [agree::start_frequency {{128 4.000e9} {134 4.003e9}} 131.5]
} -match near -result {4.0015e9 4.006e9 4.00175e9 1e-3}

test start-order {the trims in either order give the same frequency} -body {
    expr {[agree::start_frequency {{134 4.003e9} {128 4.000e9}} 120]
        == [agree::start_frequency {{128 4.000e9} {134 4.003e9}} 120]}
} -result 1

test start-one-code {two trims at one code give no slope} -body {
    agree::start_frequency {{128 4.000e9} {128 4.001e9}} 130
} -returnCodes error -result {agree: both trims are at code 128}

test start-falling {trims that fall with the code fail} -body {
    agree::start_frequency {{128 4.003e9} {134 4.000e9}} 130
} -returnCodes error -match glob -result {*does not raise the frequency}

test start-count {one trim is not enough} -body {
    agree::start_frequency {{128 4.000e9}} 130
} -returnCodes error -result {agree: 1 trim runs, not two}

test start-garbled {a garbled trim fails} -body {
    agree::start_frequency {{128 4.000e9} {134 4.003GHz}} 130
} -returnCodes error -match glob -result {*'4.003GHz' is not a finite number}

# WINDOW
test window-known {judged up to the cycle before the first change of bb} -body {
    list [agree::window {1 1 1 1 0 0 1}] [agree::window {0 0 0 1 1 0}]
} -result {4 3}

test window-later-changes {changes after the first one do not move the window} -body {
    list [agree::window {1 1 1 0 1 0 1 0}] [agree::window {1 1 1 0 0 0 0 0}]
} -result {3 3}

test window-no-change {a run whose bb never changes fails} -body {
    agree::window {1 1 1 1 1}
} -returnCodes error -match glob -result {*holds 1 over all 5 cycles*}

test window-early {a change at cycle 1 leaves nothing to judge} -body {
    agree::window {1 0 0 0}
} -returnCodes error -match glob -result {*changes at cycle 1*}

test window-garbled {a decision other than 0 or 1 fails} -body {
    agree::window {1 1 x 0}
} -returnCodes error -result {agree: decision 'x' is not 0 or 1}

# SHARE
test share-known {2 ps at cycle 2 of a 36 ps start, cycles past the window not read} -body {
    agree::share {-36 -30 -20 -5 3} {-36 -31 -22 -5 9} 4
} -match near -result {5.5556 1e-4}

test share-orders {the worst difference is found in either position and either order} -body {
    list [agree::share {-36 -30 -20 -5} {-36 -27 -20 -6} 4] [agree::share {-36 -27 -20 -6} {-36 -30 -20 -5} 4] \
        [agree::share {-36 -30 -20 -5} {-36 -29 -20 -8} 4]
} -match near -result {8.3333 8.3333 8.3333 1e-4}

test share-start-sign {a positive start gives the same share} -body {
    agree::share {36 30 20 5} {36 31 22 5} 4
} -match near -result {5.5556 1e-4}

test share-short {a sequence shorter than the window fails} -body {
    agree::share {-36 -30 -20 -5} {-36 -31} 4
} -returnCodes error -match glob -result {*compared sequence has 2 cycles of the 4 judged}

test share-garbled {a garbled value in the window fails} -body {
    agree::share {-36 -30 -20 -5} {-36 nan -22 -5} 4
} -returnCodes error -match glob -result {*not a finite number*}

# MODEL OUTPUT
test model-lines {errors and words, one line a cycle} -body {
    agree::model_lines "0 -36.000 1 133 127\n1 -34.1 1 132 127\n2 -32.2 1 131 127\n" 3
} -result {{-36.000 -34.1 -32.2} {133 132 131}}

test model-lines-short {fewer cycles than judged fail} -body {
    agree::model_lines "0 -36.000 1 133 127\n1 -34.1 1 132 127\n" 3
} -returnCodes error -result {agree: the model printed 2 cycles for 3}

test model-lines-gap {a missing cycle fails} -body {
    agree::model_lines "0 -36.000 1 133 127\n2 -32.2 1 131 127\n" 2
} -returnCodes error -result {agree: model cycle 2 where 1 was due}

test model-lines-garbled {a garbled line fails} -body {
    agree::model_lines "0 -36.000 1 133 127\n1 -34.1 one 132 127\n" 2
} -returnCodes error -match glob -result {*'one' is not a finite number}

# MODEL START
set trims {{128 3999990000.0} {134 4002930000.0}}
set inputs [dict create blocks {} blocks_path [file join $cases model_stub_blocks_tt.json] \
    straps {band 32 integ 134 kp 64 ki 64 mode 0 n 16 skip 1} trims $trims start_err_s -36e-12 \
    offset_s 1.65e-12 cycles 24 target 4e9]
set made [loop::read_trace [file join $cases agree_lock_trace_model.txt]]

test model-start-known {from reset on the straps, the frequency at the strap code, cycle 0 replayed} -body {
    set start [agree::model_start $inputs [agree::trace_start $made] 10]
    list [expr {[dict get $start error_s] * 1e12}] [dict get $start freq_error_hz] [dict get $start freq_code] \
        [dict get $start strap_integ] [dict get $start strap_skip] [dict get $start cycles] \
        [dict get $start step_s] [dict get $start replay]
} -result {-36.0 2930000.0 134 134 1 10 0.0 {{1 4}}}

test model-start-later {nothing after cycle 0 enters the start} -body {
    set later [dict replace $made error_ps [lreplace [dict get $made error_ps] 1 end] bb_in {1} falls {4}]
    expr {[agree::model_start $inputs [agree::trace_start $later] 10]
        eq [agree::model_start $inputs [agree::trace_start $made] 10]}
} -result 1

test trace-start-missing {a trace without bb_in fails} -body {
    agree::trace_start [dict remove $made bb_in]
} -returnCodes error -result {agree: the trace has no bb_in column}

# MODEL AGAINST A RECORDED LOCK TRACE
# The deliberate test bugs are applied to a copy of model/, never to the product.
proc patched_model {name} {
    set copy [makeDirectory agree_model_$name]
    file delete -force [file join $copy model]
    file copy [file join $::root model] [file join $copy model]
    exec patch --quiet --forward -p1 -d $copy -i [file join $::cases agree_bug_$name.patch]
    return [file join $copy model run.py]
}

proc model_share {inputs trace {entry {}}} {
    set dir [makeDirectory agree_model_run]
    set window [agree::window [dict get $trace bb]]
    set result [agree::model_compare $dir $inputs $trace $window $entry]
    removeDirectory agree_model_run
    return [list $window [dict get $result model_step_err_pct] [dict get $result integ_last_judged_model]]
}

test made-model {the model meets the trace it made with a 4 % larger P unit and 0.1 MHz slower} -body {
    model_share $inputs $made
} -match near -result {10 6.314 124 0.001}

test made-integral-sign {the model with its integral sign reversed fails the 20 % limit} -body {
    lassign [model_share $inputs $made [patched_model integral_sign]] window share
    expr {$share > 20.0 ? "over" : $share}
} -cleanup {
    removeDirectory agree_model_integral_sign
} -result over

test made-gear-step {the model with the gear's integral step doubled fails the 20 % limit} -body {
    lassign [model_share $inputs $made [patched_model gear_step]] window share
    expr {$share > 20.0 ? "over" : $share}
} -cleanup {
    removeDirectory agree_model_gear_step
} -result over

# The tt lock run of the loop bench (schematic), its block measurements and its settled trims
set tt_inputs [dict create blocks {} blocks_path [file join $cases agree_blocks_tt.json] \
    straps {band 24 integ 171 kp 64 ki 64 mode 0 n 16 skip 1} \
    trims {{157 3996022845.406296} {163 3998848051.935547}} start_err_s -36e-12 \
    offset_s 1.4567625852489395e-12 cycles 42 target 4e9]
set tt_trace [loop::read_trace [file join $cases agree_lock_trace_tt.txt]]

test tt-model {the model meets the tt lock run over cycles 0 to 10} -body {
    model_share $tt_inputs $tt_trace
} -match near -result {11 3.75 160 0.01}

test tt-integral-sign {on the tt lock run, the integral sign reversed fails the 20 % limit} -body {
    lassign [model_share $tt_inputs $tt_trace [patched_model integral_sign]] window share word
    list [expr {$share > 20.0 ? "over" : $share}] $word
} -cleanup {
    removeDirectory agree_model_integral_sign
} -result {over 182}

test tt-gear-step {on the tt lock run, the gear's integral step doubled fails the 20 % limit} -body {
    lassign [model_share $tt_inputs $tt_trace [patched_model gear_step]] window share word
    list [expr {$share > 20.0 ? "over" : $share}] $word
} -cleanup {
    removeDirectory agree_model_gear_step
} -result {over 157}

# The ff lock run of the loop bench (schematic), whose trims had not settled
set ff_inputs [dict create blocks {} blocks_path [file join $cases agree_blocks_ff.json] \
    straps {band 22 integ 153 kp 64 ki 64 mode 0 n 16 skip 1} \
    trims {{141 3996854821.3908973} {147 4000208996.3171773}} start_err_s -36e-12 \
    offset_s 1.9423245658468236e-12 cycles 44 target 4e9]
set ff_trace [loop::read_trace [file join $cases agree_lock_trace_ff.txt]]

test ff-model {the model meets the ff lock run over cycles 0 to 6} -body {
    model_share $ff_inputs $ff_trace
} -match near -result {7 10.44 146 0.01}

test ff-bugs {on the ff lock run, both deliberate bugs fail the 20 % limit} -body {
    set shares {}
    foreach name {integral_sign gear_step} {
        lappend shares [expr {[lindex [model_share $ff_inputs $ff_trace [patched_model $name]] 1] > 20.0}]
        removeDirectory agree_model_$name
    }
    set shares
} -result {1 1}

test model-missing-entry {a missing model fails} -body {
    agree::model_compare [makeDirectory agree_none] $inputs $made 10 /nowhere/run.py
} -cleanup {
    removeDirectory agree_none
} -returnCodes error -match glob -result {*entry point /nowhere/run.py is missing}

test model-fails {a model that stops gives its message} -body {
    set broken [dict replace $inputs blocks_path [file join $cases model_blocks_garbled.json]]
    agree::model_compare [makeDirectory agree_broken] $broken $made 10
} -cleanup {
    removeDirectory agree_broken
} -returnCodes error -match glob -result {agree: the model failed: model: *}

# LAUNCH AND FINISH
test launch-missing {inputs without trims leave both figures out, and nothing is started} -body {
    set handle [agree::launch [makeDirectory agree_launch] [dict remove $inputs trims]]
    list [dict get $handle run] [agree::finish $handle /nowhere/trace.txt]
} -cleanup {
    removeDirectory agree_launch
} -result {{} {missed {{behavioural loop: agree: the inputs have no trims} {model: agree: the inputs have no trims}}}}

test finish-no-trace {a missing trace leaves both figures out} -body {
    set handle [dict create dir [makeDirectory agree_finish] inputs $inputs run {} missed {}]
    set result [agree::finish $handle /nowhere/trace.txt]
    list [dict keys $result] [llength [dict get $result missed]]
} -cleanup {
    removeDirectory agree_finish
} -result {missed 2}

test finish-no-change {a trace whose bb never changes leaves both figures out} -body {
    set path [makeFile "cycle error_ps bb word code kpen ki gear bb_in falls\n0 -36 1 133 133 127 64 1 1 4\n1 -34 1 132 133 127 64 1 1 1\n" agree_flat.txt]
    set handle [dict create dir [makeDirectory agree_finish] inputs $inputs run {} missed {}]
    dict get [agree::finish $handle $path] missed
} -cleanup {
    removeDirectory agree_finish
    removeFile agree_flat.txt
} -match glob -result {{behavioural loop: agree: bb holds 1 over all 2 cycles*} {model: *}}

test launch-beh-fails {a behavioural loop that cannot start leaves the model's figure} -body {
    set handle [agree::launch [makeDirectory agree_launch] [dict replace $tt_inputs blocks {fref_hz 250e6}]]
    set result [agree::finish $handle [file join $cases agree_lock_trace_tt.txt]]
    list [dict get $handle run] [dict get $result agree_cycles] [dict get $result model_step_err_pct] \
        [dict get $result missed]
} -cleanup {
    removeDirectory agree_launch
} -result {{} 11 3.75 {{behavioural loop: beh: block measurement f_target_hz is missing}}}

# BEHAVIOURAL START
test first-lag {the first lag puts the deck's cycle 0 at the aim from the strap code and P bank} -body {
    set blocks {fref_hz 250e6 p_unit_s 0.032e-12}
    set lag_early [agree::first_lag [dict replace $inputs blocks $blocks] 4.0e9 1 -34.35e-12]
    set lag_late [agree::first_lag [dict replace $inputs blocks $blocks] 4.0e9 0 -34.35e-12]
    list [expr {$lag_early * 1e12}] [expr {($lag_early - $lag_late) * 1e12}]
} -match near -result {91.914 8.128 1e-6}

cleanupTests
