namespace eval logic {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# COUNT LINES
# Every testbench ends its log with one line "P passed, F failed". Lines that start with
# FAIL are the testbench's own messages and may say anything.
proc logic::counts {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "FAIL*" $line] || ![regexp {\mpassed\M} $line]} { continue }
        if {![regexp {^(\d+) passed, (\d+) failed$} $line -> passed failed]} {
            error "garbled count line \"$line\""
        }
        lappend found [dict create passed [scan $passed %d] failed [scan $failed %d]]
    }
    if {[llength $found] == 0} { error "no count line" }
    if {[llength $found] > 1} { error "[llength $found] count lines" }
    set result [lindex $found 0]
    if {[dict get $result passed] + [dict get $result failed] == 0} { error "no checks were made" }
    return $result
}

# A testbench may exit non-zero only when it reports a failure.
proc logic::judge {text status} {
    set result [logic::counts $text]
    if {$status != 0 && [dict get $result failed] == 0} {
        error "exit status $status after a count line with no failure"
    }
    return $result
}

# RUNS
# Returns the exit status; a command that cannot start is an error.
proc logic::execute {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "[lindex $args 0] did not run: $message" }
        return [lindex $code 2]
    }
    return 0
}

proc logic::read_log {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc logic::build {what log args} {
    if {[logic::execute $log {*}$args] != 0} {
        puts stderr [join [lrange [split [logic::read_log $log] \n] end-30 end] \n]
        error "$what did not build (log $log)"
    }
}

proc logic::part {name binary dir} {
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [logic::execute $log $binary]
    cd $here
    set text [logic::read_log $log]
    foreach line [split $text \n] {
        if {[string match "FAIL*" $line]} { puts stderr "$name: $line" }
    }
    if {[catch {logic::judge $text $status} result]} { error "$name testbench ($log): $result" }
    return $result
}

# BENCH
proc logic::main {} {
    variable root
    cd $root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file join [file normalize $::env(SIGNOFF_DIR)] logic]
    } else {
        set dir [file join $root build logic]
    }
    file delete -force $dir
    file mkdir $dir
    set parts {}

    # Every build is at -O0, because compiling takes nearly all of the bench's CPU and the
    # runs are short. The variables reach Verilator's own make through MAKEFLAGS.
    set fast {OPT_FAST=-O0 OPT_GLOBAL=-O0}

    # closed loop around the behavioural analog
    set loop [file join $dir loop]
    file mkdir $loop
    set sources [list tests/logic/logic_analog.sv tests/logic/tb_logic.sv {*}[lsort [glob rtl/*.sv]]]
    logic::build "the closed-loop bench" [file join $loop build.log] \
        verilator --binary --timing -j 2 -Wno-fatal --output-split 0 \
        -MAKEFLAGS [lindex $fast 0] -MAKEFLAGS [lindex $fast 1] \
        --top-module tb_logic --Mdir $loop -o tb_logic {*}$sources
    lappend parts loop [logic::part loop [file join $loop tb_logic] $loop]

    # the core's own self-check, through the rule of rtl/rtl.mk
    set core [file join $dir rtl]
    logic::build "the core self-check" [file join $dir core-build.log] \
        make -f rtl/rtl.mk RTL_BUILD=$core {*}$fast $core/rtl-test/tb_sairo_core
    lappend parts core [logic::part core [file join $core rtl-test tb_sairo_core] $dir]

    # the sequencer's own self-check, where it exists
    if {[file exists tests/rtl/tb_sairo_seq.sv]} {
        set seq [file join $dir seq]
        logic::build "the sequencer self-check" [file join $dir seq-build.log] \
            make -f tests/rtl/seq.mk SEQ_BUILD=$seq {*}$fast $seq/seq-test/verilator/tb_sairo_seq
        lappend parts seq [logic::part seq [file join $seq seq-test verilator tb_sairo_seq] $dir]
    }

    # FIGURES
    set checks 0
    set failures 0
    foreach {name result} $parts {
        set passed [dict get $result passed]
        set failed [dict get $result failed]
        puts "${name}_checks = [expr {$passed + $failed}]"
        puts "${name}_failures = $failed"
        incr checks [expr {$passed + $failed}]
        incr failures $failed
    }
    puts "checks = $checks"
    puts "failures = $failures"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    logic::main
}
