package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib loop.tcl]
set cases [file join $root tests cases]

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

cleanupTests
