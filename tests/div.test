package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib div.tcl]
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

# The synthetic tables run the input at 10 GHz (crossings at 25 ps + k 100 ps), ck 20 ps
# later, q at half of ck 50 ps later, and div at a third of q 30 ps later, high for one q
# period: N = 6, 33.3 % duty, 100 ps from the input crossing to div. In the moved table
# the fifth div period starts one input cycle late.

# COUNTS

test count-1 {known answer} -body {
    div::count_table [file join $cases div_counts_good.txt] 6 1.2e-9 8 0.7
} -result {counts {6 6 6 6 6 6 6 6} miscounts 0}

test count-2 {one div edge an input cycle late} -body {
    div::count_table [file join $cases div_counts_moved.txt] 6 1.2e-9 8 0.7
} -result {counts {6 7 5 6 6 6 6 6} miscounts 2}

test count-3 {every period is wrong for another N} -body {
    dict get [div::count_table [file join $cases div_counts_good.txt] 7 1.2e-9 8 0.7] miscounts
} -result 8

test count-4 {periods the run did not reach are miscounts} -body {
    div::count_table [file join $cases div_counts_good.txt] 6 5.0e-9 8 0.7
} -result {counts 6 miscounts 7}

test count-5 {missing file} -body {
    div::count_table [file join $cases div_counts_none.txt] 6 1.2e-9 8 0.7
} -returnCodes error -match glob -result {table *div_counts_none.txt is missing}

test count-6 {table without the divider} -body {
    div::count_table [file join $cases spice_table_good.txt] 6 0 8 0.7
} -returnCodes error -result {div: table has no column v(inp)}

test count-7 {garbled table} -body {
    div::count_table [file join $cases spice_table_garbled.txt] 6 0 8 0.7
} -returnCodes error -match glob -result {table *spice_table_garbled.txt, line 3: *}

test count-8 {no period asked for} -body {
    div::cycle_counts {1 2 3} {0 4} 0 0
} -returnCodes error -result {periods: '0' is not a count of at least 1}

# DUTY AND DELAY

test duty-1 {rising to falling edge, not the other way} -body {
    div::duty_pct [spice::read_table [file join $cases div_counts_good.txt]] 0.7 1.2e-9
} -match near -result {33.333 0.01}

test delay-1 {traced through ck and q past one input period} -body {
    div::delay_ps [spice::read_table [file join $cases div_counts_good.txt]] 0.7 1.2e-9
} -match near -result {100.0 0.01}

test delay-2 {a late edge moves the mean} -body {
    div::delay_ps [spice::read_table [file join $cases div_counts_moved.txt]] 0.7 1.2e-9
} -match near -result {111.111 0.01}

# FCOUNT

test fcount-1 {q falls inside the window and q high as en falls} -body {
    div::expected_counts {0 200e-12 400e-12 600e-12 800e-12 1000e-12} \
        {100e-12 300e-12 500e-12 700e-12 900e-12 1100e-12} 150e-12 1050e-12 10e-12
} -result 5

test fcount-2 {en falling close to a q edge accepts both counts} -body {
    div::expected_counts {0 200e-12 400e-12 600e-12 800e-12 1000e-12} \
        {100e-12 300e-12 500e-12 700e-12 900e-12 1100e-12} 150e-12 1005e-12 10e-12
} -result {4 5}

test fcount-3 {bit errors} -body {
    list [div::bit_errors 0x155 0x2aa] [div::bit_errors 27 28] [div::bit_errors 27 27] \
        [div::bit_errors 1024 0]
} -result {10 3 0 0}

test fcount-4 {bits read MSB first, mid levels flagged} -body {
    set table [dict create time {0 1e-9 2e-9}]
    foreach k {9 8 7 6 5 4 3 2 1 0} level {0 0 0 0 0.7 0.7 0 0.35 0.7 0.7} {
        dict set table v(cnt$k) [list 0 0 $level]
    }
    div::read_count $table 0.7 2e-9
} -result {51 1}

test fcount-5 {read before the first sample} -body {
    set table [dict create time {1e-9 2e-9}]
    for {set k 0} {$k < 10} {incr k} { dict set table v(cnt$k) {0 0} }
    div::read_count $table 0.7 0.5e-9
} -returnCodes error -result {div: no sample before 0.5e-9 s}

# The synthetic fcount run has q high from k + 0.25 to k + 0.75 ns, a first count from 1 to
# 4 ns and a window from 7 to 10 ns, so three q falls in each. A lambda of t gives the ten bits.
set fcount_events {first_rise 1e-9 first_fall 4e-9 clear_on 5e-9 clear_off 6e-9 \
    en_rise 7e-9 en_fall 10e-9 tstop 11e-9}
proc fcount_table {count} {
    set table [dict create time {} v(xdiv.q) {}]
    for {set k 0} {$k < 10} {incr k} { dict set table v(cnt$k) {} }
    for {set i 0} {$i <= 220} {incr i} {
        set t [expr {$i * 0.05e-9}]
        dict lappend table time $t
        set phase [expr {fmod($t * 1e9, 1.0)}]
        dict lappend table v(xdiv.q) [expr {$phase > 0.25 && $phase < 0.75 ? 0.7 : 0.0}]
        set value [apply $count $t]
        for {set k 0} {$k < 10} {incr k} { dict lappend table v(cnt$k) [expr {($value >> $k) & 1 ? 0.7 : 0.0}] }
    }
    return $table
}
set fcount_good {t { expr {$t < 4.05e-9 ? 1023 : $t < 5.05e-9 ? 3 : $t < 7.5e-9 ? 0 : $t < 10.05e-9 ? 2 : 3} }}

test fcount-6 {first count, clear and window counted right} -body {
    set result [div::fcount_errors [fcount_table $fcount_good] 0.7 $fcount_events 3]
    list [dict get $result errors] [dict get $result first] [dict get $result first_expected] \
        [dict get $result cleared] [dict get $result count] [dict get $result expected]
} -result {0 3 3 0 3 3}

test fcount-7 {a bit left by the clear and a wrong first count add up} -body {
    set count {t { expr {$t < 5.05e-9 ? 7 : $t < 7.5e-9 ? 2 : 3} }}
    dict get [div::fcount_errors [fcount_table $count] 0.7 $fcount_events 3] errors
} -result 2

test fcount-8 {a first count that reads zero leaves the clear untested} -body {
    set count {t { expr {$t < 7.5e-9 ? 0 : 3} }}
    div::fcount_errors [fcount_table $count] 0.7 $fcount_events 3
} -returnCodes error -result {fcount: nothing counted before the clear, so the clear is not tested}

test fcount-9 {a window far from the given one fails} -body {
    div::fcount_errors [fcount_table $fcount_good] 0.7 $fcount_events 27
} -returnCodes error -result {fcount: q gives 3 cycles for a window of 27}

test fcount-10 {fewest wrong bits over the accepted counts, in both orders} -body {
    list [div::fewest_errors 12 {13 15}] [div::fewest_errors 12 {15 13}] [div::fewest_errors 12 {3 15}]
} -result {1 1 2}

test fcount-11 {clr is held from the start, and every count follows a clear} -body {
    set times [div::fcount_times 4.4 27]
    set order {start_clear_off first_rise first_fall clear_on clear_off en_rise en_fall tstop}
    set rising 1
    foreach a [lrange $order 0 end-1] b [lrange $order 1 end] {
        if {[dict get $times $a] >= [dict get $times $b]} { set rising 0 }
    }
    list $rising [expr {round(([dict get $times en_fall] - [dict get $times en_rise]) * 2.2e9)}] \
        [expr {round(([dict get $times first_fall] - [dict get $times first_rise]) * 2.2e9)}]
} -result {1 27 3}

test modulus-1 {m and sw for N} -body {
    list [div::modulus 13] [div::modulus 16]
} -result {{m3 0 m2 1 m1 1 m0 0 sw 1} {m3 1 m2 0 m1 0 m0 0 sw 0}}

test modulus-2 {N outside the range} -body {
    div::modulus 17
} -returnCodes error -result {div: N = '17' is outside 12 to 16}

# RESET
# The reset table runs the input at 10 GHz (crossings at 25 ps + k 100 ps) with ck 20 ps
# after each crossing. After each release of rst the counter's q rises 30 ps after a chosen
# ck edge and div 30 ps after that, so a first edge caused by the sixth crossing after a
# release at 300 ps comes 605 ps later. Every edge is a 10 ps ramp centred on its time.

# Samples every 5 ps to 3.2 ns of a waveform that starts at start (0 or 1) and toggles at
# each time of edges, in ps
proc ramps {edges start vdd} {
    set values {}
    for {set t 0} {$t <= 3200} {incr t 5} {
        set level $start
        set sign [expr {$start ? -1 : 1}]
        foreach e $edges {
            set share [expr {($t - ($e - 5)) / 10.0}]
            set share [expr {$share < 0 ? 0 : ($share > 1 ? 1 : $share)}]
            set level [expr {$level + $sign * $share}]
            set sign [expr {-$sign}]
        }
        lappend values [expr {$level * $vdd}]
    }
    return $values
}

# releases and asserts in ps; causes: for each release the crossing that raises div, in ps,
# or {} for no div edge
proc reset_table {releases asserts causes} {
    set vdd 0.7
    set times {}
    for {set t 0} {$t <= 3200} {incr t 5} { lappend times [expr {$t * 1e-12}] }
    set in_rise {}
    set ck_edges {}
    for {set k 0} {$k < 32} {incr k} {
        lappend in_rise [expr {25 + 100 * $k}] [expr {75 + 100 * $k}]
        lappend ck_edges [expr {45 + 100 * $k}] [expr {95 + 100 * $k}]
    }
    set inn {}
    foreach v [ramps $in_rise 0 0.5] { lappend inn [expr {0.5 - $v}] }
    set rst {}
    foreach r $releases a $asserts { lappend rst $r {*}$a }
    set q {}
    set div {}
    foreach c $causes {
        if {$c eq ""} continue
        lappend q [expr {$c + 50}] [expr {$c + 100}]
        lappend div [expr {$c + 80}] [expr {$c + 130}]
    }
    return [dict create time $times v(inp) [ramps $in_rise 0 0.5] v(inn) $inn \
        v(ck) [ramps $ck_edges 0 $vdd] v(q) [ramps $q 0 $vdd] v(div) [ramps $div 0 $vdd] \
        v(rst) [ramps $rst 1 $vdd]]
}

test reset-1 {known answer: time to the first edge and its input cycles} -body {
    set table [reset_table {300 1560} {1200 {}} {825 2125}]
    set result {}
    foreach entry [div::first_edges $table 0.7] {
        lappend result [expr {[dict get $entry first_s] * 1e12}] [dict get $entry cycles]
    }
    set result
} -match near -result {605 6 645 6 0.01}

test reset-2 {mean, spread and errors} -body {
    set summary [div::first_edge_summary [div::first_edges \
        [reset_table {300 1560} {1200 {}} {825 2125}] 0.7] 6]
    list [dict get $summary first_edge_ns] [dict get $summary first_edge_spread_ps] \
        [dict get $summary first_count_errors]
} -match near -result {0.625 40 0 0.001}

test reset-3 {spread with the longer time first} -body {
    set summary [div::first_edge_summary [div::first_edges \
        [reset_table {240 1560} {1200 {}} {825 2125}] 0.7] 6]
    list [dict get $summary first_edge_ns] [dict get $summary first_edge_spread_ps]
} -match near -result {0.655 20 0.001}

test reset-4 {one cycle late passes, two cycles late or early fail} -body {
    set late [div::first_edge_summary [div::first_edges \
        [reset_table {300 1560} {1200 {}} {925 2125}] 0.7] 6]
    set later [div::first_edge_summary [div::first_edges \
        [reset_table {300 1560} {1200 {}} {1025 2125}] 0.7] 6]
    set early [div::first_edge_summary [div::first_edges \
        [reset_table {300 1560} {1200 {}} {825 1925}] 0.7] 6]
    list [dict get $late first_count_errors] [dict get $later first_count_errors] \
        [dict get $early first_count_errors]
} -result {0 1 1}

test reset-5 {an edge after the next assertion does not count} -body {
    set edges [div::first_edges [reset_table {300 1560} {1200 {}} {1225 2125}] 0.7]
    list [dict exists [lindex $edges 0] first_s] \
        [dict get [div::first_edge_summary $edges 6] first_count_errors]
} -result {0 1}

test reset-6 {no release} -body {
    div::first_edges [reset_table {} {} {825}] 0.7
} -returnCodes error -result {div: rst is never released}

test reset-7 {no div edge after any release} -body {
    div::first_edge_summary [div::first_edges [reset_table {300} {{}} {{}}] 0.7] 6
} -returnCodes error -result {div: no release is followed by a div edge}

test reset-8 {table without rst} -body {
    div::first_edges [spice::read_table [file join $cases div_counts_good.txt]] 0.7
} -returnCodes error -result {div: table has no column v(rst)}

test reset-9 {garbled table} -body {
    div::reset_table [file join $cases spice_table_garbled.txt] 0.7 6
} -returnCodes error -match glob -result {table *spice_table_garbled.txt, line 3: *}

test reset-10 {rst fall time from 90 to 10 percent} -body {
    div::release_fall_ps [reset_table {300} {{}} {825}] 0.7
} -match near -result {8.0 0.01}

test reset-11 {release times spread over one period} -body {
    set times [div::reset_times 4.0 16]
    set steps {}
    foreach a [lrange [dict get $times releases] 0 end-1] b [lrange [dict get $times releases] 1 end] {
        lappend steps [expr {($b - $a) * 1e12}]
    }
    concat [llength $steps] [lsort -unique [lmap s $steps {format %.3f $s}]]
} -result {7 5781.250}

# RING SWING
# Sine phases at 4 GHz sampled every 1 ps: ph0 from 0.05 to 0.45 V and ph4 its complement, or
# with ph4 from 0.03 to 0.37 V.
proc sine_ring {{high4 0.45} {low4 0.05}} {
    set times {}
    set ph0 {}
    set ph4 {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-12}]
        set s [expr {sin(2 * 3.14159265358979 * 4e9 * $t)}]
        lappend times $t
        lappend ph0 [expr {0.25 + 0.2 * $s}]
        lappend ph4 [expr {0.5 * ($high4 + $low4) - 0.5 * ($high4 - $low4) * $s}]
    }
    return [dict create time $times v(ph0) $ph0 v(ph4) $ph4]
}

test swing-1 {known answer: frequency and levels of the phases} -body {
    set levels [div::ring_levels [sine_ring] 0.1e-9 1.9e-9]
    list [expr {[dict get $levels f_hz] / 1e9}] [dict get $levels vhi] [dict get $levels vlo]
} -match near -result {4.0 0.45 0.05 0.001}

test swing-2 {levels are the mean of both phases} -body {
    set levels [div::ring_levels [sine_ring 0.37 0.03] 0.1e-9 1.9e-9]
    list [dict get $levels vhi] [dict get $levels vlo]
} -match near -result {0.41 0.04 0.001}

test swing-3 {only the window counts} -body {
    set table [sine_ring]
    dict set table v(ph0) [lmap t [dict get $table time] v [dict get $table v(ph0)] {
        expr {$t < 1e-9 ? 2 * $v : $v}
    }]
    dict get [div::ring_levels $table 1.0e-9 2.0e-9] vhi
} -match near -result {0.45 0.001}

test swing-4 {a ring that does not run} -body {
    set table [dict create time {0 1e-9 2e-9} v(ph0) {0.4 0.4 0.4} v(ph4) {0 0 0}]
    div::ring_levels $table 0 2e-9
} -returnCodes error -result {div: the ring made 0 rising crossings within 0 to 2e-9 s}

test swing-5 {table without ph4} -body {
    div::ring_levels [dict create time {0 1} v(ph0) {0 1}] 0 1
} -returnCodes error -result {div: ring table has no column v(ph4)}

test judge-1 {short of the frequency at the top code fails} -body {
    dict get [div::swing_entry 4.4e9 top {f_hz 4.3e9 vhi 0.53 vlo 0 band 63 integ 255} 2e10] error
} -result {the ring reaches only 4.3000 GHz at its top code (band 63 integral 255)}

test judge-2 {above the frequency at the bottom code fails, below it passes} -body {
    list [dict exists [div::swing_entry 3.0e9 bottom {f_hz 3.01e9 vhi 0.3 vlo 0 band 0 integ 0} 2e10] error] \
        [dict exists [div::swing_entry 3.0e9 bottom {f_hz 2.99e9 vhi 0.3 vlo 0 band 0 integ 0} 2e10] error]
} -result {1 0}

test judge-3 {vhi moved along the slope to the frequency, both ways} -body {
    list [dict get [div::swing_entry 4.4e9 inside {f_hz 4.38e9 vhi 0.46 vlo 0} 1e10] vhi] \
        [dict get [div::swing_entry 4.4e9 inside {f_hz 4.42e9 vhi 0.46 vlo 0} 1e10] vhi]
} -match near -result {0.462 0.458 1e-9}

test judge-4 {a run far off is asked again with the error taken out} -body {
    set entry [div::swing_entry 4.4e9 inside {f_hz 4.0e9 vhi 0.46 vlo 0} 1e10]
    list [expr {[dict get $entry again] / 1e9}] [dict get $entry vhi]
} -match near -result {4.84 0.46 1e-9}

test judge-5 {no frequency from the run} -body {
    div::swing_entry 4.4e9 inside {f_hz {} vhi 0.46 vlo 0} 1e10
} -returnCodes error -match glob -result {*ring run*}

# Preset tables in which band b runs from 3.0 + 0.02 b GHz over 76.5 MHz of integral code,
# and band 63 settles outside the tables
rename dco::predict dco::predict_kept
proc dco::predict {band integ} {
    if {$band == 63} { error "band 63 integral $integ settles outside the ring table" }
    return [list 0.45 [expr {3.0e9 + $band * 20e6 + $integ * 0.3e6}]]
}

test codes-1 {the band nearest its middle} -body {
    div::ring_codes 3.5e9
} -result {band 23 integ 133 reach inside}

test codes-2 {above every band, the top code of the tables} -body {
    div::ring_codes 4.4e9
} -result {band 62 integ 255 reach top}

test codes-3 {below every band} -body {
    div::ring_codes 2.9e9
} -result {band 0 integ 0 reach bottom}

test codes-4 {no frequency} -body {
    div::ring_codes {}
} -returnCodes error -match glob -result {*ring frequency*}

rename dco::predict {}
rename dco::predict_kept dco::predict

test levels-1 {levels of a swing} -body {
    div::levels {vlo 0.01 vhi 0.46 f_hz 4.4e9}
} -result {vlo 0.01 vhi 0.46}

test levels-4 {a bare number is the high level over zero} -body {
    div::levels 0.4512
} -result {vlo 0.0 vhi 0.4512}

test levels-2 {a failed frequency has no levels} -body {
    div::levels {f_hz 4.1e9 error {the ring reaches only 4.1 GHz}}
} -returnCodes error -match glob -result {div: swing * has no vlo}

test levels-3 {levels upside down} -body {
    div::levels {vlo 0.46 vhi 0.01}
} -returnCodes error -result {div: ring swing from 0.46 to 0.01 V}

# RUN SETUP
# Every parameter that a plain deck reads is written by its writer, apart from the header's
# and the deck's own.

set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set setup_dir [file join $temp sairo-div-setup-[pid]]
file delete -force $setup_dir
file mkdir $setup_dir
set env(SIGNOFF_HEADER) [file join $cases spice_plain_header.sp]
set env(SIGNOFF_NETLIST) [file join $cases spice_plain_cells.sp]

proc setup_params {} {
    set fh [open [file join $::setup_dir setup.inc]]
    set params [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} { dict set params $name $value }
    }
    close $fh
    return $params
}

# Names in braces that the deck reads and does not define itself
proc deck_reads {deck} {
    set fh [open [file join $::root tb $deck]]
    set text [read $fh]
    close $fh
    set defined {vdd cwire cscale}
    foreach {-> name} [regexp -all -inline -line {^\.param (\w+)=} $text] { lappend defined $name }
    set expressions [lmap {-> e} [regexp -all -inline {\{([^\}]*)\}} $text] {set e}]
    foreach {-> e} [regexp -all -inline -line {^B\S+ \S+ \S+ v = (.*)$} $text] {
        lappend expressions [regsub -all {v\(\w+\)} $e {}]
    }
    set names {}
    foreach expression $expressions {
        foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $expression] {
            if {[string is alpha [string index $token 0]] && $token ni $defined && $token ni $names} {
                lappend names $token
            }
        }
    }
    return [lsort $names]
}

test setup-1 {count run: values and stop time} -body {
    set tstop [div::count_setup $setup_dir 4.4 {vlo 0.01 vhi 0.46} 13 115]
    set params [setup_params]
    list [expr {$tstop * 4.4e9}] [dict get $params freq] [dict get $params vhi] [dict get $params sw] \
        [dict get $params m1] [expr {[dict get $params tmax] * 4.4e9 * 115}]
} -match near -result {135.0 4.4e9 0.46 1 1 1.0 1e-6}

test setup-2 {count deck reads exactly what the writer gives} -body {
    div::count_setup $setup_dir 4.4 {vlo 0.01 vhi 0.46} 13 115
    expr {[deck_reads div_count.sp] eq [lsort [dict keys [setup_params]]]}
} -result 1

test setup-3 {reset deck reads exactly what the writer gives} -body {
    div::reset_setup $setup_dir 4.0 {vlo 0.01 vhi 0.46} 16 115
    expr {[deck_reads div_reset.sp] eq [lsort [dict keys [setup_params]]]}
} -result 1

test setup-4 {reset releases as the reset times} -body {
    set tstop [div::reset_setup $setup_dir 4.0 {vlo 0.01 vhi 0.46} 16 115]
    set times [div::reset_times 4.0 16]
    set params [setup_params]
    list [expr {[dict get $params rel3] == [lindex [dict get $times releases] 3]}] \
        [expr {[dict get $params ast7] == [lindex [dict get $times asserts] 7]}] \
        [expr {$tstop == [dict get $times tstop]}]
} -result {1 1 1}

test setup-5 {fcount deck reads exactly what the writer gives} -body {
    div::fcount_setup $setup_dir 4.4 {vlo 0.01 vhi 0.46} 27 115
    expr {[deck_reads div_fcount.sp] eq [lsort [dict keys [setup_params]]]}
} -result 1

test setup-6 {ring deck reads exactly what the writer gives} -body {
    rename dco::predict dco::predict_kept
    proc dco::predict {band integ} { return {0.45 4.0e9} }
    set kept $dco::presets
    set dco::presets [dict create bias {vbp 0.43 follow 0.30 res 0.335 set 0.445}]
    try {
        spice::setup $setup_dir [div::ring_params 32 116]
    } finally {
        rename dco::predict {}
        rename dco::predict_kept dco::predict
        set dco::presets $kept
    }
    set params [setup_params]
    list [expr {[deck_reads div_ring.sp] eq [lsort [dict keys $params]]}] \
        [dict get $params b5] [dict get $params t6] [dict get $params t7] [dict get $params u2] [dict get $params vr0]
} -result {1 1 1 0 1 0.45}

test setup-7 {a swing without levels writes no setup} -body {
    file delete [file join $setup_dir setup.inc]
    catch {div::count_setup $setup_dir 4.4 {f_hz 4.1e9} 13 115}
    file exists [file join $setup_dir setup.inc]
} -result 0

unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
file delete -force $setup_dir

# RETRY WITH A FINER STEP
# The fake ngspice prints the deck as its log, so each deck below is the log of a run.

set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temp sairo-div-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin] [file join $scratch run]
file copy [file join $cases spice_fake_ngspice.sh] [file join $scratch bin ngspice]
file attributes [file join $scratch bin ngspice] -permissions 0755

# A run at 115 steps a cycle stops with a step too small (or with the given line), a finer
# one ends at 1 ns
proc fake_deck {dir first_line steps} {
    set fh [open [file join $dir deck.sp] w]
    if {$steps == 115} {
        puts $fh $first_line
    } else {
        puts $fh "tran_end = 1e-9"
    }
    close $fh
    lappend ::steps_used $steps
    return 1e-9
}

proc fake_steps {first_line} {
    global env scratch
    set ::steps_used {}
    set path $env(PATH)
    set env(PATH) [file join $scratch bin]:$path
    try {
        div::run_steps [file join $scratch run] deck.sp \
            [list fake_deck [file join $scratch run] $first_line]
    } finally {
        set env(PATH) $path
    }
    return $::steps_used
}

test steps-1 {a step too small is run again once with the finer step} -body {
    fake_steps "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-23"
} -errorOutput {*stopped on its time step; run again at 200 steps a cycle*} -match glob -result {115 200}

proc lacks {expected actual} {
    return [expr {[string first [string tolower $expected] [string tolower $actual]] < 0}]
}
customMatch lacks lacks

test steps-3 {the notice does not repeat the failure text of ngspice} -body {
    fake_steps "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-23"
} -match lacks -errorOutput {timestep too small} -result {timestep too small}

test steps-2 {other failures are not run again} -body {
    fake_steps "Error: unknown subckt: sairo_div"
} -returnCodes error -match glob -result {ngspice failed in *unknown subckt*}

# RUNS SIDE BY SIDE
# Each job's deck is the log of its run. The fake ngspice notes its start and end by folder
# in a trace file, so the order of the runs can be read back.

file mkdir [file join $scratch trace-bin]
file copy [file join $cases div_fake_ngspice.sh] [file join $scratch trace-bin ngspice]
file attributes [file join $scratch trace-bin ngspice] -permissions 0755

# A job whose run takes wait seconds and ends at 1 ns, or at the first step prints first_line
proc trace_deck {dir wait first_line steps} {
    set fh [open [file join $dir deck.sp] w]
    puts $fh "wait $wait"
    if {$steps == 115 && $first_line ne ""} {
        puts $fh $first_line
    } else {
        puts $fh "tran_end = 1e-9"
    }
    close $fh
    return 1e-9
}

# jobs: {folder wait first_line} each. Returns the results and the trace.
proc trace_jobs {jobs parallel} {
    global env scratch
    set trace [file join $scratch trace.txt]
    file delete $trace
    close [open $trace w]
    set list {}
    foreach job $jobs {
        lassign $job folder wait first_line
        set dir [file join $scratch $folder]
        file delete -force $dir
        file mkdir $dir
        lappend list [list $dir deck.sp [list trace_deck $dir $wait $first_line]]
    }
    set path $env(PATH)
    set env(PATH) [file join $scratch trace-bin]:$path
    set env(DIV_FAKE_TRACE) $trace
    set poll $div::poll_ms
    set div::poll_ms 20
    try {
        set failed [catch {div::run_jobs $list $parallel} result]
    } finally {
        set env(PATH) $path
        set div::poll_ms $poll
    }
    set fh [open $trace]
    set lines [regexp -all -inline {\S+} [read $fh]]
    close $fh
    return [list $failed $result $lines]
}

# Most runs at once in a trace
proc most_at_once {lines} {
    set now 0
    set most 0
    foreach {event folder} $lines {
        if {$event eq "start"} { incr now } else { incr now -1 }
        set most [expr {max($most, $now)}]
    }
    return $most
}

set stop "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-23"

test jobs-1 {never more runs at once than allowed, and every job is run} -body {
    lassign [trace_jobs {{a 0.3 {}} {b 0.3 {}} {c 0.3 {}}} 2] failed result lines
    list $failed [most_at_once $lines] [llength $lines] [lsort -unique [lmap {event folder} $lines {set folder}]]
} -result {0 2 12 {a b c}}

test jobs-2 {runs are side by side when allowed} -body {
    lassign [trace_jobs {{a 0.3 {}} {b 0.3 {}} {c 0.3 {}}} 3] failed result lines
    list $failed [most_at_once $lines]
} -result {0 3}

test jobs-3 {a retry starts while the other run still goes on} -body {
    lassign [trace_jobs [list {slow 1.5 {}} [list stops 0 $stop]] 2] failed result lines
    list $failed [lmap r $result {dict get $r steps}] $lines
} -errorOutput {*stops/deck.sp stopped on its time step; run again at 200 steps a cycle*} -match glob \
    -result {0 {115 200} {start * start * end stops start stops end stops end slow}}

test jobs-4 {results in the order of the jobs, with CPU seconds} -body {
    lassign [trace_jobs {{a 0.4 {}} {b 0 {}}} 2] failed result lines
    list $failed [lmap r $result {dict get $r tstop}] \
        [lmap r $result {expr {[dict get $r cpu_s] >= 0 && [dict get $r cpu_s] < 1}}] [lrange $lines end-1 end]
} -result {0 {1e-9 1e-9} {1 1} {end a}}

test jobs-5 {a failure waits for the other run and starts no new one} -body {
    lassign [trace_jobs {{a 0 {Error: unknown subckt: sairo_div}} {b 1.5 {}} {c 0 {}}} 2] failed result lines
    list $failed $lines
} -match glob -result {1 {start * start * end a end b}}

test jobs-6 {the failure is raised with its log line} -body {
    lindex [trace_jobs {{a 0 {Error: unknown subckt: sairo_div}} {b 0.2 {}}} 2] 1
} -match glob -result {ngspice failed in */a/deck.log: Error: unknown subckt: sairo_div}

test jobs-7 {a second stop fails} -body {
    set div::steps_per_cycle {115 115}
    try {
        trace_jobs [list [list a 0 $stop]] 1
    } finally {
        set div::steps_per_cycle {115 200}
    }
} -match glob -errorOutput * -result {1 {ngspice failed in *Timestep too small*} {start a end a start a end a}}

test jobs-8 {a run that ends early fails} -body {
    lindex [trace_jobs {{a 0 {tran_end = 0.5e-9}}} 1] 1
} -match glob -result {ngspice run in */a/deck.log stopped at 0.5e-9 s of 1e-9 s}

test jobs-9 {no count of runs at once} -body {
    div::run_jobs {} 0
} -returnCodes error -result {parallel: '0' is not a count of at least 1}

test jobs-10 {garbled job} -body {
    div::run_jobs {{dir deck.sp}} 1
} -returnCodes error -result {div: job 'dir deck.sp' is not {dir deck command}}

test exited-1 {a running process, then an ended one} -body {
    set channel [open |[list sleep 0.3] w]
    set handle [dict create channel $channel]
    set before [spice::ended $handle]
    after 600
    set after [spice::ended $handle]
    close $channel
    list $before $after
} -result {0 1}

cleanupTests
file delete -force $scratch
