source [file join [file dirname [info script]] logic.tcl]

namespace eval reset {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# FIGURES
# The testbench prints unknown_outputs, output_samples and probe_unknown once each. The probe
# is the check's own known answer (an x and a z seen, a known value not), so it must be 2.
proc reset::figures {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(unknown_outputs|output_samples|probe_unknown)\M} $line -> name]} { continue }
        if {![regexp {^\w+ = (\d+)$} $line -> value]} { error "garbled line \"$line\"" }
        if {[dict exists $found $name]} { error "$name printed twice" }
        dict set found $name [scan $value %d]
    }
    foreach name {unknown_outputs output_samples probe_unknown} {
        if {![dict exists $found $name]} { error "no $name line" }
    }
    if {[dict get $found output_samples] == 0} { error "no output was sampled" }
    if {[dict get $found probe_unknown] != 2} {
        error "the x and z probe saw [dict get $found probe_unknown] unknowns, not 2"
    }
    return $found
}

# OUTPUT LIST
# The testbench names every output of sairo_core, so a port added to the core and not
# checked fails the bench.
proc reset::core_outputs {text} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^\s*output\s+(?:logic|wire|reg)?\s*(?:\[[^\]]*\])?\s*(\w+)} $line -> name]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} { error "no output ports found" }
    return [lsort $names]
}

proc reset::checked_outputs {text} {
    set names {}
    foreach {-> name} [regexp -all -inline {look\("(\w+)"} $text] { lappend names $name }
    return [lsort -unique $names]
}

proc reset::compare_outputs {core checked} {
    set missing {}
    foreach name $core {
        if {$name ni $checked} { lappend missing $name }
    }
    set extra {}
    foreach name $checked {
        if {$name ni $core} { lappend extra $name }
    }
    if {[llength $missing] > 0} { error "outputs of sairo_core not checked: $missing" }
    if {[llength $extra] > 0} { error "checked outputs that sairo_core does not have: $extra" }
}

# BENCH
proc reset::main {} {
    variable root
    cd $root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join [file normalize $::env(SIGNOFF_DIR)] reset]
    } else {
        set dir [file join $root build reset]
    }
    file delete -force $dir
    file mkdir $dir

    reset::compare_outputs [reset::core_outputs [logic::read_log rtl/sairo_core.sv]] \
        [reset::checked_outputs [logic::read_log tests/logic/tb_reset.sv]]

    set image [file join $dir tb_reset.vvp]
    set log [file join $dir compile.log]
    set sources [list tests/logic/tb_reset.sv {*}[lsort [glob rtl/*.sv]]]
    if {[logic::execute $log iverilog -g2012 -o $image -s tb_reset {*}$sources] != 0 || ![file exists $image]} {
        puts stderr [logic::read_log $log]
        error "Icarus did not compile the logic (log $log)"
    }

    set log [file join $dir run.log]
    set status [logic::execute $log vvp -n $image]
    set text [logic::read_log $log]
    foreach line [split $text \n] {
        if {[string match "FAIL*" $line]} { puts stderr $line }
    }
    if {$status != 0} { error "vvp exited with status $status (log $log)" }
    if {[catch {reset::figures $text} found]} { error "reset test ($log): $found" }

    puts "output_samples = [dict get $found output_samples]"
    puts "unknown_outputs = [dict get $found unknown_outputs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    reset::main
}
