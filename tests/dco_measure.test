package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib dco.tcl]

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

# Table of eight lane square waves at f (0 to 0.7 V, 10 ps edges), lane k delayed by k/8 of a
# period, a divider clock like lane 0 and vr at 0.43 V with a ripple at eight times f.
proc lanes {f tstop {stuck {}} {periods {}}} {
    set dt 2e-12
    set table [dict create time {}]
    for {set t 0.0} {$t <= $tstop} {set t [expr {$t + $dt}]} { dict lappend table time $t }
    set period [expr {1.0 / $f}]
    foreach name {v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck)} k {0 1 2 3 4 5 6 7 0} {
        set values {}
        foreach t [dict get $table time] {
            if {$name eq $stuck} { lappend values 0.0; continue }
            set phase [expr {fmod($t - $k * $period / 8.0 + 10 * $period, $period)}]
            if {$phase < 10e-12} {
                lappend values [expr {0.7 * $phase / 10e-12}]
            } elseif {$phase < $period / 2.0} {
                lappend values 0.7
            } elseif {$phase < $period / 2.0 + 10e-12} {
                lappend values [expr {0.7 * (1.0 - ($phase - $period / 2.0) / 10e-12)}]
            } else {
                lappend values 0.0
            }
        }
        dict set table $name $values
    }
    set ripple {}
    foreach t [dict get $table time] {
        lappend ripple [expr {0.43 + 2e-4 * sin(2 * acos(-1) * 8 * $f * $t)}]
    }
    dict set table v(xdco.vr) $ripple
    return $table
}

set t4 [lanes 4e9 2e-9]
set t3 [lanes 3e9 2e-9]

# FREQUENCY
test frequency-4ghz {eight lanes at 4 GHz} -match near -body {
    expr {[dco::frequency $t4 0.35 0.3e-9 1.9e-9] / 1e9}
} -result {4.0 0.0005}

test frequency-3ghz {a lower frequency is not read as 4 GHz or twice 3 GHz} -match near -body {
    expr {[dco::frequency $t3 0.35 0.3e-9 1.9e-9] / 1e9}
} -result {3.0 0.0005}

test frequency-stuck {a lane that never toggles fails} -body {
    dco::frequency [lanes 4e9 1e-9 v(lane5)] 0.35 0.1e-9 0.9e-9
} -returnCodes error -match glob -result {lane 5: 0 rising edges*}

test frequency-short {a window of less than a period fails} -body {
    dco::frequency $t4 0.35 0.3e-9 0.45e-9
} -returnCodes error -match glob -result {lane * rising edges*}

test frequency-missing {a missing vector fails} -body {
    dco::frequency [dict remove $t4 v(lane3)] 0.35 0.3e-9 1.9e-9
} -returnCodes error -result {no vector v(lane3) in the table}

test frequency-garbled {a value that is not a number fails} -body {
    set bad $t4
    dict set bad v(lane2) [lreplace [dict get $t4 v(lane2)] 300 300 x]
    dco::frequency $bad 0.35 0.3e-9 1.9e-9
} -returnCodes error -match glob -result {*not a finite number*}

# AVERAGE OVER WHOLE EIGHTHS
test average-ripple {the ripple of vr averages out} -match near -body {
    expr {[dco::period_average $t4 v(xdco.vr) 0.35 0.3e-9 1.1e-9] * 1e3}
} -result {430.0 0.005}

test average-no-edges {a window without a lane edge fails} -body {
    dco::period_average $t4 v(xdco.vr) 0.35 0.301e-9 0.31e-9
} -returnCodes error -match glob -result {*lane edges within*}

# OSCILLATION
test oscillates-yes {steady lanes oscillate} -body {
    dco::oscillates $t4 0.35 0.3e-9 1.9e-9
} -result 1

test oscillates-stuck-divider {a stuck divider clock is no oscillation} -body {
    dco::oscillates [lanes 4e9 2e-9 v(divck)] 0.35 0.3e-9 1.9e-9
} -result 0

test oscillates-few-edges {two edges in the window are not enough} -body {
    dco::oscillates $t4 0.35 0.3e-9 0.8e-9
} -result 0

test oscillates-ramp {a frequency rising by 20 % over the window still counts} -body {
    set ramp [dict create time {}]
    foreach name {v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck)} { dict set ramp $name {} }
    set phase 0.0
    for {set t 0.0} {$t <= 2e-9} {set t [expr {$t + 2e-12}]} {
        set phase [expr {$phase + 2e-12 * (3e9 + 0.3e9 * $t / 1e-9)}]
        dict lappend ramp time $t
        foreach name {v(lane0) v(lane1) v(lane2) v(lane3) v(lane4) v(lane5) v(lane6) v(lane7) v(divck)} k {0 1 2 3 4 5 6 7 0} {
            dict lappend ramp $name [expr {fmod($phase - $k / 8.0 + 10.0, 1.0) < 0.5 ? 0.7 : 0.0}]
        }
    }
    dco::oscillates $ramp 0.35 0.3e-9 2e-9
} -result 1

# INTERPOLATION
test interpolate-parabola {exact on a parabola} -match near -body {
    set xs {0.3 0.34 0.38 0.42 0.46}
    set ys {}
    foreach x $xs { lappend ys [expr {2.0 * $x * $x - $x + 0.5}] }
    list [dco::interpolate $xs $ys 0.4] [dco::interpolate $xs $ys 0.31] [dco::interpolate $xs $ys 0.47]
} -result {0.42 0.3822 0.4718 1e-9}

test interpolate-outside {more than a spacing outside fails} -body {
    dco::interpolate {0.3 0.34 0.38} {1 2 3} 0.43
} -returnCodes error -match glob -result {*outside*}

test interpolate-short {two points fail} -body {
    dco::interpolate {0.3 0.34} {1 2} 0.32
} -returnCodes error -match glob -result {interpolation needs 3 points*}

# CODES
test code-bits {band 37, integral 0x9b: ith 8..0 set, ibin 1011} -body {
    dco::code_bits 37 155
} -result {1 0 0 1 0 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 1 1}

test code-bits-range {integral code 256 fails} -body {
    dco::code_bits 0 256
} -returnCodes error -result {integral code '256' is not 0..255}

test pwl-invert {bbqb is the complement of bbq} -body {
    dco::pwl {0 0 1e-9 1} 0.7 1
} -result {pwl(0 0.7 1e-9 0.7 1.02e-9 0.0)}

test pwl-order {events out of order fail} -body {
    dco::pwl {0 0 1e-9 1 0.5e-9 0} 0.7
} -returnCodes error -match glob -result {events not in time order*}

# P GAIN
# 4 GHz with bbq low, 1800 ppm lower with bbq high, kpen 16 off centre by +20 ppm and 64 by -5 ppm
set f0 4.0e9
set f1 [expr {4.0e9 * (1 - 1800e-6)}]
set mid [expr {0.5 * ($f0 + $f1)}]
set windows [list [list 127 0 $f0] [list 127 1 $f1] [list 0 0 $mid] [list 0 1 $mid] \
    [list 16 0 [expr {$mid * (1 + 20e-6)}]] [list 16 1 [expr {$mid * (1 + 20e-6)}]] \
    [list 64 0 [expr {$mid * (1 - 5e-6)}]] [list 64 1 [expr {$mid * (1 - 5e-6)}]] [list 127 1 $f1] [list 127 0 $f0]]

test kp-unit {1800 ppm over 127 units, means spread over 25 ppm} -match near -body {
    set r [dco::kp_figures $windows]
    list [dict get $r unit_ppm] [dict get $r shift_ppm]
} -result {14.186 25.0 0.01}

test kp-swapped {bbq and bbqb swapped gives a negative unit} -match near -body {
    set swapped {}
    foreach w $windows { lassign $w c l f; lappend swapped [list $c [expr {1 - $l}] $f] }
    dict get [dco::kp_figures $swapped] unit_ppm
} -result {-14.186 0.01}

test kp-worst-order {the spread is the same with the codes' offsets swapped} -match near -body {
    set swapped [list [list 127 0 $f0] [list 127 1 $f1] [list 16 0 [expr {$mid * (1 - 5e-6)}]] \
        [list 16 1 [expr {$mid * (1 - 5e-6)}]] [list 64 0 [expr {$mid * (1 + 20e-6)}]] [list 64 1 [expr {$mid * (1 + 20e-6)}]]]
    dict get [dco::kp_figures $swapped] shift_ppm
} -result {25.0 0.01}

test kp-centre {a code off centre below 127 counts from 127} -match near -body {
    dict get [dco::kp_figures [list [list 127 0 $f0] [list 127 1 $f1] [list 0 0 [expr {$mid * (1 - 40e-6)}]] [list 0 1 [expr {$mid * (1 - 40e-6)}]]]] shift_ppm
} -result {40.0 0.01}

test kp-missing {no kpen 127 bbq 1 window fails} -body {
    dco::kp_figures [list [list 127 0 $f0] [list 0 0 $mid] [list 0 1 $mid]]
} -returnCodes error -result {no kpen 127 window with bbq 1}

test kp-garbled {a frequency that is not a number fails} -body {
    dco::kp_figures [list [list 127 0 $f0] [list 127 1 nan] [list 0 0 $mid] [list 0 1 $mid]]
} -returnCodes error -match glob -result {*not a finite number*}

test follow-delay {the longest of the two delays} -match near -body {
    expr {[dco::follow_delay {1e-9 2e-9} {0.5e-9 1.03e-9 2.05e-9 3e-9}] * 1e12}
} -result {50.0 1e-6}

test follow-delay-first {the longer delay first} -match near -body {
    expr {[dco::follow_delay {1e-9 2e-9} {0.5e-9 1.05e-9 2.03e-9 3e-9}] * 1e12}
} -result {50.0 1e-6}

test follow-never {an edge never followed fails} -body {
    dco::follow_delay {1e-9 2e-9} {1.03e-9}
} -returnCodes error -match glob -result {no edge follows*}

# DECK
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sairo-dco-test-[pid]]
file delete -force $scratch
file mkdir [file join $scratch bin]
file copy [file join $root tests cases dco_fake_ngspice.sh] [file join $scratch bin ngspice]
file attributes [file join $scratch bin ngspice] -permissions 0755
set env(SIGNOFF_HEADER) [file join $root tests cases blocks_header.spice]
set env(SIGNOFF_NETLIST) [file join $root tests cases blocks_header.spice]
set env(SIGNOFF_VDD) 0.7
set env(SIGNOFF_DIR) $scratch

proc params {dir} {
    set fh [open [file join $dir setup.inc]]
    set result {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} { dict set result $name $value }
    }
    close $fh
    return $result
}

# Pin levels of the code pins of the DCO decks (tb/code_pins.sp), from their own expressions, in the order of sairo_dco's pins
proc deck_bits {band integ} {
    set fh [open [file join $::root tb code_pins.sp]]
    set text [read $fh]
    close $fh
    set bits {}
    foreach net {band5 band4 band3 band2 band1 band0 ith14 ith13 ith12 ith11 ith10 ith9 ith8 ith7
            ith6 ith5 ith4 ith3 ith2 ith1 ith0 ibin3 ibin2 ibin1 ibin0} {
        if {![regexp -line "^x\\w+ $net code_pin on=\\{(.*)\\}$" $text -> formula]} { error "no code pin for $net" }
        set formula [string map [list band $band.0 integ $integ.0] $formula]
        lappend bits [expr {int([expr $formula])}]
    }
    return $bits
}

test deck-code-pins {the deck's pins give the bits of code_bits} -body {
    list [expr {[deck_bits 37 155] eq [dco::code_bits 37 155]}] [expr {[deck_bits 26 96] eq [dco::code_bits 26 96]}] \
        [expr {[deck_bits 63 255] eq [dco::code_bits 63 255]}] [expr {[deck_bits 0 15] eq [dco::code_bits 0 15]}]
} -result {1 1 1 1}

test deck-code-pins-known {band 37 and integral 155 on the deck's pins} -body {
    deck_bits 37 155
} -result {1 0 0 1 0 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0 1 1}

test deck-setup {a sampler run and a loop run, normal and cold} -body {
    set dir [file join $scratch deck]
    file mkdir $dir
    dco::deck $dir {band 24 integ 157 vr 0.433 tstop 2e-9 tsave 3e-10 loads sampler}
    set a [params $dir]
    dco::deck $dir {band 24 integ 157 tstop 1e-8 start cold loads loop}
    set b [params $dir]
    list [dict get $a whole] [dict get $a start] [dict get $a band] [dict get $a integ] [dict get $a tstop] \
        [dict get $b whole] [dict get $b start]
} -result {1 0 24 157 2e-9 0 2}

test deck-drive {kpen 64 then 1, bbq rising, enable late} -body {
    set dir [file join $scratch deck]
    file mkdir $dir
    dco::deck $dir {tstop 2e-9 kpen {0 64 1e-9 1} bbq {0 0 1e-9 1} enable {0 0 1e-9 1}}
    set fh [open [file join $dir drive.inc]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [llength $lines] [lindex $lines 0] [lindex $lines 6] [lindex $lines 8] [lindex $lines 9]
} -result {10 {Vk6 src_k6 0 pwl(0 0.7 1e-9 0.7 1.02e-9 0.0)} {Vk0 src_k0 0 pwl(0 0.0 1e-9 0.0 1.02e-9 0.7)} {Vqb src_qb 0 pwl(0 0.7 1e-9 0.7 1.02e-9 0.0)} {Ven src_en 0 pwl(0 0.0 1e-9 0.0 1.02e-9 0.7)}}

proc drive_lines {settings} {
    set dir [file join $::scratch deck]
    file mkdir $dir
    dco::deck $dir $settings
    set fh [open [file join $dir drive.inc]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return [lsearch -all -inline -regexp $lines {^\.(nodeset|ic) }]
}

test deck-bias-point {a normal run guesses the bias point, a preset run starts from it, a cold run neither} -setup {
    set kept $dco::presets
    set dco::presets [dict create bias {vbp 0.43 follow 0.30 res 0.335 set 0.445}]
} -body {
    list [drive_lines {band 24 tstop 1e-9}] [drive_lines {band 24 tstop 1e-9 start preset}] \
        [drive_lines {band 24 tstop 1e-8 start cold}]
} -cleanup {
    set dco::presets $kept
} -result {{{.nodeset v(vbp)=0.43 v(xbias.follow)=0.30 v(xbias.res)=0.335 v(xbias.set)=0.445}} {{.ic v(vbp)=0.43 v(xbias.follow)=0.30 v(xbias.res)=0.335 v(xbias.set)=0.445}} {}}

test deck-preset-without-bias {a preset start without the bias point fails} -setup {
    set kept $dco::presets
    set dco::presets {}
} -body {
    dco::deck [file join $scratch deck] {tstop 1e-9 start preset}
} -cleanup {
    set dco::presets $kept
} -returnCodes error -result {dco deck: a preset start needs the bias point of dco::characterize}

test op-failed {an operating point that failed is told from a step that stopped mid-run} -body {
    set dir [file join $scratch logs]
    file mkdir $dir
    set fh [open [file join $dir op.log] w]
    puts $fh "Error: Transient op failed, timestep too small\ndoAnalyses: TRAN:  Timestep too small; initial timepoint"
    close $fh
    set fh [open [file join $dir step.log] w]
    puts $fh "doAnalyses: TRAN:  Timestep too small; time = 1.45e-08, timestep = 3.1e-24"
    close $fh
    list [dco::op_failed [file join $dir op.log]] [dco::op_failed [file join $dir step.log]] \
        [dco::op_failed [file join $dir missing.log]] [dco::step_stop [file join $dir step.log]]
} -result {1 0 0 1}

test deck-loads {unknown loads fail} -body {
    dco::deck [file join $scratch deck] {tstop 1e-9 loads cap}
} -returnCodes error -result {dco deck: unknown loads 'cap'}

test deck-start {an unknown start fails} -body {
    dco::deck [file join $scratch deck] {tstop 1e-9 start warm}
} -returnCodes error -result {dco deck: unknown start 'warm'}

test deck-code {a band out of range fails} -body {
    dco::deck [file join $scratch deck] {tstop 1e-9 band 64}
} -returnCodes error -result {band '64' is not 0..63}

test deck-no-stop {settings without tstop fail} -body {
    dco::deck [file join $scratch deck] {band 24}
} -returnCodes error -result {dco deck: no tstop}

# LATCHED START

test latched-split {largest pair difference, wherever it lies} -body {
    list [dco::latched_split "x\nlatched_split = 0.002 0.031 0.0005 0.004\ntran_end = 4e-9"] \
        [dco::latched_split "latched_split = 0.031 0.002 0.004 0.0005"]
} -result {0.031 0.031}

test latched-split-missing {a log without the line fails} -body {
    dco::latched_split "idco_avg = 9.5e-03\ntran_end = 4e-9"
} -returnCodes error -result {no latched_split of four pairs in the ngspice log}

test latched-split-garbled {a pair that is not a number fails} -body {
    dco::latched_split "latched_split = 0.002 nan 0.0005 0.004"
} -returnCodes error -result {latched_split '0.002 nan 0.0005 0.004' is not four numbers}

test latched-split-short {three pairs fail} -body {
    dco::latched_split "latched_split = 0.002 0.0005 0.004"
} -returnCodes error -result {no latched_split of four pairs in the ngspice log}

# RETRY
# stderr is caught while a run is faked, so that its notice can be read.
namespace eval caught { variable text "" }
proc caught::handler {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        write {
            append caught::text [lindex $args 0]
            return ""
        }
    }
}

proc fake_simulate {name stop {settings {band 24 integ 157 tstop 1e-9}}} {
    global env scratch
    set path $env(PATH)
    set env(PATH) [file join $scratch bin]:$path
    set env(DCO_FAKE_STOP) $stop
    set caught::text ""
    chan push stderr caught::handler
    try {
        return [dco::simulate $name $settings]
    } finally {
        chan pop stderr
        set env(PATH) $path
    }
}

test retry-stop {a run stopped at 2 ps is run again at 1 ps, with a notice of our own} -body {
    set runs $dco::runs
    set table [fake_simulate retry_once step]
    list [dict get $table idco] [expr {$dco::runs - $runs}] [regexp -nocase {timestep too small} $caught::text] \
        [string match "dco run retry_once: ended early at a 2.0 ps largest step, running it again at 1.0 ps*" $caught::text] \
        [dict get [params [file join $scratch dco retry_once_retry]] step]
} -result {9.5e-03 2 0 1 1e-12}

test retry-none {a run that goes through is run once, with no notice} -body {
    set runs $dco::runs
    set table [fake_simulate retry_none step {band 24 integ 157 tstop 1e-9 step 1.5e-12}]
    list [dict get $table idco] [expr {$dco::runs - $runs}] $caught::text [file exists [file join $scratch dco retry_none_retry]]
} -result {9.5e-03 1 {} 0}

test retry-twice {a retry that stops as well fails} -body {
    fake_simulate retry_twice always
} -returnCodes error -match glob -result {dco run retry_twice: the retry ended early as well*}

test retry-op {a run without an operating point is run again from the bias point, with a notice of our own} -setup {
    set kept $dco::presets
    set dco::presets [dict create bias {vbp 0.43 follow 0.30 res 0.335 set 0.445}]
} -body {
    set runs $dco::runs
    set table [fake_simulate retry_op op {band 24 integ 157 tstop 1e-9 step 1.5e-12}]
    set dir [file join $scratch dco retry_op_preset]
    set fh [open [file join $dir drive.inc]]
    set drive [read $fh]
    close $fh
    list [dict get $table idco] [expr {$dco::runs - $runs}] [regexp -nocase {op failed|timestep} $caught::text] \
        [string match "dco run retry_op: no operating point, running it again from the bias point*" $caught::text] \
        [dict get [params $dir] start] [regexp {\n\.ic v\(vbp\)=0.43 } "\n$drive"]
} -cleanup {
    set dco::presets $kept
} -result {9.5e-03 2 0 1 3 1}

file delete -force $scratch

cleanupTests
