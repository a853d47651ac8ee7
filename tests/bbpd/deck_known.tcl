# Known answers for the run values of the plain BBPD decks, and every value a deck reads
source [file join [file dirname [info script]] check.tcl]

set cases [file join $bbpd::root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sairo-bbpd-deck-[pid]]
file delete -force $scratch
file mkdir $scratch
set env(SIGNOFF_HEADER) [file join $cases spice_plain_header.sp]
set env(SIGNOFF_NETLIST) [file join $cases spice_plain_cells.sp]
set env(SIGNOFF_VDD) 0.7

proc params {} {
    set fh [open [file join $::scratch setup.inc]]
    set result [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} { dict set result $name $value }
    }
    close $fh
    return $result
}

# Names in braces that a deck reads and does not define itself
proc reads {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set defined {vdd cwire cscale}
    foreach {-> name} [regexp -all -inline -line {^\.param (\w+)=} $text] { lappend defined $name }
    set names {}
    foreach {-> expression} [regexp -all -inline {\{([^\}]*)\}} $text] {
        foreach token [regexp -all -inline {[A-Za-z_]\w*|[0-9.]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $expression] {
            if {[string is alpha [string index $token 0]] && $token ni $defined && $token ni $names} {
                lappend names $token
            }
        }
    }
    return [lsort $names]
}

proc text {path} {
    set fh [open $path]
    set result [read $fh]
    close $fh
    return $result
}

# RAMPS
set bbpd::drive ramps
lassign [bbpd::write_deck $scratch {200 10 -200 -5}] deck tstop
set p [params]
check ramp_deck [expr {[file tail $deck] eq "bbpd_ramps.sp" && [reads $deck] eq [lsort [dict keys $p]]}] \
    "$deck reads [reads $deck], setup gives [dict keys $p]"
check ramp_skews [expr {abs(([dict get $p div1] - [dict get $p ref1]) - 10e-12) < 1e-18
    && abs(([dict get $p div3] - [dict get $p ref3]) + 5e-12) < 1e-18}] $p
check ramp_period [expr {abs([dict get $p ref2] - [dict get $p ref1] - 4e-9) < 1e-18
    && abs($tstop - 16.5e-9) < 1e-18}] "$p $tstop"

# COUNTER
set bbpd::drive counter
set bbpd::counter_edge 5.1e-9
lassign [bbpd::write_deck $scratch {200 10 -200 -5}] deck tstop
set p [params]
check counter_deck [expr {[file tail $deck] eq "bbpd_counter.sp" && [reads $deck] eq [lsort [dict keys $p]]}] \
    "$deck reads [reads $deck], setup gives [dict keys $p]"
# a lagging divider gets an earlier reference edge
check counter_skews [expr {abs([dict get $p ref1] - (5.1e-9 + 4e-9 - 10e-12)) < 1e-18
    && abs([dict get $p ref3] - (5.1e-9 + 12e-9 + 5e-12)) < 1e-18 && abs($tstop - 19.4e-9) < 1e-18}] "$p $tstop"

# FLAT VERTICES
# Six 2.5 ps apart after every reference edge, in both decks, the falling ones after the shift
foreach name {bbpd_ramps.sp bbpd_counter.sp} {
    set deck [text [file join $bbpd::root tb $name]]
    set ok [regexp -line {^\.param flat=2\.5p$} $deck]
    for {set k 0} {$k < 4} {incr k} {
        for {set n 1} {$n <= 6} {incr n} {
            if {[string first "{ref$k+edge+$n*flat} {vdd}" $deck] < 0} { set ok 0 }
            if {[string first "{ref$k+period/2+ref_shift+edge+$n*flat} 0" $deck] < 0} { set ok 0 }
        }
        if {[string first "{ref$k+edge+7*flat}" $deck] >= 0} { set ok 0 }
        if {[string first "{ref$k+period/2}" $deck] >= 0} { set ok 0 }
    }
    check flat_$name $ok $name
}

# FALLING EDGE SHIFTS
# Off the 2.5 ps grid of the flat vertices, and off each other's, by 0.2 ps at least
proc off_grid {value} {
    set rest [expr {fmod(abs($value), 2.5)}]
    return [expr {$rest > 0.2 && $rest < 2.3}]
}
set deck [text [file join $bbpd::root tb bbpd_ramps.sp]]
set ok [regexp -line {^\.param ref_shift=([0-9.]+)p$} $deck -> ref_shift]
incr ok [regexp -line {^\.param div_shift=([0-9.]+)p$} $deck -> div_shift]
check shifts_ramps [expr {$ok == 2 && [off_grid $ref_shift] && [off_grid $div_shift]
    && [off_grid [expr {$ref_shift - $div_shift}]]
    && [string first "{div2+period/2+div_shift+edge} 0" $deck] >= 0
    && [string first "{div2+period/2} " $deck] < 0}] "ramps deck shifts"
set deck [text [file join $bbpd::root tb bbpd_counter.sp]]
check shifts_counter [expr {[regexp -line {^\.param ref_shift=([0-9.]+)p$} $deck -> counter_shift]
    && $counter_shift == $ref_shift}] "counter deck shift"
check off_grid_known [expr {[off_grid 1.37] && ![off_grid 5.0] && ![off_grid 2.45] && ![off_grid -2.55]}] off_grid

# RETRY STEP
set bbpd::drive ramps
bbpd::write_deck $scratch {200 10 -200 -5} 1e-12
check retry_tmax [expr {[dict get [params] tmax] == 1e-12}] [params]
bbpd::write_deck $scratch {200 10 -200 -5}
check default_tmax [expr {[dict get [params] tmax] == 2.5e-12}] [params]

# GARBLED
check three_skews [catch {bbpd::write_deck $scratch {200 10 -200}}] "no error for three skews"
check far_skew [catch {bbpd::write_deck $scratch {200 10 -2000 5}}] "no error for a 2 ns skew"

file delete -force $scratch
if {$failures} { exit 1 }
