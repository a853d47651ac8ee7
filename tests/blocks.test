package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root tb lib blocks.tcl]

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

proc read_case {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# Rising edges of a ring whose period is period0 while bbq is low and period1 while it is
# high, with bbq switching at the boundaries to the levels given. The phase grows linearly
# within each stretch, so the cycles in a stretch are exactly its length over its period.
proc ring_edges {start boundaries levels period0 period1 stop {offset 0.0}} {
    set edges {}
    set t [expr {$start + $offset}]
    while {$t < $stop} {
        lappend edges $t
        set remaining 1.0
        while {$remaining > 0} {
            set period $period0
            set end Inf
            foreach a [lrange $boundaries 0 end-1] b [lrange $boundaries 1 end] level $levels {
                if {$t >= $a && $t < $b && $level} { set period $period1 }
            }
            foreach a $boundaries {
                if {$a > $t} { set end $a; break }
            }
            set cycles [expr {($end - $t) / $period}]
            if {$cycles >= $remaining} {
                set t [expr {$t + $remaining * $period}]
                set remaining 0
            } else {
                set remaining [expr {$remaining - $cycles}]
                set t $end
            }
        }
    }
    return $edges
}

proc eight_lanes {period0 period1} {
    set lanes {}
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lanes [ring_edges 0.5e-9 $::boundaries $::levels $period0 $period1 18e-9 [expr {$k * $period0 / 8.0}]]
    }
    return $lanes
}

# Cycles a ring of periods period0 and period1 makes in 4 ns of each level
set reference 4e-9
set boundaries {1e-9 5e-9 9e-9 13e-9 17e-9}
set levels {1 0 1 0}

# PHASE AND P STEP
test phase-fraction {phase halfway through the third period} -match near -body {
    blocks::phase_at {0 1e-9 2e-9 3e-9} 2.5e-9
} -result {2.5 1e-12}

test phase-outside {a time beyond the edges fails} -body {
    blocks::phase_at {0 1e-9 2e-9} 2.5e-9
} -returnCodes error -match glob -result {*outside the edges*}

test advances-known {4 ns at 250 ps and at 250.5 ps periods} -match near -body {
    blocks::advances [eight_lanes 250e-12 250.5e-12] $boundaries
} -result [list [expr {4e-9 / 250.5e-12}] 16.0 [expr {4e-9 / 250.5e-12}] 16.0 0.0005]

# The slower bbq = 1 cycles make 0.0319 cycles fewer, so bbq = 1 adds half of that, 4.0 ps
# at the mean period of 250.25 ps, against the centre: 31.46 fs for each of 127 units
test p-step-known {a slower ring at bbq = 1 gives a positive step of the known size} -match near -body {
    set advances [blocks::advances [eight_lanes 250e-12 250.5e-12] $boundaries]
    set period [expr {16e-9 / [tcl::mathop::+ {*}$advances]}]
    expr {[blocks::p_step_s $advances $levels $period 127] * 1e15}
} -result {31.46 0.3}

test p-step-swapped {a faster ring at bbq = 1 gives a negative step} -match near -body {
    set advances [blocks::advances [eight_lanes 250e-12 249.5e-12] $boundaries]
    set period [expr {16e-9 / [tcl::mathop::+ {*}$advances]}]
    expr {[blocks::p_step_s $advances $levels $period 127] * 1e15}
} -result {-31.52 0.3}

test p-step-drift {a steady drift of the ring leaves the level effect unchanged} -match near -body {
    blocks::level_effect {15.9 16.1 15.92 16.12} {1 0 1 0}
} -result {-0.19 1e-9}

test p-step-drift-rising {the same effect with the other drift sign and bbq starting high} -match near -body {
    blocks::level_effect {16.5 16.0 16.3 15.8 16.1} {0 1 0 1 0}
} -result {-0.4 1e-9}

test p-step-one-level {bbq held at one level fails} -body {
    blocks::level_effect {16 16 16 16} {1 1 1 1}
} -returnCodes error -match glob -result {*one value only*}

test p-step-garbled {a garbled cycle count fails} -body {
    blocks::level_effect {16 abc 16 16} {1 0 1 0}
} -returnCodes error -match glob -result {*not a finite number*}

test p-step-three {three cycles give the level effect less a steady drift} -match near -body {
    blocks::level_effect {15.97 16.01 15.99} {1 0 1}
} -result {-0.03 1e-9}

test p-step-short {two cycles cannot hold level and drift apart} -body {
    blocks::level_effect {16 16.1} {1 0}
} -returnCodes error -match glob -result {*at least 3*}

test p-step-level {a bbq level other than 0 or 1 fails} -body {
    blocks::level_effect {16 16 16 16} {1 0 2 0}
} -returnCodes error -match glob -result {*not 0 or 1*}

# STATIC UNIT
test static-known {8 MHz between the levels at 4 GHz with 127 units} -match near -body {
    blocks::static_unit_ppm {{0 4.0040e9} {1 3.9960e9} {0 4.0040e9} {1 3.9960e9}} 127
} -result {15.748 0.002}

test static-swapped {bbq = 1 faster gives a negative unit} -match near -body {
    blocks::static_unit_ppm {{0 3.9960e9} {1 4.0040e9}} 127
} -result {-15.748 0.002}

test static-one-level {windows at one level fail} -body {
    blocks::static_unit_ppm {{0 4e9} {0 4e9}} 127
} -returnCodes error -match glob -result {*one value only*}

test static-garbled {a garbled frequency fails} -body {
    blocks::static_unit_ppm {{0 4e9} {1 NaN}} 127
} -returnCodes error -match glob -result {*not a finite number*}

# TIME CONSTANT
proc settling {tau {ripple 0.0}} {
    set points {}
    for {set i 0} {$i < 10} {incr i} {
        set t [expr {($i + 0.5) * 250e-12}]
        lappend points [list $t [expr {0.43 + 2.5e-4 * (1.0 - exp(-$t / $tau)) + $ripple * (($i % 2) - 0.5)}]]
    }
    return $points
}

test tau-known {0.6 ns settling} -match near -body {
    expr {[blocks::time_constant [settling 0.6e-9] 0.0] * 1e9}
} -result {0.6 0.001}

test tau-double {1.2 ns settling is not read as 0.6 ns} -match near -body {
    expr {[blocks::time_constant [settling 1.2e-9] 0.0] * 1e9}
} -result {1.2 0.001}

test tau-ripple {a 5 uV residue of the ripple moves 0.6 ns by under 10 %} -match near -body {
    expr {[blocks::time_constant [settling 0.6e-9 5e-6] 0.0] * 1e9}
} -result {0.6 0.06}

test tau-flat {a vr that does not move fails} -body {
    set points {}
    for {set i 0} {$i < 10} {incr i} { lappend points [list [expr {$i * 250e-12}] 0.43] }
    blocks::time_constant $points 0.0
} -returnCodes error -match glob -result {*do not move*}

test tau-few {five points fail} -body {
    blocks::time_constant [lrange [settling 0.6e-9] 0 4] 0.0
} -returnCodes error -match glob -result {*at least 6*}

test tau-garbled {a garbled point fails} -body {
    blocks::time_constant [lreplace [settling 0.6e-9] 3 3 {1e-9 x}] 0.0
} -returnCodes error -match glob -result {*not a finite number*}

# P STEP TABLE
# Eight lanes at periods period0 (bbq low) and period1 (bbq high) from the bbq edges at 1.03 ns
# and every 4 ns, vr flat at 0.433 V until the integral bit switches at 17.03 ns and then
# settling by 0.25 mV with 0.6 ns. Table ring: 16 GHz/V about 0.433 V.
proc pstep_table {period0 period1} {
    set dt 2e-12
    set stop 19.4e-9
    set first 1.03e-9
    set bounds {}
    foreach k {0 1 2 3 4} { lappend bounds [expr {$first + $k * 4e-9}] }
    set levels {1 0 1 0}
    set table [dict create time {}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $dt}]} { dict lappend table time $t }
    set times [dict get $table time]
    for {set k 0} {$k < 8} {incr k} {
        set edges [ring_edges 0.1e-9 $bounds $levels $period0 $period1 [expr {$stop + 1e-9}] [expr {$k * $period0 / 8.0}]]
        set values {}
        set j 0
        foreach t $times {
            while {$j < [llength $edges] - 1 && [lindex $edges $j+1] <= $t} { incr j }
            set e [lindex $edges $j]
            set p [expr {[lindex $edges $j+1] - $e}]
            # 10 ps linear edges, so that crossings interpolate exactly
            set into [expr {$t - $e}]
            if {$into < 0} {
                lappend values 0.0
            } elseif {$into < $p / 2.0} {
                lappend values [expr {0.7 * min(1.0, $into / 10e-12)}]
            } else {
                lappend values [expr {0.7 * max(0.0, 1.0 - ($into - $p / 2.0) / 10e-12)}]
            }
        }
        dict set table v(lane$k) $values
    }
    foreach t $times {
        set q 0.0
        foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] level $levels {
            if {$t >= $a && $t < $b} { set q [expr {$level ? 0.7 : 0.0}] }
        }
        dict lappend table v(bbq) $q
        dict lappend table v(istep) [expr {$t >= [lindex $bounds end] ? 0.7 : 0.0}]
        set settle [expr {$t < [lindex $bounds end] ? 0.0 : 1.0 - exp(-($t - [lindex $bounds end]) / 0.6e-9)}]
        dict lappend table v(xdco.vr) [expr {0.433 + 2.5e-4 * $settle}]
    }
    return $table
}
set dco::presets [dict create ring_v {0.40 0.42 0.44 0.46} ring_f {3.472e9 3.792e9 4.112e9 4.432e9}]

test pstep-table {steps, static unit and time constant of a known table} -match near -body {
    set figures [blocks::p_step_figures [pstep_table 250e-12 250.5e-12] {1 0 1 0} 127 4e-9 0.7]
    list [expr {[dict get $figures p_unit_s] * 1e15}] [dict get $figures p_unit_ppm_static] \
        [expr {[dict get $figures vr_tau_s] * 1e9}]
} -result {31.46 15.73 0.6 0.3}

test pstep-table-swapped {a ring that speeds up at bbq = 1 gives negative figures} -match near -body {
    set figures [blocks::p_step_figures [pstep_table 250e-12 249.5e-12] {1 0 1 0} 127 4e-9 0.7]
    list [expr {[dict get $figures p_unit_s] * 1e15}] [dict get $figures p_unit_ppm_static]
} -result {-31.52 -15.76 0.3}

test pstep-table-levels {bbq edges that do not match the levels fail} -body {
    blocks::p_step_figures [pstep_table 250e-12 250.5e-12] {1 0 1 0 1} 127 4e-9 0.7
} -returnCodes error -match glob -result {*bbq edges for the levels*}

test pstep-table-missing {a table without vr fails} -body {
    blocks::p_step_figures [dict remove [pstep_table 250e-12 250.5e-12] v(xdco.vr)] {1 0 1 0} 127 4e-9 0.7
} -returnCodes error -match glob -result {*no v(xdco.vr)*}

# TUNING CORRECTION
test correction-between {ratio halfway between two anchors, given in either order} -match near -body {
    list [blocks::correction {{3.0e9 0.99} {4.0e9 0.97}} 3.5e9] [blocks::correction {{4.0e9 0.97} {3.0e9 0.99}} 3.5e9]
} -result {0.98 0.98 1e-12}

test correction-held {the outer anchors hold beyond them, in either order} -match near -body {
    list [blocks::correction {{3.0e9 0.99} {4.0e9 0.97}} 2.5e9] [blocks::correction {{4.0e9 0.97} {3.0e9 0.99}} 4.5e9]
} -result {0.99 0.97 1e-12}

test correction-one {a single anchor fails} -body {
    blocks::correction {{3.0e9 0.99}} 3.5e9
} -returnCodes error -match glob -result {*at least 2*}

test correction-garbled {a garbled anchor fails} -body {
    blocks::correction {{3.0e9 0.99} {4.0e9 nan}} 3.5e9
} -returnCodes error -match glob -result {*not a finite number*}

# TEMPERATURES AND RUN CONDITIONS
test temp-typical {20 K above 25 C} -body { blocks::other_temp 25 } -result 45.0
test temp-hot {20 K below 125 C} -body { blocks::other_temp 125 } -result 105.0
test temp-cold {20 K above -40 C} -body { blocks::other_temp -40 } -result -20.0
test temp-outside {a corner outside the range fails} -body {
    blocks::other_temp 150
} -returnCodes error -match glob -result {*outside*}

test log-good {a log at 45 C and 0.735 V} -body {
    blocks::check_log good [read_case blocks_log_good.txt] 45.0 0.735
} -result {}

test log-temp-ignored {a run left at the header's 25 C fails} -body {
    blocks::check_log good [read_case blocks_log_good.txt] 25.0 0.735
} -returnCodes error -match glob -result {*ran at 45*}

test log-vdd-ignored {a run at another supply fails} -body {
    blocks::check_log good [read_case blocks_log_good.txt] 45.0 0.7
} -returnCodes error -match glob -result {*supply was*}

test log-missing {a log without the temperature line fails} -body {
    blocks::check_log cut [read_case blocks_log_notemp.txt] 45.0 0.735
} -returnCodes error -match glob -result {*no value for run_temp*}

# DECK
set env(SIGNOFF_HEADER) [file join $cases blocks_header.spice]
set env(SIGNOFF_NETLIST) [file join $cases blocks_header.spice]
set env(SIGNOFF_VDD) 0.7

set env(SIGNOFF_TEMP) 25

proc setup_lines {dir} {
    set fh [open [file join $dir setup.inc]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

proc drive_lines {dir} {
    set fh [open [file join $dir drive.inc]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

test deck-order {the run's temperature and supply follow the header} -body {
    set dir [makeDirectory blocks_deck]
    set path [blocks::deck $dir [dict create band 24 integ 157 vr 0.433 tstop 1e-9 temp 45.0 vdd 0.735]]
    set lines [setup_lines $dir]
    set header [lsearch -glob $lines ".include*blocks_header.spice"]
    list [file tail $path] [expr {[lsearch $lines ".param celsius=45.0"] > $header}] \
        [expr {[lsearch $lines ".param vdd=0.735"] > $header}] [lindex [drive_lines $dir] 2]
} -result {blocks_dco.sp 1 1 {Vistep src_istep 0 pwl(0 0.735)}}

test deck-corner {without its own, a run takes the corner's temperature and keeps the header's supply} -body {
    set dir [makeDirectory blocks_deck]
    blocks::deck $dir [dict create band 24 integ 157 vr 0.433 tstop 1e-9]
    set lines [setup_lines $dir]
    list [lsearch -inline -glob $lines ".param celsius=*"] [lsearch -inline -glob $lines ".param vdd=*"]
} -result {{.param celsius=25} {}}

test deck-drivers {bbq, bbqb and the stepped bit come from the run's events, kpen as its code} -body {
    set dir [makeDirectory blocks_deck]
    blocks::deck $dir [dict create band 24 integ 157 vr 0.433 tstop 1e-9 kpen 127 bbq {0 0 1e-9 1} step {0 1 2e-9 0}]
    set lines [setup_lines $dir]
    list {*}[drive_lines $dir] [lsearch -inline -glob $lines ".param kpen=*"] [lsearch -inline -glob $lines ".param bbq0=*"]
} -result {{Vbbq src_bbq 0 pwl(0 0.0 1e-9 0.0 1.02e-9 0.7)} {Vbbqb src_bbqb 0 pwl(0 0.7 1e-9 0.7 1.02e-9 0.0)} {Vistep src_istep 0 pwl(0 0.7 2e-9 0.7 2.02e-9 0.0)} {.param kpen=127} {.param bbq0=0}}

test deck-step-level {a stepped bit that starts away from the code fails} -body {
    set dir [makeDirectory blocks_deck]
    blocks::deck $dir [dict create band 24 integ 157 vr 0.433 tstop 1e-9 step {0 0 2e-9 1}]
} -returnCodes error -match glob -result {*starts away from the integral code*}

test deck-step-low {integral 149 has ibin3 low, so its step starts low} -body {
    set dir [makeDirectory blocks_deck]
    blocks::deck $dir [dict create band 24 integ 149 vr 0.433 tstop 1e-9 step {0 0 2e-9 1}]
    lindex [drive_lines $dir] 2
} -result {Vistep src_istep 0 pwl(0 0.0 2e-9 0.0 2.02e-9 0.7)}

test deck-kpen {kpen 128 fails} -body {
    blocks::deck [makeDirectory blocks_deck] [dict create band 24 integ 157 vr 0.433 tstop 1e-9 kpen 128]
} -returnCodes error -result {blocks deck: kpen '128' is not 0..127}

test deck-missing {settings without vr fail} -body {
    blocks::deck [makeDirectory blocks_deck] [dict create band 24 integ 157 tstop 1e-9]
} -returnCodes error -result {blocks deck: no vr}

# Pin levels of a deck's code pins from its own expressions, in the order of sairo_dco's pins
proc deck_pins {deck nets values} {
    set fh [open [file join $::root tb $deck]]
    set text [read $fh]
    close $fh
    set bits {}
    foreach net $nets {
        if {![regexp -line "^x\\w+ $net code_pin on=\\{(.*)\\}$" $text -> formula]} { error "no code pin for $net" }
        lappend bits [expr {int([expr [string map $values $formula]])}]
    }
    return $bits
}

test deck-pins {kpen 77 on the deck's P bank pins, and istep in the place of ibin3} -body {
    set fh [open [file join $root tb blocks_dco.sp]]
    set text [read $fh]
    close $fh
    regexp {\nxdco vdd_dco 0 vbp ([^\n]*)\n\+ ([^\n]*)\n\+ ([^\n]*)\n} $text -> first second third
    list [deck_pins blocks_dco.sp {kpen6 kpen5 kpen4 kpen3 kpen2 kpen1 kpen0} {kpen 77.0}] \
        [lindex [concat $first $second $third] 21] [llength [concat $first $second $third]]
} -result {{1 0 0 1 1 0 1} istep 34}

# JSON
proc good_data {} {
    return [dict create corner tt vdd 0.7 temp 25 fref_hz 250e6 n 16 f_target_hz 4e9 band 24 integ 157 \
        band_step_hz 5.53e7 integ_lsb_hz 4.84e5 integ_codes 256 band_step_lsb 114.3 \
        tuning {{23 3.869e9 3.994e9} {24 3.924e9 4.048e9}} p_unit_ppm_static 15.6 p_unit_s 1.6e-14 \
        vr_tau_s 6.1e-10 bbpd_offset_s 2.5e-12 ref_to_bbq_s 9.1e-11 div_delay_s 1.05e-10 \
        dfdt_hz_per_k -2.1e6 dfdvdd_hz_per_v 4.2e9]
}

test json-known {the text of a known set} -body {
    blocks::json_text [good_data]
} -result [read_case blocks_json_good.json]

test json-nan {a value that is not finite fails} -body {
    blocks::json_text [dict replace [good_data] p_unit_s NaN]
} -returnCodes error -match glob -result {*p_unit_s*not a finite number*}

test json-garbled {a garbled value fails} -body {
    blocks::json_text [dict replace [good_data] vr_tau_s 0.6ns]
} -returnCodes error -match glob -result {*vr_tau_s*not a finite number*}

test json-missing {a missing key fails} -body {
    blocks::json_text [dict remove [good_data] div_delay_s]
} -returnCodes error -match glob -result {*no value for div_delay_s*}

test json-unknown {a key outside the interface fails} -body {
    blocks::json_text [dict replace [good_data] p_unit 1.0]
} -returnCodes error -match glob -result {*unknown key p_unit*}

test json-tuning-row {a tuning row without its top frequency fails} -body {
    blocks::json_text [dict replace [good_data] tuning {{23 3.869e9}}]
} -returnCodes error -match glob -result {*not {band f0 f255}*}

test json-tuning-inf {an infinite tuning frequency fails} -body {
    blocks::json_text [dict replace [good_data] tuning {{23 3.869e9 Inf}}]
} -returnCodes error -match glob -result {*not a finite number*}

test json-hex {an integer in another base is written in decimal} -body {
    blocks::json_number 0x10 n
} -result 16

test json-far {the far end and the step errors are written after the interface's keys} -body {
    set data [dict merge [good_data] [dict create mismatch_seed 23 band_step_errors {{32 34.2 1.16e7}} \
        far [dict create temp -40 tuning {{23 4.2e9 4.3e9} {24 4.25e9 4.35e9}} integ_lsb_hz 4.9e5 \
            band_step_hz 5.6e7 band_step_lsb 114.0 p_unit_s 1.5e-14 vr_tau_s 5e-10 dfdt_hz_per_k -2.5e6]]]
    lrange [split [blocks::json_text $data] \n] end-4 end-2
} -result {{  "mismatch_seed": 23,} {  "band_step_errors": [[32, 34.2, 11600000]],} {  "far": {"temp": -40, "tuning": [[23, 4200000000, 4300000000], [24, 4250000000, 4350000000]], "integ_lsb_hz": 490000, "band_step_hz": 56000000, "band_step_lsb": 114, "p_unit_s": 1.5e-14, "vr_tau_s": 5e-10, "dfdt_hz_per_k": -2500000}}}

test json-far-missing {a far end without its P unit fails} -body {
    blocks::json_text [dict merge [good_data] [dict create far [dict create temp -40 tuning {{23 4.2e9 4.3e9}} \
        integ_lsb_hz 4.9e5 band_step_hz 5.6e7 band_step_lsb 114.0 vr_tau_s 5e-10 dfdt_hz_per_k -2.5e6]]]
} -returnCodes error -match glob -result {*far end has no p_unit_s*}

test json-far-unknown {an unknown far key fails} -body {
    blocks::json_text [dict merge [good_data] [dict create far [dict create temp -40 tuning {{23 4.2e9 4.3e9}} \
        integ_lsb_hz 4.9e5 band_step_hz 5.6e7 band_step_lsb 114.0 p_unit_s 1.5e-14 vr_tau_s 5e-10 \
        dfdt_hz_per_k -2.5e6 band 24]]]
} -returnCodes error -match glob -result {*unknown far key band*}

test json-errors-row {a step error row without its frequency fails} -body {
    blocks::json_text [dict merge [good_data] [dict create band_step_errors {{32 34.2}}]]
} -returnCodes error -match glob -result {*not {carry lsb hz}*}

# BAND STEPS UNDER MISMATCH
test step-known {115 LSB up, and the same currents in the other order give -115} -match near -body {
    blocks::step_lsb {1.0e-3 1.115e-3 1.255e-3 1.115e-3 1.0e-3 1.37e-3}
} -result {115.0 -115.0 1e-9}

test step-lsb-scale {a doubled integral LSB halves the step} -match near -body {
    blocks::step_lsb {1.0e-3 1.115e-3 1.51e-3}
} -result {57.5 1e-9}

test step-count {currents that are not three a carry fail} -body {
    blocks::step_lsb {1.0e-3 1.115e-3}
} -returnCodes error -match glob -result {*not three a carry*}

test step-garbled {a garbled current fails} -body {
    blocks::step_lsb {1.0e-3 1.1mA 1.255e-3}
} -returnCodes error -match glob -result {*not a finite number*}

test step-flat {an integral code that adds nothing fails} -body {
    blocks::step_lsb {1.0e-3 1.115e-3 1.0e-3}
} -returnCodes error -match glob -result {*adds no current*}

test worst-seed {the seed with the largest error, in either order} -body {
    list [blocks::worst_seed {{11 {1.0 -5.0 2.0}} {23 {3.0 4.0 -4.5}}}] \
        [blocks::worst_seed {{23 {3.0 4.0 -4.5}} {11 {1.0 -5.0 2.0}}}]
} -result {{11 {1.0 -5.0 2.0}} {11 {1.0 -5.0 2.0}}}

test worst-seed-none {no seeds fail} -body {
    blocks::worst_seed {}
} -returnCodes error -match glob -result {*no seeds*}

test worst-seed-garbled {a garbled error fails} -body {
    blocks::worst_seed {{11 {1.0 x 2.0}}}
} -returnCodes error -match glob -result {*not a finite number*}

test spread-known {mean, rms and signed worst} -match near -body {
    blocks::spread {3.0 -4.0 1.0}
} -result {0.0 2.9439 -4.0 1e-4}

test spread-orders {the signed worst in either order} -body {
    list [lindex [blocks::spread {4.0 -4.5 1.0}] 2] [lindex [blocks::spread {1.0 -4.5 4.0}] 2]
} -result {-4.5 -4.5}

test dac-currents {currents read from a log in order} -body {
    blocks::dac_currents "dac_current_0 = 5.345124430107e-03\nother = 1\ndac_current_1 = 5.452870777731e-03\n" 2
} -result {5.345124430107e-03 5.452870777731e-03}

test dac-currents-missing {a missing operating point fails} -body {
    blocks::dac_currents "dac_current_0 = 5.3e-03\n" 2
} -returnCodes error -match glob -result {*no value for dac_current_1*}

test dac-currents-garbled {a garbled current fails} -body {
    blocks::dac_currents "dac_current_0 = 5.3e-03\ndac_current_1 = nan\n" 2
} -returnCodes error -match glob -result {*no value for dac_current_1*}

test dac-currents-negative {a current into the DAC fails} -body {
    blocks::dac_currents "dac_current_0 = -5.3e-03\n" 1
} -returnCodes error -match glob -result {*not positive*}

test dac-control {band 32 at integral 0 with band 5 high alone, then its operating point} -body {
    set lines [split [blocks::dac_control {{32 0 0.45} {31 255 0.46}} 0.7] \n]
    list [lrange $lines 2 7] [lrange $lines 27 30] [lsearch -all -inline $lines "alter vt0 = *"] [lindex $lines end-1]
} -result {{{alter vb5 = 0.7} {alter vb4 = 0.0} {alter vb3 = 0.0} {alter vb2 = 0.0} {alter vb1 = 0.0} {alter vb0 = 0.0}} {{alter vvr = 0.45} op {let dac_current_0 = vout#branch} {print dac_current_0}} {{alter vt0 = 0.0} {alter vt0 = 0.7}} {echo tran_end = 1}}

test carry-lsb {the LSB of the band below the carry, and the 4 GHz LSB beyond the table} -match near -body {
    list [blocks::carry_lsb_hz {{31 3.9e9 4.0e9} {32 3.95e9 4.06e9}} 32 4.0e5] \
        [blocks::carry_lsb_hz {{31 3.9e9 4.0e9} {32 3.95e9 4.06e9}} 48 4.0e5]
} -result {392156.86 400000.0 0.01}

# FAR END
test far-hot {the hot corner's far end is the cold one} -body { blocks::far_temp 125 } -result -40.0
test far-cold {the cold corner's far end is the hot one} -body { blocks::far_temp -40 } -result 125.0
test far-typical {from 25 C the hot end is farther} -body { blocks::far_temp 25 } -result 125.0
test far-warm {from 60 C the cold end is farther} -body { blocks::far_temp 60 } -result -40.0
test far-outside {a corner outside the range fails} -body {
    blocks::far_temp 130
} -returnCodes error -match glob -result {*outside*}

test far-figures {LSB and band step from the far anchors} -match near -body {
    proc dco::predict {band integ} { return [list 0.4 [expr {3.5e9 + $band * 5e7 + $integ * 4e5}]] }
    set far [dict create temp -40 p_unit_s 2e-14 vr_tau_s 5e-10 dfdt_hz_per_k -2.5e6 \
        anchors {{24 0 4.8e9 4.7e9} {24 255 4.9e9 4.802e9} {25 0 4.85e9 4.75e9} {7 0 3.9e9 3.85e9} {16 128 4.4e9 4.3512e9}}]
    set figures [blocks::far_figures $far {24 25}]
    list [dict get $figures integ_lsb_hz] [dict get $figures band_step_hz] [dict get $figures band_step_lsb] \
        [lindex [dict get $figures tuning] 0 1]
} -result {392156.86 5e7 127.5 4.8e9 0.01}

# SIDE BY SIDE
# The code search, the runs after it and the detector with every run replaced. The anchors
# end in the reverse order of the sequence, the first one last.
set env(SIGNOFF_TEMP) 25
set env(SIGNOFF_VDD) 0.7
set anchor_seconds {24,0 0.5 24,255 0.4 25,0 0.3 22,0 0.2 24,128 0.1}
proc spice::start {dir deck tstop} {
    return [dict create channel [open |[list sleep $deck] w] log $deck tstop $tstop cpu {}]
}
proc spice::finish {handle} { close [dict get $handle channel]; return "" }
proc spice::cpu_seconds {path} { return 1.0 }
proc dco::characterize {} {}
proc dco::codes_for {f_hz} { return {band 24 integ 157} }
proc dco::predict {band integ} { return [list 0.43 [expr {3e9 + $band * 50e6 + $integ * 0.5e6}]] }
proc blocks::tuning_bands {} { return {22 23 24 25 26} }
proc dco::measure_code {band integ args} {
    spice::run . [dict get $::anchor_seconds $band,$integ] 1
    set dco::offset [expr {($band * 1000 + $integ) * 1e-9}]
    dict set dco::offsets $integ $dco::offset
    return [dict create f [expr {0.99 * [lindex [dco::predict $band $integ] 1]}]]
}
proc blocks::p_step {band integ {temp ""} {offset ""}} {
    spice::run . 0.2 1
    if {$temp eq ""} { return {vr 0.43 p_unit_s 3e-14} }
    return [list vr 0.43 p_unit_s [expr {3e-14 - 1e-17 * ($temp - 25)}] vr_tau_s [expr {$offset * 1e-8}]]
}
# Parked runs at the far end: 3 MHz/K, and a settled vr 20 mV above the table's, which the
# far P step is given as its offset
proc blocks::settle_at {name band integ temp vdd {offset ""}} {
    spice::run . 0.1 1
    set preset [expr {0.43 + $offset}]
    return [dict create f [expr {[lindex [dco::predict $band $integ] 1] - 3e6 * ($temp - 25)}] \
        vr [expr {0.45}] preset $preset offset [expr {0.02}]]
}
proc blocks::band_step_mismatch {} { spice::run . 0.1 1; return {carries {16 32} samples {{11 {1.0 -2.0}}}} }
proc blocks::div_delay {vr} { return [expr {$vr * 1e-10}] }
proc blocks::frequency_at {name band integ temp vdd} {
    spice::run . 0.1 1
    return [expr {4e9 - 2e6 * ($temp - 25) - 500e6 * ($vdd - 0.7)}]
}
proc beside_lane {band integ} { spice::run . 0.3 1; return [list beside $band $integ] }

test side-anchors {the anchors in the order of the sequence} -body {
    set result [blocks::from_codes {}]
    lmap anchor [dict get $result anchors] {lrange $anchor 0 1}
} -result {{24 0} {24 255} {25 0} {22 0} {24 128}}

test side-codes {the figures after the code search, and the offsets as the anchors in turn left them} -match near -body {
    set dco::offset {}
    set dco::offsets {}
    set result [blocks::from_codes beside_lane]
    list [expr {[dict get $result lsb] / 0.495e6}] [expr {[dict get $result band_step] / 49.5e6}] \
        [expr {$dco::offset * 1e9}] [expr {[dict get $dco::offsets 0] * 1e9}] \
        [expr {[dict get $result div_delay] * 1e12}] [expr {[dict get $result drift dfdt_hz_per_k] / 1e6}] \
        [expr {[dict get $result drift dfdvdd_hz_per_v] / 1e6}]
} -result {1.0 1.0 24128 22000 43 -2.0 -500.0 1e-9}

test side-beside {the lane beside gets the codes and its result is kept} -body {
    dict get [blocks::from_codes beside_lane] beside_result
} -result {beside 24 157}

test side-no-beside {without a lane beside there is no result of one} -body {
    dict get [blocks::from_codes {}] beside_result
} -result {}

test side-far {the far end at 125 C: its anchors in the order of the sequence, df/dT and P unit} -match near -body {
    set dco::offset 0.001
    set far [dict get [blocks::from_codes {} {far}] extra_results far]
    list [dict get $far temp] [expr {[dict get $far dfdt_hz_per_k] / 1e6}] [expr {[dict get $far p_unit_s] * 1e15}] \
        [expr {[dict get $far vr_tau_s] * 1e12}] {*}[concat {*}[lmap anchor [dict get $far anchors] {lrange $anchor 0 1}]]
} -result {125.0 -3.0 29.0 200.0 24 0 24 255 25 0 22 0 24 128 1e-9}

test side-far-figures {the far figures from the far anchors} -match near -body {
    set result [blocks::from_codes {} {far}]
    set figures [blocks::far_figures [dict get $result extra_results far] [dict get $result bands]]
    list [expr {[dict get $figures integ_lsb_hz] / 0.5e6}] [expr {[dict get $figures band_step_hz] / 50e6}] \
        [expr {[lindex [dict get $figures tuning] 2 1] / 1e9}]
} -result {1.0 1.0 3.9 1e-9}

test side-mismatch {the mismatch lane's result is kept beside the far one} -body {
    dict get [blocks::from_codes beside_lane {far mismatch}] extra_results mismatch
} -result {carries {16 32} samples {{11 {1.0 -2.0}}}}

test side-no-extras {without extras there are no extra results} -body {
    dict get [blocks::from_codes {}] extra_results
} -result {}

test side-unknown-extra {an unknown extra fails} -body {
    blocks::from_codes {} {noise}
} -returnCodes error -result {blocks: unknown extra measurement 'noise'}

test side-failure {a failed drift run fails the measurement} -body {
    rename blocks::frequency_at frequency_good
    proc blocks::frequency_at {name band integ temp vdd} {
        if {$name eq "drift_vhigh"} { error "drift run $name: vr still moves" }
        return [frequency_good $name $band $integ $temp $vdd]
    }
    blocks::from_codes {}
} -cleanup {
    rename blocks::frequency_at ""
    rename frequency_good blocks::frequency_at
} -returnCodes error -result {drift run drift_vhigh: vr still moves}

cleanupTests
