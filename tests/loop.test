package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib loop.tcl]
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

# STRAPS
test strap-lsb-first {a strap value is tied LSB first} -body {
    loop::strap 6 4
} -result {0 vdd vdd 0}

test strap-swapped {a different value gives its own ties} -body {
    loop::strap 3 4
} -result {vdd vdd 0 0}

test strap-too-wide {a value that does not fit fails} -body {
    loop::strap 16 4
} -returnCodes error -match glob -result {*does not fit 4 bits*}

test strap-garbled {a non-integer value fails} -body {
    loop::strap 1.5 4
} -returnCodes error -match glob -result {*does not fit*}

# BUS READ-BACK
test bus-msb-first {a bus is read MSB first at the sample before t} -body {
    set table [spice::read_table [file join $cases loop_bus.txt]]
    list [loop::bus_at $table {b2 b1 b0} 0.5e-9 0.7] \
        [loop::bus_at $table {b2 b1 b0} 1.5e-9 0.7] \
        [loop::bus_at $table {b0 b1 b2} 2.0e-9 0.7]
} -result {5 3 3}

test bus-outside {a time outside the run fails} -body {
    set table [spice::read_table [file join $cases loop_bus.txt]]
    loop::bus_at $table {b2 b1 b0} 3e-9 0.7
} -returnCodes error -match glob -result {*outside the run*}

test bus-missing-probe {a probe that was not written fails} -body {
    set table [spice::read_table [file join $cases loop_bus.txt]]
    loop::bus_at $table {b3 b1 b0} 1e-9 0.7
} -returnCodes error -match glob -result {*not known*}

# SUBCIRCUIT PORTS
test ports-continued {ports on continuation lines, in order} -body {
    loop::ports [file join $cases loop_ports.sp] wide
} -result {vdd vss in0 in1 out0 out1 out2}

test ports-first {the named subcircuit, not the first one} -body {
    loop::ports [file join $cases loop_ports.sp] inner
} -result {a b}

test ports-missing {a subcircuit that the file does not define} -body {
    loop::ports [file join $cases loop_ports.sp] outer
} -returnCodes error -match glob -result {*defines no subcircuit outer}

test connect-order {nets follow the port order, whatever the dict order} -body {
    loop::connect {a b c} {c n3 a n1 b n2}
} -result {n1 n2 n3}

test connect-optional {an optional net for a port that is not there is dropped} -body {
    list [loop::connect {a b} {a n1 b n2 rst 0} rst] [loop::connect {a rst b} {a n1 b n2 rst 0} rst]
} -result {{n1 n2} {n1 0 n2}}

test connect-unconnected {a port without a net fails} -body {
    loop::connect {a b c} {a n1 b n2}
} -returnCodes error -match glob -result {*no net for port c}

test connect-unknown {a net for a port that is not there fails unless optional} -body {
    loop::connect {a b} {a n1 b n2 rst 0}
} -returnCodes error -match glob -result {*has no port rst}

# DEVICE COUNT
test devices-known {BSIM-CMG instances only, top level and inside subcircuits, any case} -body {
    set fh [open [file join $cases loop_listing.txt]]
    set log [read $fh]
    close $fh
    loop::device_count $log
} -result 4

test devices-no-model {a listing without BSIM-CMG model cards fails} -body {
    set fh [open [file join $cases loop_listing_nomodel.txt]]
    set log [read $fh]
    close $fh
    loop::device_count $log
} -returnCodes error -match glob -result {*no BSIM-CMG model card}

test devices-no-listing {a log without a listing fails} -body {
    set fh [open [file join $cases spice_log_good.txt]]
    set log [read $fh]
    close $fh
    loop::device_count $log
} -returnCodes error -match glob -result {*no BSIM-CMG model card}

# DECK
# A deck written against stand-in header, netlist and logic library, read back for its
# pins, delays, vectors and presets.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sairo-loop-test-[pid]]
file mkdir $scratch
foreach name {header.sp netlist.sp} { close [open [file join $scratch $name] w] }
set env(SIGNOFF_VDD) 0.7
set env(SIGNOFF_HEADER) [file join $scratch header.sp]
set env(SIGNOFF_NETLIST) [file join $scratch netlist.sp]
proc spice::cosim_library {} { return /stand/in/sairo_cosim.so }

proc deck_text {} {
    set settings [dict create band 24 integ 154 kp 64 ki 64 mode 0 n 16 vr 0.43 \
        ref_edges {10e-12 15e-9} tstop 20e-9 listing 1]
    loop::write_deck $::scratch $settings
    set fh [open [file join $::scratch loop.sp]]
    set text [read $fh]
    close $fh
    return $text
}

test deck-drivers {every logic output that is a pin of sairo_top has a driver and a wire load} -body {
    set text [deck_text]
    set missing {}
    foreach pin [loop::ports [file join $root ip sairo_top.sp] sairo_top] {
        if {![regexp "\nXdrv_$pin vdd 0 logic_$pin $pin sairo_drv\n" $text]} continue
        if {![regexp "\nC$pin $pin 0 \\{cwire\\}\n" $text]} { lappend missing $pin }
    }
    list [regexp -all {\nXdrv_} $text] $missing
} -result {41 {}}

test deck-no-bare-pin {no bridge drives a pin of sairo_top directly} -body {
    set text [deck_text]
    regexp {\nAout \[[^]]*\] \[([^]]*)\]} $text -> analog
    set pins [loop::ports [file join $root ip sairo_top.sp] sairo_top]
    set bare {}
    foreach net $analog { if {$net in $pins} { lappend bare $net } }
    set bare
} -result {}

test deck-gates {the reference, bb and div reach the logic through input gates} -body {
    set text [deck_text]
    regexp {\nAin \[([^]]*)\]} $text -> analog
    list [lrange $analog 0 2] [lindex $analog 51] [lindex $analog 52] [llength $analog] \
        [regexp {\nXgate_div vdd 0 xtop.div gate_div sairo_drv\n} $text]
} -result {{gate_ref rstn gate_bb} gate_div vdd 53 1}

test deck-outputs {dout has 61 bits, with the word at the top} -body {
    set text [deck_text]
    regexp {\nAout \[[^]]*\] \[([^]]*)\]} $text -> analog
    list [llength $analog] [lrange $analog 49 53] [lindex $analog end]
} -result {61 {oki9 ogear logic_div_rst olock oword0} oword7}

test deck-delays {every XSPICE delay is set, the logic's at 30 ps} -body {
    set text [deck_text]
    list [regexp {adc_bridge\([^)]*rise_delay=1.37e-12 fall_delay=1.37e-12\)} $text] \
        [regexp {dac_bridge\([^)]*t_rise=20p t_fall=20p\)} $text] \
        [regexp {d_cosim\(simulation="/stand/in/sairo_cosim.so" delay=30e-12\)} $text]
} -result {1 1 1}

test deck-presets {every driver starts with its input low} -body {
    set text [deck_text]
    regexp {\n\.ic ([^\n]*)} $text -> ics
    list [regexp -all {v\(x(drv_[a-z0-9_]+|gate_[a-z]+|ref)\.mid\)=0.7} $ics] \
        [regexp -all {\nX(drv_[a-z0-9_]+|gate_[a-z]+|ref) } $text]
} -result {45 45}

test deck-listing {the expanded netlist is printed on request} -body {
    regexp {\nlisting e\n} [deck_text]
} -result 1

file delete -force $scratch

# STEP RUN TRACE
# A wrdata table as a dict: square waves from rise and fall times, each edge a 2 ps ramp, and
# buses that take each cycle's value 0.2 ns after its reference edge.
proc square {times rises falls} {
    set values {}
    foreach t $times {
        set v 0.0
        foreach r $rises f $falls {
            if {$f eq ""} { set f 1.0 }
            if {$t >= $r + 1e-12 && $t <= $f - 1e-12} { set v 0.7 }
            if {abs($t - $r) < 1e-12} { set v [expr {0.7 * ($t - $r + 1e-12) / 2e-12}] }
            if {abs($t - $f) < 1e-12} { set v [expr {0.7 * ($f + 1e-12 - $t) / 2e-12}] }
        }
        lappend values $v
    }
    return $values
}

proc trace_table {ref_rises div_rises bb_values buses} {
    set grid {0.0 16e-9}
    foreach t [concat $ref_rises $div_rises] {
        lappend grid [expr {$t - 1e-12}] $t [expr {$t + 1e-12}] [expr {$t + 2e-9 - 1e-12}] \
            [expr {$t + 2e-9}] [expr {$t + 2e-9 + 1e-12}] [expr {$t + 0.2e-9}] [expr {$t + 0.6e-9}] \
            [expr {$t + 3e-9}]
    }
    set times [lsort -real -unique $grid]
    set table [dict create time $times]
    dict set table v(ref) [square $times $ref_rises [lmap t $ref_rises { expr {$t + 2e-9} }]]
    dict set table v(xtop.div) [square $times $div_rises [lmap t $div_rises { expr {$t + 2e-9} }]]
    # Bus value of cycle k from its reference edge (the strap-loading edge is cycle -1)
    set starts [lrange $ref_rises 1 end]
    set bb {}
    foreach t $times {
        set k -1
        foreach r $starts { if {$t >= $r + 0.2e-9} { incr k } }
        lappend bb [expr {$k >= 0 && [lindex $bb_values $k] ? 0.7 : 0.0}]
        foreach {name msb values} $buses {
            set value [expr {$k >= 0 ? [lindex $values $k] : 0}]
            if {$msb eq ""} {
                dict lappend table v($name) [expr {$value ? 0.7 : 0.0}]
                continue
            }
            for {set i $msb} {$i >= 0} {incr i -1} {
                dict lappend table v($name$i) [expr {($value >> $i) & 1 ? 0.7 : 0.0}]
            }
        }
    }
    dict set table v(bb) $bb
    return $table
}

proc trace_case {{div_shift 0.0}} {
    set ref {0.01e-9 4e-9 8e-9 12e-9}
    set div [lmap t {3.99e-9 8.003e-9 12.0005e-9} { expr {$t + $div_shift} }]
    # ith holds 10 ones in cycle 0 and 11 in cycle 1, ibin 5 and 2: codes 165 and 178
    trace_table $ref $div {1 0 1} [list oword 7 {165 166 170} ith 14 {1023 2047 255} \
        ibin 3 {5 2 9} kpen 6 {127 64 3} oki 9 {64 512 1} ogear {} {1 0 0}]
}

test trace-known {edge differences keep their sign, the buses their cycle} -body {
    set trace [loop::trace [trace_case] 0.7]
    list [lmap e [dict get $trace errors] { expr {round($e * 1e13) / 10.0} }] \
        {*}[lmap name {bb word code kpen ki gear} { dict get $trace $name }]
} -result {{-10.0 3.0 0.5} {1 0 1} {165 166 170} {165 178 137} {127 64 3} {64 512 1} {1 0 0}}

test trace-lag {a divider 2 ps later adds 2 ps to every difference} -body {
    set trace [loop::trace [trace_case 2e-12] 0.7]
    lmap e [dict get $trace errors] { expr {round($e * 1e13) / 10.0} }
} -result {-8.0 5.0 2.5}

test trace-missing-probe {a table without the word fails} -body {
    loop::trace [dict remove [trace_case] v(oword3)] 0.7
} -returnCodes error -match glob -result {*oword3*}

test trace-write-read {a written trace reads back less the offset, in ps} -setup {
    set dir [makeDirectory loop_trace]
} -body {
    set path [file join $dir steps.txt]
    loop::write_trace $path [loop::trace [trace_case] 0.7] 1.5e-12
    set trace [loop::read_trace $path]
    list [dict get $trace cycle] [dict get $trace error_ps] [dict get $trace code]
} -cleanup {
    removeDirectory loop_trace
} -result {{0 1 2} {-11.500 1.500 -1.000} {165 178 137}}

test read_trace-known {columns by name} -body {
    set trace [loop::read_trace [file join $cases loop_steps_good.txt]]
    list [dict get $trace error_ps] [dict get $trace kpen]
} -result {{0.250 -3.100 0.800 -9.400 -7.600} {127 127 64 64 64}}

test read_trace-garbled {a garbled number fails} -body {
    loop::read_trace [file join $cases loop_steps_garbled.txt]
} -returnCodes error -match glob -result {*cycle 2: '0.8OO' is not a finite number}

test read_trace-gap {a missing cycle fails} -body {
    loop::read_trace [file join $cases loop_steps_gap.txt]
} -returnCodes error -match glob -result {*cycle 4 where 3 was due}

test read_trace-column {a trace without the gear fails} -body {
    loop::read_trace [file join $cases loop_steps_nogear.txt]
} -returnCodes error -match glob -result {*does not start with the line*}

test read_trace-missing {a missing trace fails} -body {
    loop::read_trace [file join $cases loop_steps_none.txt]
} -returnCodes error -match glob -result {*loop_steps_none.txt is missing}

# STEP AGREEMENT
test start-known {the state at the cycle before the step, the error in seconds} -body {
    set state [loop::start_state [loop::read_trace [file join $cases loop_steps_good.txt]] 2]
    list [expr {[dict get $state error_s] * 1e12}] {*}[lmap key {word code kp ki gear} { dict get $state $key }]
} -match near -result {0.8 165 166 64 64 0 1e-9}

test start-earlier {another cycle gives its own state} -body {
    set state [loop::start_state [loop::read_trace [file join $cases loop_steps_good.txt]] 1]
    list [expr {[dict get $state error_s] * 1e12}] [dict get $state word] [dict get $state kp] [dict get $state gear]
} -match near -result {-3.1 166 127 1 1e-9}

test start-no-cycle-after {a step after the last cycle fails} -body {
    loop::start_state [loop::read_trace [file join $cases loop_steps_good.txt]] 4
} -returnCodes error -match glob -result {*needs cycles up to 5, the trace has 5}

test share-known {1 ps at most of a 10 ps start is 10 %} -body {
    loop::step_share {0.8 -9.4 -7.6 -5.0} {0.8 -9.0 -7.1 -6.0} -9.4
} -match near -result {10.638 0.001}

test share-first {the worst difference at the first cycle} -body {
    loop::step_share {0.8 -9.4 -7.6 -5.0} {-1.2 -9.0 -7.1 -5.0} -9.4
} -match near -result {21.277 0.001}

test share-swapped {the sequences the other way give the same share} -body {
    loop::step_share {-1.2 -9.0 -7.1 -5.0} {0.8 -9.4 -7.6 -5.0} -9.4
} -match near -result {21.277 0.001}

test share-sign {a response of the wrong sign is far off} -body {
    loop::step_share {0.0 -10.0 -8.0} {0.0 10.0 8.0} -10.0
} -match near -result {200.0 0.001}

test share-length {sequences of unequal length fail} -body {
    loop::step_share {0.8 -9.4 -7.6} {0.8 -9.0} -9.4
} -returnCodes error -result {loop: 2 cycles to compare with 3}

test share-garbled {a garbled value fails} -body {
    loop::step_share {0.8 -9.4} {0.8 nan} -9.4
} -returnCodes error -match glob -result {compared sequence: 'nan' is not a finite number}

test share-zero {a start error of zero fails} -body {
    loop::step_share {0.8 -9.4} {0.8 -9.0} 0.0
} -returnCodes error -result {loop: a start error of zero gives no share}

test model-known {the model's errors from cycle 0, after its header} -body {
    set fh [open [file join $cases loop_model_good.txt]]
    set text [read $fh]
    close $fh
    loop::model_errors $text
} -result {0.800 -9.000 -7.000}

test model-short {a line without kp fails} -body {
    set fh [open [file join $cases loop_model_short.txt]]
    set text [read $fh]
    close $fh
    loop::model_errors $text
} -returnCodes error -match glob -result {loop: model line '1 -9.000 1 165' is not*}

test model-garbled {a garbled error fails} -body {
    set fh [open [file join $cases loop_model_garbled.txt]]
    set text [read $fh]
    close $fh
    loop::model_errors $text
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test model-gap {a missing cycle fails} -body {
    set fh [open [file join $cases loop_model_gap.txt]]
    set text [read $fh]
    close $fh
    loop::model_errors $text
} -returnCodes error -result {loop: model cycle 2 where 1 was due}

test model-empty {no output fails} -body {
    loop::model_errors ""
} -returnCodes error -result {loop: the model printed no cycle}

# JSON
test json-known {numbers, a string and a table} -body {
    loop::json {corner tt n 16 offset_s 1.65e-12 tuning {{23 3.9e9 4.0e9}}} corner tuning
} -result "{\n  \"corner\": \"tt\",\n  \"n\": 16,\n  \"offset_s\": 1.65e-12,\n  \"tuning\": \[\[23, 3.9e9, 4.0e9\]\]\n}\n"

test json-not-number {a value that is not a number fails} -body {
    loop::json {n sixteen}
} -returnCodes error -match glob -result {*'sixteen' is not a finite number}

test json-list {a list where one number is due fails} -body {
    loop::json {n {16 17}}
} -returnCodes error -match glob -result {*is not one number}

cleanupTests
