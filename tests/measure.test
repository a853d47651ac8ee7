package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib spice.tcl]
source [file join $root tb lib measure.tcl]
set cases [file join $root tests cases]

# Expected is a list of values and then a tolerance, actual a list of as many numbers.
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

set pi [expr {acos(-1)}]

# Edges a period apart with an offset added to each
proc edges {count period offset {start 0.0}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $period + $offset}]
    }
    return $result
}

# Output edges at f0, each tone {f a phase} adding a sinusoidal time error of amplitude a
proc modulated {count f0 tones} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k / $f0}]
        set edge [expr {100e-9 + $t}]
        foreach tone $tones {
            lassign $tone f a phase
            set edge [expr {$edge + $a * sin(2 * acos(-1) * $f * $t + $phase)}]
        }
        lappend result $edge
    }
    return $result
}

# CROSSINGS

set sine [spice::read_table [file join $cases measure_sine_4ghz.txt]]
set sine_times [dict get $sine time]
set sine_values [dict get $sine v(ph0)]

test crossings-1 {4 GHz sine, rising: first edge and period} -body {
    set rises [measure::crossings $sine_times $sine_values 0.35 rise]
    list [llength $rises] [lindex $rises 0] \
        [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
} -match near -result {8 40.3e-12 250e-12 0.01e-12}

test crossings-2 {4 GHz sine, falling edges sit half a period after the rising} -body {
    set falls [measure::crossings $sine_times $sine_values 0.35 fall]
    list [llength $falls] [lindex $falls 0] [lindex $falls end]
} -match near -result {8 165.3e-12 1915.3e-12 0.01e-12}

test crossings-3 {both edges alternate, starting with the rise} -body {
    lrange [measure::crossings $sine_times $sine_values 0.35 both] 0 2
} -match near -result {40.3e-12 165.3e-12 290.3e-12 0.01e-12}

test crossings-4 {interpolation off mid-swing, on a trapezoid} -body {
    list {*}[measure::crossings {0 1 2 3} {0 1 1 0} 0.25 rise] \
        {*}[measure::crossings {0 1 2 3} {0 1 1 0} 0.25 fall]
} -match near -result {0.25 2.75 1e-12}

test crossings-5 {a sample on the level counts once} -body {
    measure::crossings {0 1 2} {0 0.5 1} 0.5 both
} -match near -result {1 1e-12}

test crossings-6 {a touch of the level is a rise and a fall} -body {
    measure::crossings {0 1 2} {0 0.5 0} 0.5 both
} -match near -result {1 1 1e-12}

test crossings-7 {unequal lengths} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {3 times for 2 values}

test crossings-8 {one point} -body {
    measure::crossings {0} {0} 0.5 rise
} -returnCodes error -match glob -result {*2 points or more*}

test crossings-9 {garbled value} -body {
    measure::crossings {0 1 2} {0 1.0x 0} 0.5 rise
} -returnCodes error -match glob -result {values: '1.0x' is not a finite number}

test crossings-10 {unknown edge} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {unknown edge 'up'*}

test crossings-11 {time going back} -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {time goes back*}

test crossings-12 {not a number in the times} -body {
    measure::crossings {0 nan 2} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {times: 'nan' is not a finite number}

# EDGE ERRORS

set ref [edges 10 4e-9 0.0 1e-9]

test edge_errors-1 {divider lagging by 30 ps} -body {
    measure::edge_errors $ref [edges 10 4e-9 30e-12 1e-9]
} -match near -result [concat [lrepeat 10 30e-12] 1e-18]

test edge_errors-2 {divider leading by 30 ps} -body {
    measure::edge_errors $ref [edges 10 4e-9 -30e-12 1e-9]
} -match near -result [concat [lrepeat 10 -30e-12] 1e-18]

test edge_errors-3 {nearest edge on either side, in order} -body {
    set div [list [expr {1e-9 + 30e-12}] [expr {5e-9 - 20e-12}] [expr {9e-9 + 10e-12}]]
    measure::edge_errors [lrange $ref 0 2] $div
} -match near -result {30e-12 -20e-12 10e-12 1e-18}

test edge_errors-4 {reference edges before the divider starts are skipped} -body {
    measure::edge_errors $ref [lrange [edges 10 4e-9 30e-12 1e-9] 4 end]
} -match near -result [concat [lrepeat 6 30e-12] 1e-18]

test edge_errors-5 {a lagging divider's last edge after the run ends} -body {
    measure::edge_errors $ref [lrange [edges 10 4e-9 30e-12 1e-9] 0 end-1]
} -match near -result [concat [lrepeat 9 30e-12] 1e-18]

test edge_errors-6 {divider that stops} -body {
    measure::edge_errors $ref [lrange [edges 10 4e-9 30e-12 1e-9] 0 5]
} -returnCodes error -match glob -result {divider stopped: 4 reference edges*}

test edge_errors-7 {no pairing possible} -body {
    measure::edge_errors {0 4e-9} {40e-9 44e-9}
} -returnCodes error -match glob -result {no reference edge*}

test edge_errors-8 {empty divider list} -body {
    measure::edge_errors $ref {}
} -returnCodes error -match glob -result {divider: no edges}

test edge_errors-9 {empty reference list} -body {
    measure::edge_errors {} $ref
} -returnCodes error -match glob -result {reference: no edges}

test edge_errors-10 {unsorted reference edges} -body {
    measure::edge_errors {0 8e-9 4e-9} $ref
} -returnCodes error -match glob -result {reference: edges not increasing*}

test edge_errors-11 {unsorted divider edges} -body {
    measure::edge_errors $ref {1e-9 9e-9 5e-9}
} -returnCodes error -match glob -result {divider: edges not increasing*}

test edge_errors-12 {garbled edge} -body {
    measure::edge_errors $ref {1e-9 5e-9x}
} -returnCodes error -match glob -result {divider: '5e-9x' is not a finite number}

test edge_errors-13 {one reference edge} -body {
    measure::edge_errors {1e-9} $ref
} -returnCodes error -match glob -result {reference: 2 edges or more*}

# WORST

test worst-1 {larger negative second} -body {
    measure::worst {3e-12 -5e-12}
} -match near -result {5e-12 1e-18}

test worst-2 {larger negative first} -body {
    measure::worst {-5e-12 3e-12}
} -match near -result {5e-12 1e-18}

test worst-3 {larger positive first and second} -body {
    list [measure::worst {5e-12 -3e-12}] [measure::worst {-3e-12 5e-12}]
} -match near -result {5e-12 5e-12 1e-18}

test worst-4 {empty list} -body {
    measure::worst {}
} -returnCodes error -match glob -result {no values*}

test worst-5 {garbled value} -body {
    measure::worst {1 two}
} -returnCodes error -match glob -result {values: 'two' is not a finite number}

# LOCK ERROR

# bbq stuck at 1 with the divider 50 ps early: the gear closes 3.3 ps a cycle, then drifts on
# at 0.26 ps a cycle.
set stuck {}
for {set k 0} {$k < 15} {incr k} { lappend stuck [expr {(-50 + 3.3 * $k) * 1e-12}] }
for {set k 0} {$k < 20} {incr k} { lappend stuck [expr {0.26e-12 * $k}] }

test lock_error-1 {drift is judged against the offset, not the run's mean} -body {
    measure::lock_error $stuck 0.0 20
} -match near -result {4.94e-12 1e-18}

test lock_error-2 {offset is subtracted, with its sign} -body {
    set steady [lrepeat 20 3e-12]
    list [measure::lock_error $steady 3e-12 20] [measure::lock_error $steady -3e-12 20]
} -match near -result {0 6e-12 1e-18}

test lock_error-3 {a steady error is not hidden} -body {
    measure::lock_error [lrepeat 20 30e-12] 0 20
} -match near -result {30e-12 1e-18}

test lock_error-4 {worst in both orders} -body {
    list [measure::lock_error {5e-12 -8e-12} 0 2] [measure::lock_error {-8e-12 5e-12} 0 2] \
        [measure::lock_error {-5e-12 8e-12} 0 2] [measure::lock_error {8e-12 -5e-12} 0 2]
} -match near -result {8e-12 8e-12 8e-12 8e-12 1e-18}

test lock_error-5 {only the last n errors} -body {
    measure::lock_error {50e-12 1e-12 -2e-12 1.5e-12} 0 3
} -match near -result {2e-12 1e-18}

test lock_error-6 {fewer errors than the window} -body {
    measure::lock_error {1e-12 2e-12} 0 3
} -returnCodes error -match glob -result {2 edge errors for a window of 3}

test lock_error-7 {garbled error} -body {
    measure::lock_error {1e-12 x 2e-12} 0 3
} -returnCodes error -match glob -result {errors: 'x' is not a finite number}

test lock_error-8 {missing offset} -body {
    measure::lock_error {1e-12 2e-12} {} 2
} -returnCodes error -match glob -result {offset: '' is not a finite number}

test lock_error-9 {zero window} -body {
    measure::lock_error {1e-12} 0 0
} -returnCodes error -match glob -result {window: '0' is not a count*}

# START ERROR

test start_error-1 {divider lagging at start} -body {
    measure::start_error {40e-12 10e-12} 2e-12
} -match near -result {38e-12 1e-18}

test start_error-2 {divider leading at start} -body {
    measure::start_error {-40e-12 10e-12} 2e-12
} -match near -result {-42e-12 1e-18}

test start_error-3 {no errors} -body {
    measure::start_error {} 0
} -returnCodes error -match glob -result {no edge errors}

test start_error-4 {garbled first error} -body {
    measure::start_error {4O-12 1e-12} 0
} -returnCodes error -match glob -result {errors: '4O-12' is not a finite number}

test start_error-5 {garbled offset} -body {
    measure::start_error {40e-12} 2ps
} -returnCodes error -match glob -result {offset: '2ps' is not a finite number}

# BOTH VALUES

test both_values-1 {stuck at 1, stuck at 0} -body {
    list [measure::both_values [lrepeat 20 1] 20] [measure::both_values [lrepeat 20 0] 20]
} -result {0 0}

test both_values-2 {both values, in both orders} -body {
    list [measure::both_values {0 1} 2] [measure::both_values {1 0} 2]
} -result {1 1}

test both_values-3 {only the last n decisions count} -body {
    list [measure::both_values {0 1 1 1} 3] [measure::both_values {0 1 1 1} 4] \
        [measure::both_values {1 0 0 0} 3] [measure::both_values {1 0 0 0} 4]
} -result {0 1 0 1}

test both_values-4 {fewer decisions than the window} -body {
    measure::both_values {0 1} 3
} -returnCodes error -match glob -result {2 decisions for a window of 3}

test both_values-5 {garbled decision} -body {
    measure::both_values {0 1 x} 3
} -returnCodes error -match glob -result {decision 'x' is not 0 or 1}

# A loop that slews away after one early crossing of the offset: bb changes twice in the
# first half and holds 1 over the second.
set slew {0 0 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test both_values-6 {a slew passes the whole window but fails its second half} -body {
    list [measure::both_values $slew 20] [measure::both_values $slew 20 2]
} -result {1 0}

test both_values-7 {the same slew mirrored in time fails its first half} -body {
    measure::both_values [lreverse $slew] 20 2
} -result {0}

test both_values-8 {a limit cycle passes in each half} -body {
    list [measure::both_values {1 1 0 0 0 1 1 1 0 0 1 0 0 1 1 1 0 0 1 0} 20 2] \
        [measure::both_values {0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1} 20 2]
} -result {1 1}

test both_values-9 {only the last n decisions are split} -body {
    list [measure::both_values {0 1 1 1 0 1} 4 2] [measure::both_values {0 1 1 1 0 1} 6 2] \
        [measure::both_values {1 1 1 0 1 0} 4 2] [measure::both_values {1 1 1 0 1 0} 6 2]
} -result {0 1 1 0}

test both_values-10 {a window that does not split evenly} -body {
    measure::both_values $slew 20 3
} -returnCodes error -match glob -result {a window of 20 does not split into 3 equal parts}

test both_values-11 {garbled decision in a split window} -body {
    measure::both_values [lreplace $slew 15 15 1.0] 20 2
} -returnCodes error -match glob -result {decision '1.0' is not 0 or 1}

test both_values-12 {zero parts} -body {
    measure::both_values $slew 20 0
} -returnCodes error -match glob -result {parts: '0' is not a count*}

# SLOPE

test slope-1 {known line, rising and falling} -body {
    list [measure::slope {1.0 1.5 2.0 2.5 3.0}] [measure::slope {3.0 2.5 2.0 1.5 1.0}]
} -match near -result {0.5 -0.5 1e-12}

test slope-2 {a symmetric limit cycle about a level has no slope} -body {
    measure::slope {5 -5 -5 5 5 -5 -5 5}
} -match near -result {0 1e-12}

test slope-3 {a slew under a limit cycle} -body {
    # 0.4 a cycle under an alternating +-1, whose own fit over 20 points is -10/665
    set values {}
    for {set k 0} {$k < 20} {incr k} { lappend values [expr {0.4 * $k + ($k % 2 ? -1 : 1)}] }
    measure::slope $values
} -match near -result {0.38496 1e-5}

test slope-4 {one value} -body {
    measure::slope {2.0}
} -returnCodes error -match glob -result {a slope needs 2 values or more, got 1}

test slope-5 {garbled value} -body {
    measure::slope {1 2 3x}
} -returnCodes error -match glob -result {values: '3x' is not a finite number}

# SPUR

# 20*log10(pi * 4 GHz * 0.1 ps)
set spur_a [expr {20 * log10($pi * 4e9 * 0.1e-12)}]

test spur_dbc-1 {known amplitude, sine phase} -body {
    measure::spur_dbc [modulated 640 4e9 {{250e6 0.1e-12 0}}] 4e9 250e6 32
} -match near -result [list $spur_a 0.1]

test spur_dbc-2 {known amplitude, cosine phase} -body {
    measure::spur_dbc [modulated 640 4e9 [list [list 250e6 0.1e-12 [expr {$pi / 2}]]]] 4e9 250e6 32
} -match near -result [list $spur_a 0.1]

test spur_dbc-3 {twice the amplitude gives 6 dB more} -body {
    expr {[measure::spur_dbc [modulated 640 4e9 {{250e6 0.2e-12 0.3}}] 4e9 250e6 32]
          - [measure::spur_dbc [modulated 640 4e9 {{250e6 0.1e-12 0.3}}] 4e9 250e6 32]}
} -match near -result {6.02 0.1}

test spur_dbc-4 {a tone at twice fref is not counted} -body {
    measure::spur_dbc [modulated 640 4e9 {{250e6 0.1e-12 0} {500e6 1e-12 0.7}}] 4e9 250e6 32
} -match near -result [list $spur_a 0.1]

test spur_dbc-5 {a period off 1/f0 by 10 ppm is removed} -body {
    measure::spur_dbc [modulated 640 [expr {4e9 * (1 - 1e-5)}] {{250e6 0.1e-12 0}}] 4e9 250e6 32
} -match near -result [list $spur_a 0.1]

test spur_dbc-6 {only the last n_ref cycles count} -body {
    # a 1 ps error over the first 8 reference cycles, as while settling
    set edges [modulated 640 4e9 {{250e6 0.1e-12 0}}]
    for {set k 0} {$k < 128} {incr k} {
        lset edges $k [expr {[lindex $edges $k] + 1e-12 * sin(2 * $pi * $k / 16)}]
    }
    measure::spur_dbc $edges 4e9 250e6 32
} -match near -result [list $spur_a 0.1]

test spur_dbc-7 {fewer edges than the last n_ref cycles need} -body {
    measure::spur_dbc [modulated 500 4e9 {{250e6 0.1e-12 0}}] 4e9 250e6 32
} -returnCodes error -match glob -result {500 output edges, 512 needed*}

test spur_dbc-8 {fewer than 4 edges a reference cycle} -body {
    measure::spur_dbc [modulated 640 0.75e9 {{250e6 0.1e-12 0}}] 0.75e9 250e6 32
} -returnCodes error -match glob -result {*fewer than 4 edges a reference cycle}

test spur_dbc-9 {f0 off by a factor of 2} -body {
    measure::spur_dbc [modulated 1280 8e9 {{250e6 0.1e-12 0}}] 4e9 250e6 32
} -returnCodes error -match glob -result {mean period * 1 % away from 1/f0}

test spur_dbc-10 {garbled edge} -body {
    measure::spur_dbc [linsert [modulated 640 4e9 {{250e6 0.1e-12 0}}] 600 1.2.3] 4e9 250e6 32
} -returnCodes error -match glob -result {output: '1.2.3' is not a finite number}

test spur_dbc-11 {unsorted edges} -body {
    set edges [modulated 640 4e9 {{250e6 0.1e-12 0}}]
    measure::spur_dbc [lreplace $edges 600 601 [lindex $edges 601] [lindex $edges 600]] 4e9 250e6 32
} -returnCodes error -match glob -result {output: edges not increasing*}

# BAND OVERLAP

# Bottoms 100 MHz apart from 2.8 GHz, each band 150 MHz wide: 50 % overlap
proc bands {count {widths {}}} {
    set result {}
    for {set b 0} {$b < $count} {incr b} {
        set bottom [expr {2.8e9 + $b * 100e6}]
        set width [expr {[dict exists $widths $b] ? [dict get $widths $b] : 150e6}]
        lappend result [list $b $bottom [expr {$bottom + $width}]]
    }
    return $result
}

test band_overlap-1 {even bands} -body {
    measure::band_overlap [bands 16] 3.0e9 4.0e9
} -match near -result {50 1e-9}

test band_overlap-2 {the least pair, in both orders and either list order} -body {
    set first [bands 16 {4 120e6 8 130e6}]
    set second [bands 16 {4 130e6 8 120e6}]
    list [measure::band_overlap $first 3.0e9 4.0e9] [measure::band_overlap $second 3.0e9 4.0e9] \
        [measure::band_overlap [lreverse $first] 3.0e9 4.0e9] \
        [measure::band_overlap [lreverse $second] 3.0e9 4.0e9]
} -match near -result {20 20 20 20 1e-9}

test band_overlap-3 {a gap between bands is negative} -body {
    measure::band_overlap [bands 16 {6 75e6}] 3.0e9 4.0e9
} -match near -result {-25 1e-9}

test band_overlap-4 {pairs outside the range are not judged} -body {
    # Bands 0, 1 and 13 stay outside 3.1 to 4.0 GHz.
    measure::band_overlap [bands 16 {0 50e6 13 50e6}] 3.1e9 4.0e9
} -match near -result {50 1e-9}

test band_overlap-5 {a pair counts when only the upper band reaches in} -body {
    # Band 1 tops at 2.95 GHz and band 2 spans 3.0 to 3.15 GHz.
    measure::band_overlap [bands 16 {1 50e6}] 3.0e9 4.0e9
} -match near -result {-50 1e-9}

test band_overlap-6 {missing band} -body {
    measure::band_overlap [lreplace [bands 16] 5 5] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band 5 is missing}

test band_overlap-7 {non-monotonic step} -body {
    measure::band_overlap [lreplace [bands 16] 5 5 {5 3.2e9 3.35e9}] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band 5 bottom * is not above band 4 bottom *}

test band_overlap-8 {empty list} -body {
    measure::band_overlap {} 3.0e9 4.0e9
} -returnCodes error -match glob -result {no bands}

test band_overlap-9 {no band reaches into the range} -body {
    measure::band_overlap [bands 4] 3.5e9 4.0e9
} -returnCodes error -match glob -result {no band reaches into*}

test band_overlap-10 {garbled entry} -body {
    measure::band_overlap [lreplace [bands 16] 3 3 {3 3.1e9}] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band entry '3 3.1e9' is not *}

test band_overlap-11 {garbled frequency} -body {
    measure::band_overlap [lreplace [bands 16] 3 3 {3 3.1GHz 3.25e9}] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band 3: '3.1GHz' is not a finite number}

test band_overlap-12 {band given twice} -body {
    measure::band_overlap [linsert [bands 16] 3 {3 3.1e9 3.25e9}] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band 3 given twice}

test band_overlap-13 {top below bottom} -body {
    measure::band_overlap [lreplace [bands 16] 3 3 {3 3.25e9 3.1e9}] 3.0e9 4.0e9
} -returnCodes error -match glob -result {band 3: top * below bottom *}

test band_overlap-14 {a single band has no neighbour} -body {
    measure::band_overlap {{7 3.2e9 3.4e9}} 3.0e9 4.0e9
} -returnCodes error -match glob -result {only band 7 reaches*}

cleanupTests
