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
test strap-fits {a value that fits its width passes unchanged} -body {
    list [loop::check_strap band 63 6] [loop::check_strap mode 0 2]
} -result {63 0}

test strap-too-wide {a value that does not fit fails} -body {
    loop::check_strap band 64 6
} -returnCodes error -match glob -result {*band value '64' does not fit 6 bits*}

test strap-negative {a negative value fails} -body {
    loop::check_strap ki -1 10
} -returnCodes error -match glob -result {*does not fit*}

test strap-garbled {a non-integer value fails} -body {
    loop::check_strap kp 1.5 7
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
# The plain deck, read with its continuation lines joined, and the files that write_deck puts
# beside it, written against stand-in header, netlist and logic library.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sairo-loop-test-[pid]]
file mkdir $scratch
foreach name {header.sp netlist.sp} { close [open [file join $scratch $name] w] }
set env(SIGNOFF_VDD) 0.7
set env(SIGNOFF_HEADER) [file join $scratch header.sp]
set env(SIGNOFF_NETLIST) [file join $scratch netlist.sp]
proc spice::cosim_library {} { return /stand/in/sairo_cosim.so }

proc joined {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [string map {"\n+" ""} "\n$text"]
}

proc deck_text {} { return [joined $loop::deck] }

set settings [dict create band 24 integ 171 kp 64 ki 300 mode 2 n 13 vr 0.43 vbp 0.35 \
    ref_edges {10e-12 15e-9} tstop 20e-9]

proc run_file {name {changes {}}} {
    loop::write_deck $::scratch [dict merge $::settings $changes]
    return [joined [file join $::scratch $name]]
}

# Run values from setup.inc as a dict
proc run_params {{changes {}}} {
    set params [dict create]
    foreach {-> name value} [regexp -all -inline {\n\.param (\w+)=(\S+)} [run_file setup.inc $changes]] {
        dict set params $name $value
    }
    return $params
}

# A vector of an A device: 0 for its first, 1 for its second
proc vector {text device index} {
    regexp "\n$device \\\[(\[^\]\]*)\\\] \\\[(\[^\]\]*)\\\]" $text -> first second
    return [lindex [list $first $second] $index]
}

test deck-top-ports {sairo_top gets a net of its own name on every port, in order} -body {
    regexp {\nXtop vdd 0 ([^\n]*) sairo_top\n} [deck_text] -> nets
    set ports [loop::ports [file join $root ip sairo_top.sp] sairo_top]
    expr {[concat vdd 0 $nets] eq [concat vdd 0 [lrange $ports 2 end]]}
} -result 1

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
    set pins [loop::ports [file join $root ip sairo_top.sp] sairo_top]
    set bare {}
    foreach net [vector [deck_text] Aout 1] { if {$net in $pins} { lappend bare $net } }
    set bare
} -result {}

test deck-gates {the reference, bb and div reach the logic through input gates} -body {
    set text [deck_text]
    set analog [vector $text Ain 0]
    list [lrange $analog 0 2] [lindex $analog 51] [lindex $analog 52] [llength $analog] \
        [regexp {\nXgate_div vdd 0 divclk gate_div sairo_drv\n} $text]
} -result {{gate_ref rstn gate_bb} gate_div sskip 53 1}

test deck-logic-inputs {every logic input comes from a pin of sairo_top or a bench source, never from inside the top} -body {
    set text [deck_text]
    set pins [loop::ports [file join $root ip sairo_top.sp] sairo_top]
    set unsourced {}
    foreach net [vector $text Ain 0] {
        set source $net
        regexp "\nXgate_\\w+ vdd 0 (\\S+) $net sairo_drv\n" $text -> source
        if {$source in $pins || [regexp {^(rstn|s(band|integ|kp|ki|mode|n)\d|sskip)$} $source]} continue
        lappend unsourced $net:$source
    }
    set unsourced
} -result {}

test deck-logic-order {d_cosim takes both vectors MSB first, the bridges LSB first} -body {
    set text [deck_text]
    list [expr {[vector $text Alogic 0] eq [lreverse [vector $text Ain 1]]}] \
        [expr {[vector $text Alogic 1] eq [lreverse [vector $text Aout 0]]}]
} -result {1 1}

test deck-outputs {dout has 61 bits, with the word at the top} -body {
    set analog [vector [deck_text] Aout 1]
    list [llength $analog] [lrange $analog 49 53] [lindex $analog end]
} -result {61 {oki9 ogear logic_div_rst olock oword0} oword7}

# Strap values that the Ain vector hands the logic, from the strap sources' expressions
# evaluated at the run's values. strap_skip comes after the divider's gate.
proc strap_values {params} {
    set text [deck_text]
    set analog [vector $text Ain 0]
    set values {}
    set k 13
    foreach {name width} {band 6 integ 8 kp 7 ki 10 mode 2 n 5 skip 1} {
        if {$name eq "skip"} { set k 52 }
        set value 0
        for {set bit 0} {$bit < $width} {incr bit} {
            set net [lindex $analog $k]
            if {![regexp "\nV\\S+ $net 0 \\{(\[^\}\]*)\\}\n" $text -> expression]} { error "no source on $net" }
            set expression [regsub -all {\m[a-z_]\w*\M(?!\()} $expression {[dict get $params &]}]
            set level [expr [subst $expression]]
            if {$level != 0.0 && $level != 0.7} { error "$net at $level V" }
            incr value [expr {$level > 0.35 ? 1 << $bit : 0}]
            incr k
        }
        lappend values $name $value
    }
    return $values
}

test deck-straps {each strap reaches the logic LSB first at its own value} -body {
    strap_values [dict merge [run_params] {vdd 0.7}]
} -result {band 24 integ 171 kp 64 ki 300 mode 2 n 13 skip 1}

test deck-straps-other {other values give their own bits} -body {
    strap_values [dict merge [run_params {band 37 integ 1 kp 127 ki 2 mode 1 n 16}] {vdd 0.7}]
} -result {band 37 integ 1 kp 127 ki 2 mode 1 n 16 skip 1}

test deck-params {every parameter the deck uses comes from the run or the corner's header} -body {
    set used {}
    foreach {-> expression} [regexp -all -inline {\{([^\}]*)\}} [deck_text]] {
        foreach name [regexp -all -inline {\m[A-Za-z_]\w*\M(?!\()} $expression] {
            if {$name ni $used} { lappend used $name }
        }
    }
    set given [concat [dict keys [run_params]] vdd cwire]
    lmap name $used { if {$name in $given} continue; set name }
} -result {}

test deck-run-values {presets, reset release 1 ns after the strap edge, step and stop} -body {
    dict values [dict filter [run_params] key vr vbp reset_time tstep tstop]
} -match near -result {0.43 0.35 1.01e-9 2.5e-12 20e-9 1e-15}

test deck-lanes {lane 0 clocks a whole sampler, every other lane the clock input alone} -body {
    set text [deck_text]
    set loads {}
    for {set k 0} {$k < 8} {incr k} {
        lappend loads [llength [regexp -all -inline "\nXsa0 vdd 0 lane$k \[^\n\]* sairo_sa\n" $text]] \
            [llength [regexp -all -inline "\nXsa$k vdd 0 lane$k lane_clock\n" $text]]
    }
    set loads
} -result {1 0 0 1 0 1 0 1 0 1 0 1 0 1 0 1}

test deck-sampler-data {the lane 0 sampler's data pins are held apart through 200 ohm} -body {
    set text [deck_text]
    regexp {\nXsa0 vdd 0 lane0 (\S+) (\S+) } $text -> inp inn
    list [regexp "\nR\\S+ (\\S+) $inp 200\n" $text -> high] [regexp "\nV\\S+ $high 0 \\{vdd\\}\n" $text] \
        [regexp "\nR\\S+ (\\S+) $inn 200\n" $text -> low] [regexp "\nV\\S+ $low 0 0\n" $text]
} -result {1 1 1 1}

test deck-delays {every XSPICE delay is set, the logic's at 30 ps} -body {
    set text [deck_text]
    list [regexp {adc_bridge\([^)]*rise_delay=1.37e-12 fall_delay=1.37e-12\)} $text] \
        [regexp {dac_bridge\([^)]*t_rise=20p t_fall=20p\)} $text] \
        [regexp {\n\.model logic d_cosim\(simulation="/stand/in/sairo_cosim.so" delay=30e-12\)\n} [run_file logic.inc]]
} -result {1 1 1}

test deck-presets {every driver starts with its input low} -body {
    set text [deck_text]
    regexp {\n\.ic ([^\n]*)} $text -> ics
    list [regexp -all {v\(x(drv_[a-z0-9_]+|gate_[a-z]+|ref)\.mid\)=\{vdd\}} $ics] \
        [regexp -all {\nX(drv_[a-z0-9_]+|gate_[a-z]+|ref) } $text]
} -result {45 45}

test deck-ending {listing, the run's step and stop, and the end of the run reported} -body {
    set text [deck_text]
    list [regexp {\nlisting e\n} $text] [regexp {\ntran \$&tstep \$&tstop 0 \$&tstep uic\n} $text] \
        [regexp {\necho tran_end = \$&tend\n} $text]
} -result {1 1 1}

test deck-includes {the deck includes the run's own files} -body {
    regexp -all -inline {\n\.include (setup|reference|logic)\.inc} [deck_text]
} -result {{
.include setup.inc} setup {
.include reference.inc} reference {
.include logic.inc} logic}

test deck-no-vbp {a deck without the bias preset fails} -body {
    loop::write_deck $scratch [dict remove $settings vbp]
} -returnCodes error -match glob -result {*needs vbp*}

test deck-wide-strap {a strap that does not fit fails} -body {
    run_file setup.inc {ki 1024}
} -returnCodes error -match glob -result {*ki value '1024' does not fit 10 bits*}

test deck-no-edge {a deck without a reference edge fails} -body {
    run_file setup.inc {ref_edges {}}
} -returnCodes error -match glob -result {*needs a reference edge*}

# Flat vertices of the reference PWL after each rise, as the count and the gaps in ps from
# the end of the rise, one list a reference edge
proc flat_vertices {text} {
    regexp {\nVref sref 0 pwl\(([^)]*)\)} $text -> points
    set result {}
    for {set i 2} {$i < [llength $points] - 2} {incr i 2} {
        if {[lindex $points $i+1] != 0 || [lindex $points $i+3] != 0.7} continue
        set previous [lindex $points $i+2]
        set gaps {}
        for {set j [expr {$i + 4}]} {[lindex $points $j+3] == 0.7} {incr j 2} {
            lappend gaps [format %.2f [expr {([lindex $points $j] - $previous) * 1e12}]]
            set previous [lindex $points $j]
        }
        lappend result [list [llength $gaps] $gaps]
    }
    return $result
}

proc flat_deck {edges} {
    return [run_file reference.inc [dict create ref_edges $edges tstop 160e-9]]
}

test deck-flat-vertices {six flat vertices 2.5 ps apart after each sampling rise, none after the strap edge} -body {
    flat_vertices [flat_deck {10e-12 15e-9 19e-9}]
} -result {{0 {}} {6 {2.50 2.50 2.50 2.50 2.50 2.50}} {6 {2.50 2.50 2.50 2.50 2.50 2.50}}}

test deck-flat-strap-only {a deck with the strap edge alone has no flat vertex} -body {
    flat_vertices [flat_deck {10e-12}]
} -result {{0 {}}}

test deck-edge-digits {an edge past 100 ns keeps its hundredths of a ps} -body {
    set text [flat_deck {10e-12 150.0123456e-9}]
    list [regexp {pwl\([^)]* 150012.35e-12 0 150032.35e-12 0.7 150034.85e-12 0.7 } $text] \
        [regexp {150047.35e-12 0.7 152012.35e-12 0.7 } $text]
} -result {1 1}

test lattice-on {an edge on the solver's lattice, half a step off the strap edge's grid, moves 0.1 ps} -body {
    list [expr {[loop::off_lattice 15621.25e-12 10e-12] * 1e12}] [expr {[loop::off_lattice 15622.5e-12 11.25e-12] * 1e12}]
} -match near -result {15621.35 15622.6 1e-6}

test lattice-near {an edge just before or after a lattice point moves away from it} -body {
    list [expr {[loop::off_lattice 15621.2e-12 10e-12] * 1e12}] [expr {[loop::off_lattice 15623.7e-12 10e-12] * 1e12}] \
        [expr {[loop::off_lattice 15623.8e-12 10e-12] * 1e12}]
} -match near -result {15621.15 15623.65 15623.85 1e-6}

test lattice-clear {an edge on the strap edge's own grid or clear of the lattice stays} -body {
    list [expr {[loop::off_lattice 15620e-12 10e-12] * 1e12}] [expr {[loop::off_lattice 15621.1e-12 10e-12] * 1e12}] \
        [expr {[loop::off_lattice 15622.4e-12 10e-12] * 1e12}]
} -match near -result {15620 15621.1 15622.4 1e-6}

test lattice-garbled {a garbled edge fails} -body {
    loop::off_lattice 15.6e-9x 10e-12
} -returnCodes error -match glob -result {*loop: edge*}

test deck-lattice-edges {every sampling edge of a deck is moved off the lattice, the strap edge stays} -body {
    set text [flat_deck {10e-12 15621.25e-12 19621.25e-12}]
    list [regexp {pwl\(0 0 10.00e-12 0 30.00e-12 0.7 } $text] [regexp { 15621.35e-12 0 15641.35e-12 0.7 } $text] \
        [regexp { 19621.35e-12 0 19641.35e-12 0.7 } $text]
} -result {1 1 1}

test time-text {hundredths of a ps at any time} -body {
    list [loop::time_text 10e-12] [loop::time_text 184.567891e-9] [loop::time_text 0.0]
} -result {10.00e-12 184567.89e-12 0.00e-12}

file delete -force $scratch

# TRIM AND START
test secant-known {a trim 2 MHz slow at 0.5 MHz an LSB moves 4 codes up} -body {
    loop::secant {150 3.998e9 156 4.001e9} 4.0e9
} -result {integ 154 lsb 500000.0}

test secant-order {the trials in the other order give the same code} -body {
    loop::secant {156 4.001e9 150 3.998e9} 4.0e9
} -result {integ 154 lsb 500000.0}

test secant-nearer {the trial nearer the target anchors the code} -body {
    dict get [loop::secant {150 3.990e9 160 3.9955e9} 4.0e9] integ
} -result 168

test secant-falling {a code that lowers the frequency fails} -body {
    loop::secant {150 4.001e9 156 3.998e9} 4.0e9
} -returnCodes error -match glob -result {*does not raise the frequency*}

test secant-one-code {two trials at one code fail} -body {
    loop::secant {150 4.001e9 150 3.998e9} 4.0e9
} -returnCodes error -result {loop: both trims ran at code 150}

test secant-garbled {a garbled frequency fails} -body {
    loop::secant {150 4.001e9 156 nan} 4.0e9
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test secant-missing {one trial fails} -body {
    loop::secant {150 4.001e9} 4.0e9
} -returnCodes error -match glob -result {*needs two trials*}

test shift-faster {a ring 3 LSB (1.65 MHz) faster moves an edge at 16 ns about 6.6 ps earlier} -body {
    expr {[loop::edge_shift 16e-9 4.0e9 4.00165e9] * 1e12}
} -match near -result {-6.597 0.001}

test shift-slower {a slower ring moves it later} -body {
    expr {[loop::edge_shift 16e-9 4.0e9 3.99835e9] * 1e12}
} -match near -result {6.603 0.001}

test shift-garbled {a zero frequency fails} -body {
    loop::edge_shift 16e-9 4.0e9 0
} -returnCodes error -match glob -result {*must be positive*}

# Divider rising at 1.5, 4.0 and 12 ns, then every 4 ns: the edge at 16 ns is the first that
# ends a whole count after the 14 ns settle
proc count_table {rises} {
    set grid {0.0 40e-9}
    foreach t $rises { lappend grid [expr {$t - 1e-12}] $t [expr {$t + 1e-12}] [expr {$t + 1e-9 - 1e-12}] \
        [expr {$t + 1e-9}] [expr {$t + 1e-9 + 1e-12}] }
    set times [lsort -real -unique $grid]
    return [dict create time $times v(xtop.div) [square $times $rises [lmap t $rises { expr {$t + 1e-9} }]]]
}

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

proc trace_table {ref_rises div_rises bb_values buses {bb_before 0} {div_falls {}}} {
    if {$div_falls eq ""} { set div_falls [lmap t $div_rises { expr {$t + 2e-9} }] }
    set grid {0.0 16e-9}
    foreach t [concat $ref_rises $div_rises] {
        lappend grid [expr {$t - 1e-12}] $t [expr {$t + 1e-12}] [expr {$t + 2e-9 - 1e-12}] \
            [expr {$t + 2e-9}] [expr {$t + 2e-9 + 1e-12}] [expr {$t + 0.2e-9}] [expr {$t + 0.6e-9}] \
            [expr {$t + 3e-9}]
    }
    foreach t $div_falls { lappend grid [expr {$t - 1e-12}] $t [expr {$t + 1e-12}] }
    set times [lsort -real -unique $grid]
    set table [dict create time $times]
    dict set table v(ref) [square $times $ref_rises [lmap t $ref_rises { expr {$t + 2e-9} }]]
    dict set table v(xtop.div) [square $times $div_rises $div_falls]
    # Bus value of cycle k from its reference edge (the strap-loading edge is cycle -1, with
    # bb at bb_before)
    set starts [lrange $ref_rises 1 end]
    set bb {}
    foreach t $times {
        set k -1
        foreach r $starts { if {$t >= $r + 0.2e-9} { incr k } }
        lappend bb [expr {($k >= 0 ? [lindex $bb_values $k] : $bb_before) ? 0.7 : 0.0}]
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

# The divider falls once in reset, before the release 1 ns after the strap-loading edge,
# once more before cycle 0, and twice in cycle 2. The strap-loading edge decided bb = 1.
proc replay_case {} {
    set ref {0.01e-9 4e-9 8e-9 12e-9}
    set div_rises {0.3e-9 1.5e-9 3.99e-9 8.003e-9 10.5e-9 12.0005e-9}
    set div_falls {0.6e-9 2.3e-9 5.99e-9 9.5e-9 11.5e-9 14.0005e-9}
    trace_table $ref $div_rises {0 0 1} [list oword 7 {165 166 170} ith 14 {1023 2047 255} \
        ibin 3 {5 2 9} kpen 6 {127 64 3} oki 9 {64 512 1} ogear {} {1 0 0}] 1 $div_falls
}

test trace-known {edge differences keep their sign, the buses their cycle} -body {
    set trace [loop::trace [trace_case] 0.7]
    list [lmap e [dict get $trace errors] { expr {round($e * 1e13) / 10.0} }] \
        {*}[lmap name {bb word code kpen ki gear} { dict get $trace $name }]
} -result {{-10.0 3.0 0.5} {1 0 1} {165 166 170} {165 178 137} {127 64 3} {64 512 1} {1 0 0}}

test trace-replay {the decision taken at each edge and the divider falls since the edge before} -body {
    set trace [loop::trace [replay_case] 0.7]
    list [dict get $trace bb] [dict get $trace bb_in] [dict get $trace falls] \
        [lmap e [dict get $trace errors] { expr {round($e * 1e13) / 10.0} }]
} -result {{0 0 1} {1 0 0} {1 1 2} {-10.0 3.0 0.5}}

test trace-replay-write-read {bb_in and falls read back by name} -setup {
    set dir [makeDirectory loop_replay]
} -body {
    set path [file join $dir steps.txt]
    loop::write_trace $path [loop::trace [replay_case] 0.7] 1.5e-12
    set trace [loop::read_trace $path]
    list [dict get $trace bb_in] [dict get $trace falls] [dict get $trace word]
} -cleanup {
    removeDirectory loop_replay
} -result {{1 0 0} {1 1 2} {165 166 170}}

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

test count-edge-known {the first divider edge after the settle that ends a whole count} -body {
    expr {[loop::count_edge [count_table {1.5e-9 4e-9 12e-9 14.5e-9 20e-9 24e-9}] 0.7 16 4.0e9] * 1e9}
} -match near -result {20.0 1e-6}

test count-edge-whole {an edge right after the settle that ends a whole count is taken} -body {
    expr {[loop::count_edge [count_table {1.5e-9 4e-9 11e-9 15e-9 19e-9}] 0.7 16 4.0e9] * 1e9}
} -match near -result {15.0 1e-6}

test count-edge-none {a divider with no whole count after the settle fails} -body {
    loop::count_edge [count_table {1.5e-9 4e-9 12e-9}] 0.7 16 4.0e9
} -returnCodes error -match glob -result {*no whole count after 14.0 ns*}

test gear-end-known {the gear ends where it goes off for good} -body {
    list [loop::gear_end {1 1 1 0 0 0}] [loop::gear_end {1 0 1 1 0 0}] [loop::gear_end {0 0}]
} -result {3 4 0}

test gear-end-on {a gear still on at the last cycle gives no end} -body {
    loop::gear_end {1 1 0 0 1}
} -result {}

test gear-end-garbled {a gear state that is not a bit fails} -body {
    loop::gear_end {1 0.5 0}
} -returnCodes error -match glob -result {*'0.5' is not 0 or 1}

test gear-end-empty {no cycles fail} -body {
    loop::gear_end {}
} -returnCodes error -result {loop: no gear states}

# STEP AGREEMENT
# Lane 0 of a ring whose frequency settles as f_end - step exp(-t/tau), from t = 0 to t_stop
proc lane_table {f_end step tau t_stop} {
    set times {0.0}
    set values {0.0}
    set k 1
    set t [expr {1.0 / $f_end}]
    while 1 {
        # Newton on the phase for its k-th whole cycle
        for {set i 0} {$i < 6} {incr i} {
            set phase [expr {$f_end * $t - $step * $tau * (1.0 - exp(-$t / $tau))}]
            set t [expr {$t - ($phase - $k) / ($f_end - $step * exp(-$t / $tau))}]
        }
        set half [expr {0.5 / $f_end}]
        if {$t + $half + 1e-12 > $t_stop} break
        lappend times [expr {$t - 1e-12}] [expr {$t + 1e-12}] [expr {$t + $half - 1e-12}] [expr {$t + $half + 1e-12}]
        lappend values 0.0 0.7 0.7 0.0
        incr k
        set t [expr {$t + 1.0 / $f_end}]
    }
    lappend times $t_stop
    lappend values 0.0
    return [dict create time $times v(lane0) $values]
}

test settled-rising {a ring 265 kHz under its settled frequency in the last window is taken there} -body {
    set table [lane_table 4.0e9 50e6 3e-9 18e-9]
    list [expr {([loop::settled_frequency $table 0.7 16] - 4.0e9) / 1e3}] \
        [expr {([loop::settled_frequency $table 0.7 16] - [loop::lane_frequency $table 0.7 14e-9]) / 1e3}]
} -match near -result {0.0 265.0 12.0}

test settled-falling {a ring settling from above is taken down} -body {
    expr {([loop::settled_frequency [lane_table 4.0e9 -50e6 3e-9 18e-9] 0.7 16] - 4.0e9) / 1e3}
} -match near -result {0.0 12.0}

test settled-still {a settled ring keeps its last window} -body {
    expr {([loop::settled_frequency [lane_table 4.0e9 0.0 3e-9 18e-9] 0.7 16] - 4.0e9) / 1e3}
} -match near -result {0.0 0.001}

test settled-slow {a ring settling too slowly to extrapolate fails} -body {
    loop::settled_frequency [lane_table 4.0e9 50e6 20e-9 18e-9] 0.7 16
} -returnCodes error -match glob -result {loop: the ring has not settled*}

test settled-short {a run shorter than three windows fails} -body {
    loop::settled_frequency [lane_table 4.0e9 50e6 3e-9 10e-9] 0.7 16
} -returnCodes error -match glob -result {*fewer than three windows of 16 periods}

test settled-missing {a table without lane 0 fails} -body {
    loop::settled_frequency [dict create time {0 1e-9}] 0.7 16
} -returnCodes error -result {loop: the table has no v(lane0)}

test settled-garbled {a garbled sample fails} -body {
    set table [lane_table 4.0e9 50e6 3e-9 18e-9]
    dict set table v(lane0) [lreplace [dict get $table v(lane0)] 5 5 nan]
    loop::settled_frequency $table 0.7 16
} -returnCodes error -match glob -result {*'nan' is not a finite number}

set replay_straps {band 32 integ 128 kp 32 ki 64 mode 0 n 16 skip 1}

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
