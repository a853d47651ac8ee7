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

# STEP AGREEMENT FROM A LOOP BENCH FOLDER
# tclsh tb/loop_beh.tcl follow FOLDER INTEG: the bench's behavioural comparison, run again on
# the block measurements, start and step trace that the loop bench left in FOLDER, with the
# step run's integral strap INTEG (the bench's step_strap_integ).
if {[lindex $argv 0] eq "follow"} {
    source [file join [file dirname [info script]] lib loop.tcl]
    package require json
    if {[llength $argv] != 3} { error "usage: tclsh tb/loop_beh.tcl follow FOLDER INTEG" }
    lassign $argv - folder integ
    set step_after 8
    set read_json {{path} {
        if {![file readable $path]} { error "beh: $path is missing" }
        set fh [open $path]
        set text [read $fh]
        close $fh
        return [json::json2dict $text]
    }}
    set blocks [apply $read_json [file join $folder blocks.json]]
    set start [apply $read_json [file join $folder start.json]]
    set trace [loop::read_trace [file join $folder step steps.txt]]
    foreach key {freq_error_hz} {
        if {![dict exists $start $key]} { error "beh: start.json has no $key" }
    }
    set fit [beh::fit $blocks]
    puts "beh fit: $fit"
    lassign [beh::follow [file join $dir follow [dict get $blocks corner]] $fit [dict merge \
        [beh::trace_start $trace $step_after] \
        [dict create band [dict get $blocks band] integ $integ kp 64 ki 64 n [dict get $blocks n] \
        f_word [expr {[dict get $blocks f_target_hz] + [dict get $start freq_error_hz]}] \
        cycles [llength [dict get $trace cycle]] step_ps 10 step_after $step_after]]] errors run
    set reference [lrange [dict get $trace error_ps] $step_after end]
    set compared [lmap e [lrange $errors $step_after end] { expr {$e * 1e12} }]
    puts "transistor loop, cycles $step_after on (ps): [join $reference]"
    puts "behavioural loop, cycles $step_after on (ps): [join [lmap e $compared {format %.3f $e}]]"
    puts "beh_follow_runs = [dict get $run attempts]"
    puts "beh_f_shift_mhz = [format %.3f [expr {[dict get $run f_shift_hz] * 1e-6}]]"
    puts "beh_step_err_pct = [format %.2f [loop::step_share $reference $compared [lindex $reference 1]]]"
    exit 0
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
