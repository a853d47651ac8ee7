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

cleanupTests
