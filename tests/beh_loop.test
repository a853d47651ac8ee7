package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file dirname [info script]]]
while {![file exists [file join $root tb lib beh.tcl]]} {
    if {[file dirname $root] eq $root} { error "no tb/lib/beh.tcl above [info script]" }
    set root [file dirname $root]
}
source [file join $root tb lib beh.tcl]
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

# Count sequence and div of the divider table from count 0, over cycles clock edges
proc divider_run {m sw cycles} {
    set table [beh::divider_table]
    set count 0
    set counts {}
    set divs {}
    for {set k 0} {$k < $cycles} {incr k} {
        set index [expr {$count | ($sw << 5) | ($m << 6)}]
        set next 0
        for {set bit 0} {$bit < 5} {incr bit} {
            set next [expr {$next | ([string index $table [expr {$bit * 1024 + $index}]] << $bit)}]
        }
        lappend divs [string index $table [expr {5 * 1024 + $index}]]
        set count $next
        lappend counts $count
    }
    return [list $counts $divs]
}

# STRAPS
test straps-4ghz {plan values give band 32 and a code rounded down} -body {
    set s [beh::straps 4.0e9 $beh::dco]
    list [dict get $s band] [dict get $s integ] [dict get $s frequency]
} -result {32 79 3999750000.0}

test straps-3ghz {another target gives its own band and code} -body {
    set s [beh::straps 3.0e9 $beh::dco]
    list [dict get $s band] [dict get $s integ]
} -result {13 169}

test straps-range {a target past the top band fails} -body {
    beh::straps 6.0e9 $beh::dco
} -returnCodes error -match glob -result {*out of the DCO's range*}

# DIVIDER TABLE
test divider-16 {N = 16 counts 0 to 15, div rises at the wrap and holds for 8 counts} -body {
    lassign [divider_run 8 0 32] counts divs
    list [lrange $counts 0 16] [join [lrange $divs 0 15] ""]
} -result {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 0 1} 1111111000000001}

test divider-13 {N = 13 takes sw as the LSB, so M = 6 and sw = 1 wraps after 13} -body {
    lassign [divider_run 6 1 26] counts divs
    set wraps {}
    set k 1
    foreach c $counts {
        if {$c == 0} { lappend wraps $k }
        incr k
    }
    list $wraps [join [lrange $divs 13 25] ""]
} -result {{13 26} 1111100000001}

test divider-all {every N from 12 to 16 wraps every N edges} -body {
    set periods {}
    foreach n {12 13 14 15 16} {
        lassign [divider_run [expr {$n >> 1}] [expr {$n & 1}] [expr {2 * $n}]] counts
        lappend periods [expr {[lsearch -all $counts 0] eq [list [expr {$n - 1}] [expr {2 * $n - 1}]] ? $n : "bad"}]
    }
    set periods
} -result {12 13 14 15 16}

# DECK
test deck-ports {d_cosim gets din MSB first with clk last and dout with the word first} -setup {
    set dir [makeDirectory beh_deck]
} -body {
    set run [beh::write_deck $dir {library /nowhere/sairo_cosim.so n 13 kp 21 ki 300}]
    set fh [open [dict get $run deck]]
    set text [read $fh]
    close $fh
    regexp {Alogic \[\n(.*?) \] \[\n(.*?) \] logic} $text -> din dout
    set din [string map {+ ""} $din]
    set dout [string map {+ ""} $dout]
    list [llength $din] [lrange $din 0 6] [lrange $din 50 end] [lrange $din 19 25] \
        [llength $dout] [lindex $dout 0] [lrange $dout 8 10] [lindex $dout end] [dict get $run n]
} -cleanup {
    removeDirectory beh_deck
} -result {53 {one div zero one one zero one} {bb rst_n clk} {zero zero one zero one zero one} 61 word7 {lock div_rst gear} kpen0 13}

test deck-n-range {N outside 12 to 16 fails} -setup {
    set dir [makeDirectory beh_deck]
} -body {
    beh::write_deck $dir {library /nowhere/sairo_cosim.so n 17}
} -cleanup {
    removeDirectory beh_deck
} -returnCodes error -match glob -result {*outside 12 to 16*}

# ANALYSIS
test analyse-known {edge errors keep their sign, bb is the decision of its own edge} -body {
    set fh [open [file join $cases beh_log_good.txt]]
    set text [read $fh]
    close $fh
    set run [dict create table [file join $cases beh_table_good.txt] cycles 3]
    set r [beh::analyse $run $text]
    list {*}[dict get $r bb] {*}[dict get $r kp_trace] [dict get $r kp] \
        {*}[lmap e [dict get $r errors] { expr {$e * 1e12} }]
} -match near -result {0 0 1 0 16 17 17 30 20 -10 1e-6}

test analyse-cycles {a run with another count of reference edges fails} -body {
    set fh [open [file join $cases beh_log_good.txt]]
    set text [read $fh]
    close $fh
    beh::analyse [dict create table [file join $cases beh_table_good.txt] cycles 4] $text
} -returnCodes error -match glob -result {*3 reference edges for 4 cycles*}

test analyse-missing-column {a table without a kp probe fails} -body {
    set fh [open [file join $cases beh_log_good.txt]]
    set text [read $fh]
    close $fh
    beh::analyse [dict create table [file join $cases beh_table_nokp.txt] cycles 3] $text
} -returnCodes error -match glob -result {*v(o_kp0) missing*}

# SAMPLE
test sample-before {the last sample at or before t is taken} -body {
    list [beh::sample {0 1 2 3} {a b c d} 1.5] [beh::sample {0 1 2 3} {a b c d} 2] \
        [beh::sample {0 1 2 3} {a b c d} 3]
} -result {b c d}

test sample-outside {a time outside the run fails} -body {
    beh::sample {0 1 2 3} {a b c d} 3.5
} -returnCodes error -match glob -result {*no sample*}

# STEP RESPONSE
# Errors at 2 ps, then 10 ps less after edge 20, coming back at rate_ps a cycle
proc stepped {rate_ps} {
    set errors {}
    for {set k 0} {$k <= 20} {incr k} { lappend errors 2e-12 }
    set count [expr {int(round(10 / $rate_ps))}]
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {(-8 + $k * $rate_ps) * 1e-12}]
    }
    for {set k 0} {$k < 10} {incr k} { lappend errors [expr {$k % 2 ? 3e-12 : 2e-12}] }
    return $errors
}

test step-known {a 10 ps step coming back at 0.5 ps a cycle} -body {
    set r [beh::step_response [stepped 0.5] 20]
    list [expr {[dict get $r peak] * 1e12}] [dict get $r back] [expr {[dict get $r slew] * 1e12}]
} -match near -result {-10 20 0.5 1e-9}

test step-rate {a rate twice as fast halves the cycles back} -body {
    set r [beh::step_response [stepped 1] 20]
    list [dict get $r back] [expr {[dict get $r slew] * 1e12}]
} -match near -result {10 1 1e-9}

test step-sign {a step the other way is measured with its own sign} -body {
    set errors [lmap e [stepped 0.5] { expr {-$e} }]
    set r [beh::step_response $errors 20]
    list [expr {[dict get $r peak] * 1e12}] [expr {[dict get $r slew] * 1e12}]
} -match near -result {10 -0.5 1e-9}

test step-never-back {an error that stays away fails} -body {
    beh::step_response [lrange [stepped 0.5] 0 35] 20
} -returnCodes error -match glob -result {*did not come back*}

test step-garbled {a garbled error fails} -body {
    beh::step_response [lreplace [stepped 0.5] 25 25 oops] 20
} -returnCodes error -match glob -result {*not a finite number*}

# SLEW
test slew-centred {a DCO at N times the reference slews at half kp's P step either way} -body {
    list [expr {1e12 * [beh::slew 1 16 4.0e9 16]}] [expr {1e12 * [beh::slew 0 16 4.0e9 16]}]
} -match near -result {0.416 -0.416 1e-9}

test slew-offset {a slow DCO adds its drift to the slowing decision} -body {
    expr {1e12 * [beh::slew 1 16 3.99975e9 16]}
} -match near -result {0.666 1e-9}

# FIT
set blocks {f_target_hz 4e9 fref_hz 250e6 band 24 integ 157 band_step_hz 60e6 integ_lsb_hz 0.5e6
    p_unit_s 0.031e-12 bbpd_offset_s 1.65e-12 ref_to_bbq_s 56.8e-12}

test fit-known {f0 from the 4 GHz codes, punit twice the P unit over the period} -body {
    set fit [beh::fit $blocks]
    list [dict get $fit f0] [dict get $fit fband] [dict get $fit flsb] [dict get $fit punit] \
        [expr {[dict get $fit offset_s] * 1e12}] [expr {[dict get $fit bbq_delay_s] * 1e12}]
} -match near -result {2481500000.0 60e6 0.5e6 15.5 1.65 56.8 1e-6}

test fit-codes {another code moves f0 by its LSB} -body {
    dict get [beh::fit [dict replace $blocks integ 159]] f0
} -match near -result {2480500000.0 1e-3}

test fit-p-sign {a P unit that speeds the slowing decision up fails} -body {
    beh::fit [dict replace $blocks p_unit_s -0.031e-12]
} -returnCodes error -match glob -result {*slows the loop the wrong way}

test fit-missing {a missing measurement fails} -body {
    beh::fit [dict remove $blocks integ_lsb_hz]
} -returnCodes error -result {beh: block measurement integ_lsb_hz is missing}

test fit-garbled {a garbled measurement fails} -body {
    beh::fit [dict replace $blocks band_step_hz 60MHz]
} -returnCodes error -match glob -result {*'60MHz' is not a finite number}

# DETECTOR AND START IN THE DECK
proc deck_text {options} {
    set dir [makeDirectory beh_detector]
    beh::write_deck $dir [dict merge {library /nowhere/sairo_cosim.so} $options]
    set fh [open [file join $dir loop_beh.sp]]
    set text [read $fh]
    close $fh
    removeDirectory beh_detector
    return $text
}

proc delays {text} {
    regexp {\n\+ rise_delay=(\S+) fall_delay=\S+\n\.model detector_div} $text -> ref
    regexp {detector_div d_buffer rise_delay=(\S+) fall} $text -> div
    regexp {detector_q d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=(\S+) fall} $text -> q
    return [lmap v [list $ref $div $q] { expr {$v * 1e12} }]
}

test detector-late-divider {a positive offset delays the reference, and bbq comes at its delay} -body {
    delays [deck_text {offset_s 2e-12 bbq_delay_s 56e-12}]
} -match near -result {3 1.5 52 1e-6}

test detector-early-divider {a negative offset delays the divider} -body {
    delays [deck_text {offset_s -2e-12 bbq_delay_s 56e-12}]
} -match near -result {1 3.5 54 1e-6}

test detector-wiring {the bbq flop takes the delayed divider and reference} -body {
    regexp -line {^Abbq div_bbpd ref_bbpd zero zero bbq bbqb detector_q$} [deck_text {}]
} -result 1

test straps-given {given straps and their frequency set f0 and the deck's straps} -setup {
    set dir [makeDirectory beh_straps]
} -body {
    set run [beh::write_deck $dir {library /nowhere/sairo_cosim.so band 24 integ 165 f_start 4.0e9
        fband 60e6 flsb 0.5e6}]
    set fh [open [dict get $run deck]]
    set text [read $fh]
    close $fh
    regexp {f0=(\S+)} $text -> f0
    list [dict get $run band] [dict get $run integ] $f0
} -cleanup {
    removeDirectory beh_straps
} -match near -result {24 165 2477250000.0 1e-3}

test starts-align {edges from the aligned one on move by the alignment, the earlier ones stay} -body {
    lmap t [beh::reference_starts 5 10 2 0 2e-12 2] { expr {$t * 1e12} }
} -match near -result {0 4000 8002 12012 16012 1e-6}

test starts-lag {every edge after the first moves by the lag, the step on top after its edge} -body {
    lmap t [beh::reference_starts 4 10 1 -3e-12] { expr {$t * 1e12} }
} -match near -result {0 3997 8007 12007 1e-6}

# DIVIDER EDGES ON THE DCO'S TIME SCALE
test dco-edges-known {each divider edge is the last DCO edge before it plus the delay} -body {
    lmap t [beh::dco_edges {0 250e-12 500e-12} {253.6e-12 503.5e-12} 3.5e-12 0.3e-12] { expr {$t * 1e12} }
} -match near -result {253.5 503.5 1e-9}

test dco-edges-late {a divider edge further from its DCO edge than the limit fails} -body {
    beh::dco_edges {0 250e-12} {254.0e-12} 3.5e-12 0.3e-12
} -returnCodes error -match glob -result {*follows no DCO edge*}

test dco-edges-early {a divider edge before any DCO edge plus the delay fails} -body {
    beh::dco_edges {250e-12 500e-12} {252e-12} 3.5e-12 0.3e-12
} -returnCodes error -match glob -result {*follows no DCO edge*}

test dco-edges-garbled {a garbled DCO edge fails} -body {
    beh::dco_edges {0 oops} {253.6e-12} 3.5e-12 0.3e-12
} -returnCodes error -match glob -result {*not a finite number*}

proc analyse_ph0 {table maxstep} {
    set fh [open [file join $::cases beh_log_good.txt]]
    set text [read $fh]
    close $fh
    beh::analyse [dict create table [file join $::cases $table] cycles 3 div_delay_s 3.5e-12 \
        maxstep $maxstep] $text
}

test analyse-dco-edges {with the divider delay given, errors come from the ph0 crossings} -body {
    lmap e [dict get [analyse_ph0 beh_table_ph0.txt 0.5e-12] errors] { expr {$e * 1e12} }
} -match near -result {29.8 19.7 -10.5 1e-6}

test analyse-dco-step {a divider edge later than one time step after its ph0 crossing fails} -body {
    analyse_ph0 beh_table_ph0.txt 0.2e-12
} -returnCodes error -match glob -result {*edge at 4.03e-9 s follows no DCO edge by 3.5 to 3.75 ps}

test analyse-no-ph0 {with the divider delay given, a table without ph0 fails} -body {
    analyse_ph0 beh_table_good.txt 0.5e-12
} -returnCodes error -match glob -result {*v(ph0) missing*}

# REPLAYED DECISIONS
proc select_output {table detected replay replaying} {
    string index $table [expr {$detected + 2 * $replay + 4 * $replaying}]
}

test deck-replay {bbq takes the replayed decisions up to their last edge, the detector's after} -body {
    set text [deck_text {replay {1 0 1} cycles 6 offset_s 2e-12 bbq_delay_s 56e-12}]
    regexp {table_values="([01]+)"\nVreplay} $text -> table
    regexp {Vreplay replay 0 pwl\(\n\+ ([^)]*) \)} $text -> replay
    regexp {Vreplaying replaying 0 pwl\(([^)]*)\)} $text -> replaying
    set outputs {}
    foreach combination {{0 1 0} {1 0 0} {0 0 1} {1 0 1} {0 1 1} {1 1 1}} {
        lappend outputs [select_output $table {*}$combination]
    }
    list $outputs [join $replay] [join $replaying] \
        [regexp -line {^Abbq div_bbpd ref_bbpd zero zero detected detectedb detector_q$} $text] \
        [regexp -line {^Aselect \[detected replay_q replaying_q\] \[bbq\] select$} $text] \
        [format %.3f [lindex [delays $text] 2]]
} -result {{0 1 0 0 1 1} {0 0.7 3e-09 0.7 3.02e-09 0 7e-09 0 7.02e-09 0.7} {0 0.7 1.1e-08 0.7 1.102e-08 0} 1 1 51.000}

test deck-replay-level {a replayed decision other than 0 or 1 fails} -body {
    deck_text {replay {1 2 0} cycles 6}
} -returnCodes error -match glob -result {*decision '2' is not 0 or 1}

test deck-replay-long {more decisions than edges fails} -body {
    deck_text {replay {1 0 1 0} cycles 4}
} -returnCodes error -match glob -result {*4 decisions to replay in a run of 4 edges}

# FOLLOWING A LOCK RUN
set straps {band 32 integ 134 kp 64 ki 64 mode 0 n 16 skip 1}

test lock-options-known {straps, f_start half an LSB above the strap code, one replayed decision} -body {
    set options [beh::lock_options $fit $straps 4.00293e9 1 14 90e-12]
    list [dict get $options band] [dict get $options integ] [dict get $options mode] [dict get $options n] \
        [dict get $options f_start] [dict get $options cycles] [dict get $options replay] \
        [expr {[dict get $options lag_s] * 1e12}] [dict get $options punit] [dict exists $options skip]
} -result {32 134 0 16 4003180000.0 15 1 90.0 15.5 0}

test lock-options-deck {the deck's DCO runs at the given frequency at the strap code} -setup {
    set dir [makeDirectory beh_lock]
} -body {
    set run [beh::write_deck $dir [dict merge [beh::lock_options $fit $straps 4.00293e9 0 14 0.0] \
        {library /nowhere/sairo_cosim.so}]]
    set fh [open [dict get $run deck]]
    set text [read $fh]
    close $fh
    regexp {f0=(\S+) fband=(\S+) flsb=(\S+)} $text -> f0 fband flsb
    list [expr {$f0 + 32 * $fband + 134 * $flsb}] [regexp {Vreplaying replaying 0 pwl\(0 0.7 3e-09 0.7} $text]
} -cleanup {
    removeDirectory beh_lock
} -match near -result {4.00293e9 1 1e-3}

test lock-options-decision {a strap-loading decision other than 0 or 1 fails} -body {
    beh::lock_options $fit $straps 4.0e9 x 14 0.0
} -returnCodes error -match glob -result {*decision 'x' is not 0 or 1}

test lock-options-straps {straps without N fail} -body {
    beh::lock_options $fit [dict remove $straps n] 4.0e9 1 14 0.0
} -returnCodes error -result {beh: the straps have no n}

test lock-options-garbled {a garbled frequency fails} -body {
    beh::lock_options $fit $straps 4GHz 1 14 0.0
} -returnCodes error -match glob -result {*'4GHz' is not a finite number}

test relag-known {a first edge 2 ps late asks for the reference 2 ps later, and the other way} -body {
    list [expr {[beh::relag 90e-12 -32e-12 -34e-12] * 1e12}] [expr {[beh::relag 90e-12 -36e-12 -34e-12] * 1e12}]
} -match near -result {92 88 1e-9}

test relag-garbled {a garbled edge difference fails} -body {
    beh::relag 90e-12 late -34e-12
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
