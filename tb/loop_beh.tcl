source [file join [file dirname [info script]] lib beh.tcl]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file join $env(SIGNOFF_DIR) beh]
} else {
    set dir [file join $beh::root build beh]
}
if {[info exists env(SIGNOFF_VDD)] && $env(SIGNOFF_VDD) ne ""} {
    set beh::vlogic $env(SIGNOFF_VDD)
}
set options {n 16 kp 64 ki 64 mode 0}

# LOCK-RUN AGREEMENT AGAIN
# tclsh tb/loop_beh.tcl agree INPUTS TRACE: both comparisons of the loop bench, made again from
# the inputs that agree::launch wrote (agree/inputs.txt in the bench folder) and a lock trace.
if {[lindex $argv 0] eq "agree"} {
    source [file join [file dirname [info script]] lib agree.tcl]
    if {[llength $argv] != 3} { error "usage: tclsh tb/loop_beh.tcl agree INPUTS TRACE" }
    lassign $argv - inputs_path trace_path
    set inputs [agree::read_inputs $inputs_path]
    set handle [dict create dir [file join $dir agree] inputs $inputs run {} missed {}]
    set result [agree::finish $handle $trace_path]
    dict for {name value} $result {
        if {$name ne "missed"} { puts "$name = $value" }
    }
    foreach message [dict get $result missed] { puts stderr "figure left out: $message" }
    exit [expr {[llength [dict get $result missed]] > 0}]
}
foreach {name value} $argv {
    if {$name eq "blocks"} {
        # DCO and detector fitted to a corner's block measurements
        package require json
        set fh [open $value]
        set blocks [json::json2dict [read $fh]]
        close $fh
        set beh::dco [beh::fit $blocks]
        puts "beh fit: $beh::dco"
    } else {
        dict set options $name $value
    }
}

# LOCK
set lock [beh::loop [file join $dir lock] [dict merge $options {cycles 40}]]
beh::write_errors [file join $dir lock edges.txt] $lock
set errors [dict get $lock errors]
set offset [dict get $beh::dco offset_s]
set bb [dict get $lock bb]
puts [format "beh.start_err_ps = %.2f" [expr {1e12 * [measure::start_error $errors $offset]}]]
puts [format "beh.lock_err_ps = %.2f" [expr {1e12 * [measure::lock_error $errors $offset 20]}]]
puts [format "beh.lock_offset_ps = %.2f" [expr {1e12 * $offset}]]
puts "beh.lock_bb_both = [measure::both_values $bb 20 2]"
puts "beh bb, edges 0 to [expr {[llength $bb] - 1}]: [join $bb {}]"
puts "beh.lock_kp_end = [dict get $lock kp]"
puts "beh.lock_ki_end = [dict get $lock ki]"
puts "beh.lock_cpu_s = [dict get $lock cpu_s]"

# PHASE STEP
# The run starts near lock, so the ten edges before the step give the level to come back
# to. The reference moves 10 ps later after edge 20, so the divider leads and bb holds 1
# while the P path slews it back.
set step_after 20
set step [beh::loop [file join $dir step] \
    [dict merge $options [list cycles 60 start_ps 5 step_ps 10 step_after $step_after]]]
set table [file join $dir step edges.txt]
beh::write_errors $table $step
set response [beh::step_response [dict get $step errors] $step_after]
set kp_step [lindex [dict get $step kp_trace] [expr {$step_after + 1}]]
puts "beh step table: $table"
puts [format "beh.step_peak_ps = %.2f" [expr {1e12 * [dict get $response peak]}]]
puts "beh.step_back_cycles = [dict get $response back]"
puts [format "beh.step_slew_ps = %.3f" [expr {1e12 * [dict get $response slew]}]]
set bit [lindex [dict get $step bb] [expr {$step_after + 1}]]
set expected [beh::slew $bit $kp_step [dict get $step f_start] [dict get $step n]]
puts "beh.step_kp = $kp_step"
puts [format "beh.step_slew_expected_ps = %.3f" [expr {1e12 * $expected}]]
puts [format "beh.dco_offset_ppm = %.1f" \
    [expr {1e6 * ([dict get $step f_start] * $beh::period / [dict get $step n] - 1)}]]
puts "beh.step_cpu_s = [dict get $step cpu_s]"
