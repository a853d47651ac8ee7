set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib dco.tcl]
source [file join $here lib bbpd.tcl]
source [file join $here lib loop.tcl]
source [file join $here lib beh.tcl]
source [file join $here lib blocks.tcl]

# Figures reach the log as each part ends, since a run takes most of an hour.
fconfigure stdout -buffering line

# A failed check is kept until every run has printed its figures.
set failures {}
proc fail {message} {
    lappend ::failures $message
    puts stderr "failed: $message"
}

# A comparison that cannot finish leaves its figure out, so its row fails as not measured,
# while the figures of the finished transistor runs still reach the report.
set missing {}
proc miss {message} {
    lappend ::missing $message
    puts stderr "figure left out: $message"
}

set vdd [spice::env VDD]
set target 4.0e9
set n 16
set cycles 40
set judged 20
set spur_cycles 32
set start_skew 36e-12          ;# divider lead in the first cycle, about the BBPD offset
set step_cycles 16
set step_after 8               ;# the reference moves after this cycle of the step run
set step_ps 10

# BLOCKS AT THIS CORNER
# The same block measurements as the model bench, made again here because benches share no
# results. The BBPD offset comes from runs with the counter's own output stage driving div and divb.
set blocks [blocks::measure]
set blocks_path [file join [spice::env DIR] blocks.json]
set codes [dict create band [dict get $blocks band] integ [dict get $blocks integ]]
dict set codes vr [dict get [dco::measure_code [dict get $codes band] [dict get $codes integ]] vr]
set offset [dict get $blocks bbpd_offset_s]
set bbq_delay [expr {[dict get $blocks ref_to_bbq_s] * 1e12}]
set p_static [dict get $blocks p_unit_ppm_static]

set settings [dict create band [dict get $codes band] integ [dict get $codes integ] \
    kp 64 ki 64 mode 0 n $n vr [dict get $codes vr]]
dict set settings preset [loop::preset [dict get $codes vr] [loop::bias_vbp]]

# INTEGRAL STRAP IN THE LOOP
# The loop's own loads move the DCO by a few MHz from the DCO bench, which the P path alone
# cannot hold, so the integral strap is trimmed in the whole loop with the P bank parked.
set trim [loop::trim $settings $target]
set trimmed [dict get $trim integ]
puts "dco_bench_integ = [dict get $codes integ]"
foreach {code f} [dict get $trim trials] {
    puts "trim_f_ghz_$code = [format %.5f [expr {$f / 1e9}]]"
}

# The divider starts leading, and the run starts fast by integ_offset LSB, so the frequency
# error adds to the phase error and only the integral path can remove it. Started slow, the
# divider would fall back by itself, and the first run ended its gear at the strap code with
# the integral word unmoved.
set integ_offset 3
dict set settings integ [expr {$trimmed + $integ_offset}]

# PRE-RUN
# The first reference edge only loads the straps, and the run up to the second edge is free
# of the reference. The second edge is set against the first divider edge that ends a whole
# count after the ring has settled from its preset, so the first cycle's move is the loop's.
# The step run starts at the trimmed code, which moves the ring's phase by several ps over
# the settling time, so it has a pre-run of its own beside the lock run's.
set first 10e-12
set dir [spice::workdir prerun]
dict set settings ref_edges [list $first]
dict set settings tstop [expr {$loop::settle + 1.25 * $loop::period}]
set step_prerun [spice::workdir prerun_step]
spice::run_all [list [list $dir loop.sp [loop::write_deck $dir $settings]] \
    [list $step_prerun loop.sp [loop::write_deck $step_prerun [dict replace $settings integ $trimmed]]]]

# First divider edge that ends a whole count after loop::settle, and the reference source's
# lag to the BBPD pin, from a pre-run's table
proc prerun_start {path} {
    global vdd n target
    set table [spice::read_table $path]
    set div_edges [measure::crossings [dict get $table time] [dict get $table v(xtop.div)] [expr {$vdd / 2}] rise]
    set nearest {}
    set full [expr {0.8 * $n / $target}]
    foreach previous [lrange $div_edges 0 end-1] t [lrange $div_edges 1 end] {
        if {$t > $loop::settle && $t - $previous > $full} { set nearest $t; break }
    }
    if {$nearest eq ""} { error "loop: the divider gave no whole count after [expr {$loop::settle * 1e9}] ns in the pre-run $path" }

    # The reference crosses vdd/2 at the BBPD pin a little after its source starts to rise.
    set ref_lag [expr {[lindex [measure::crossings [dict get $table time] [dict get $table v(ref)] [expr {$vdd / 2}] rise] 0] - $::first}]
    return [list $nearest $ref_lag]
}
lassign [prerun_start [file join $dir loop.dat]] nearest ref_lag
lassign [prerun_start [file join $step_prerun loop.dat]] step_nearest step_ref_lag

# LOCK RUN AND STEP RUN
# The step run starts in lock at the trimmed code, with the divider at the BBPD offset, and
# the reference moves step_ps later after cycle step_after. Both run side by side.
set second [expr {$nearest + $start_skew - $offset - $ref_lag}]
set edges [list $first]
for {set k 0} {$k < $cycles} {incr k} { lappend edges [expr {$second + $k * $loop::period}] }
set dir [spice::workdir run]
dict set settings ref_edges $edges
dict set settings tstop [expr {[lindex $edges end] + 0.8 * $loop::period}]
dict set settings listing 1
set lock_deck [list $dir loop.sp [loop::write_deck $dir $settings]]

set step_second [expr {$step_nearest - $offset - $step_ref_lag}]
set step_edges [list $first]
for {set k 0} {$k < $step_cycles} {incr k} {
    lappend step_edges [expr {$step_second + $k * $loop::period + ($k > $step_after ? $step_ps * 1e-12 : 0.0)}]
}
set step_dir [spice::workdir step]
set step_settings [dict replace $settings integ $trimmed ref_edges $step_edges listing 0 \
    tstop [expr {[lindex $step_edges end] + 0.8 * $loop::period}]]
set step_deck [list $step_dir loop.sp [loop::write_deck $step_dir $step_settings]]

lassign [spice::run_all [list $lock_deck $step_deck]] log step_log
set table [spice::read_table [file join $dir loop.dat]]
set times [dict get $table time]

set ref_edges [measure::crossings $times [dict get $table v(ref)] [expr {$vdd / 2}] rise]
set div_edges [measure::crossings $times [dict get $table v(xtop.div)] [expr {$vdd / 2}] rise]
set ref_edges [lrange $ref_edges 1 end]
set errors [measure::edge_errors $ref_edges $div_edges]

# Decision of each reference edge, from bb after its retiming on the falling edge, and the
# integral word and gear that the logic put out after the edge
set decisions {}
set words {}
set gears {}
foreach t $ref_edges {
    set v [lindex [dict get $table v(bb)] [loop::index_at $times [expr {$t + 0.75 * $loop::period}]]]
    lappend decisions [expr {$v > $vdd / 2 ? 1 : 0}]
    set after [expr {$t + 0.5e-9}]
    lappend words [loop::bus_at $table [loop::bits oword 7] $after $vdd]
    lappend gears [loop::bus_at $table ogear $after $vdd]
}

# TRACE
# Edge differences less the BBPD offset, one a reference cycle, for the plot and the later
# agreement rows. Written before any figure is judged, so a run that does not lock leaves it.
set fh [open [file join $dir errors.txt] w]
puts $fh "cycle error_ps bb word gear"
set k 0
foreach e $errors {
    puts $fh "$k [format %.3f [expr {($e - $offset) * 1e12}]] [lindex $decisions $k] [lindex $words $k] [lindex $gears $k]"
    incr k
}
close $fh

# RUN FIGURES
if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $log -> seconds]} {
    error "loop: the ngspice log gives no transient analysis time"
}
set t_codes [expr {[lindex $ref_edges 0] - 0.5e-9}]
set thermometer [loop::bus_at $table [loop::bits ith 14] $t_codes $vdd]
set ones 0
for {set bits $thermometer} {$bits} {set bits [expr {$bits >> 1}]} { incr ones [expr {$bits & 1}] }
puts "cpu_minutes = [format %.2f [expr {$seconds / 60.0}]]"
puts "devices = [loop::device_count $log]"
puts "bbpd_offset_ps = [format %.3f [expr {$offset * 1e12}]]"
puts "ref_to_bbq_ps = [format %.2f $bbq_delay]"
puts "strap_band = [dict get $settings band]"
puts "trimmed_integ = $trimmed"
puts "strap_integ = [dict get $settings integ]"
puts "first_band = [loop::bus_at $table [loop::bits band 5] $t_codes $vdd]"
puts "first_code = [expr {16 * $ones + [loop::bus_at $table [loop::bits ibin 3] $t_codes $vdd]}]"
# kp has no output of its own, and kpen equals kp once the gear has ended.
puts "gear_cycles = [tcl::mathop::+ {*}$gears]"
puts "gear_end = [loop::bus_at $table ogear [lindex $times end] $vdd]"
puts "kp_end = [loop::bus_at $table [loop::bits kpen 6] [lindex $times end] $vdd]"
puts "ki_end = [loop::bus_at $table [loop::bits oki 9] [lindex $times end] $vdd]"
set integ_first [loop::bus_at $table [loop::bits oword 7] $t_codes $vdd]
set integ_last [loop::bus_at $table [loop::bits oword 7] [lindex $times end] $vdd]
puts "integ_first = $integ_first"
puts "integ_last = $integ_last"
puts "bb_ones_judged = [tcl::mathop::+ {*}[lrange $decisions end-[expr {$judged - 1}] end]]"
puts "start_err_ps = [format %.3f [expr {abs([measure::start_error $errors $offset]) * 1e12}]]"
puts "first_move_ps = [format %.3f [expr {([lindex $errors 1] - [lindex $errors 0]) * 1e12}]]"

# LOCK FIGURES
# A slew crosses the offset once, so bb must take both values in each half of the window.
set raw [lrange $errors end-[expr {$judged - 1}] end]
puts "lock_raw_ps = [format %.3f [expr {[measure::worst $raw] * 1e12}]]"
puts "lock_slope_ps = [format %.3f [expr {[measure::slope $raw] * 1e12}]]"
if {![measure::both_values $decisions $judged 2]} {
    fail "loop: bb held one value over a half of the last $judged cycles, so the loop is not locked"
} else {
    puts "lock_err_ps = [format %.3f [expr {[measure::lock_error $errors $offset $judged] * 1e12}]]"
}

# Spur from the ph0 edges at the lane buffer over the last 32 reference cycles
set lane_edges [measure::crossings $times [dict get $table v(lane0)] [expr {$vdd / 2}] rise]
puts "spur_dbc = [format %.2f [measure::spur_dbc $lane_edges $target [expr {1.0 / $loop::period}] $spur_cycles]]"

# INTEGRAL PATH
if {$integ_last == $integ_first} {
    fail "loop: the integral word stayed at $integ_first, so the integral path removed no frequency error"
}
if {($integ_last - $integ_first) * ($trimmed - $integ_first) < 0} {
    fail "loop: the integral word moved from $integ_first to $integ_last, away from the trimmed code $trimmed"
}


# STEP RUN
# The trace is written first and read back, so the comparison takes its start from the file.
unset table times
set step_table [spice::read_table [file join $step_dir loop.dat]]
set step_trace_path [file join $step_dir steps.txt]
loop::write_trace $step_trace_path [loop::trace $step_table $vdd] $offset
unset step_table
set trace [loop::read_trace $step_trace_path]
set start [loop::start_state $trace $step_after]
if {![regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $step_log -> step_seconds]} {
    error "loop: the step run's ngspice log gives no transient analysis time"
}
set step_errors [lrange [dict get $trace error_ps] $step_after end]
set step_start [lindex $step_errors 1]
puts "step_cpu_minutes = [format %.2f [expr {$step_seconds / 60.0}]]"
puts "step_strap_integ = $trimmed"
puts "step_first_err_ps = [format %.3f [lindex [dict get $trace error_ps] 0]]"
puts "step_gear_cycles = [tcl::mathop::+ {*}[dict get $trace gear]]"
puts "step_before_err_ps = [format %.3f [lindex $step_errors 0]]"
puts "step_start_err_ps = [format %.3f $step_start]"
puts "step_kp = [dict get $start kp]"
puts "step_word = [dict get $start word]"
puts "step_end_err_ps = [format %.3f [lindex $step_errors end]]"
puts stderr "step run trace: $step_trace_path"
puts stderr "step run, cycles $step_after to [expr {$step_cycles - 1}] (ps): [join $step_errors]"

# BLOCKS FOR THE BEHAVIOURAL LOOP AND THE MODEL
set band [dict get $codes band]
set lsb [dict get $trim lsb]
puts "p_unit_ppm_static = [format %.3f $p_static]"
puts "p_unit_fs = [format %.3f [expr {[dict get $blocks p_unit_s] * 1e15}]]"
puts "band_step_mhz = [format %.3f [expr {[dict get $blocks band_step_hz] / 1e6}]]"
puts "integ_lsb_mhz = [format %.4f [expr {[dict get $blocks integ_lsb_hz] / 1e6}]]"
puts "trim_lsb_mhz = [format %.4f [expr {$lsb / 1e6}]]"

# The loop's frequency at a word with its fraction at one half, from the last trim run
# (held at that fraction) and the trim's LSB
lassign [lrange [dict get $trim trials] end-1 end] trim_code trim_f
proc loop_frequency {word} {
    return [expr {$::trim_f + ($word - $::trim_code) * $::lsb}]
}

# BEHAVIOURAL LOOP FROM THE STEP RUN'S START
set beh_dir [file join [spice::env DIR] beh]
if {[catch {
    set fit [beh::fit $blocks]
    lassign [beh::follow $beh_dir $fit [dict create band $band integ $trimmed kp 64 ki 64 n $n \
        error0_s [expr {[lindex [dict get $trace error_ps] 0] * 1e-12}] \
        error_s [dict get $start error_s] word [dict get $start word] \
        f_word [loop_frequency [dict get $start word]] \
        cycles $step_cycles step_ps $step_ps step_after $step_after]] beh_errors beh_run
    set beh_errors [lmap e [lrange $beh_errors $step_after end] { expr {$e * 1e12} }]
    puts stderr "behavioural loop, cycles $step_after to [expr {$step_cycles - 1}] (ps): [join [lmap e $beh_errors {format %.3f $e}]]"
    puts "beh_cpu_s = [format %.2f [dict get $beh_run cpu_s]]"
    puts "beh_follow_runs = [dict get $beh_run attempts]"
    puts "beh_start_word = [dict get $beh_run beh_word]"
    puts "beh_step_err_pct = [format %.2f [loop::step_share $step_errors $beh_errors $step_start]]"
} message]} {
    miss "loop: behavioural loop: $message"
}

# BEHAVIOURAL LOCK RUN
# The settling run of the fitted loop from its own straps for 4.0 GHz, judged against the
# detector offset that the fit gives it
if {[info exists fit] && [catch {
    set beh_lock [beh::loop [file join $beh_dir lock] [dict merge $fit \
        {n 16 kp 64 ki 64 mode 0 cycles 40 start_ps 50 maxstep 0.5e-12}]]
    beh::write_errors [file join $beh_dir lock edges.txt] $beh_lock
    set beh_lock_errors [dict get $beh_lock errors]
    puts "beh_lock_start_err_ps = [format %.3f [expr {1e12 * [measure::start_error $beh_lock_errors $offset]}]]"
    puts "beh_lock_err_ps = [format %.3f [expr {1e12 * [measure::lock_error $beh_lock_errors $offset $judged]}]]"
    puts "beh_lock_bb_both = [measure::both_values [dict get $beh_lock bb] $judged 2]"
} message]} {
    miss "loop: behavioural lock run: $message"
}

# MODEL FROM THE STEP RUN'S START
# The model starts at the cycle before the step, which is its cycle 0.
set state [dict merge $start [dict create freq_error_hz [expr {[loop_frequency [dict get $start word]] - $target}] \
    band $band step_s [expr {$step_ps * 1e-12}] step_after 0 cycles [llength $step_errors]]]
set start_path [file join [spice::env DIR] start.json]
set fh [open $start_path w]
puts -nonewline $fh [loop::json $state]
close $fh
set entry [file join $loop::root model run.py]
if {![file readable $entry]} {
    miss "loop: the model's entry point $entry is missing, so model_step_err_pct cannot be measured"
} elseif {[catch {
    set text [exec python3 $entry step $blocks_path $start_path 2>@ stderr]
    set model_errors [lrange [loop::model_errors $text] 0 [expr {[llength $step_errors] - 1}]]
    if {[llength $model_errors] < [llength $step_errors]} {
        error "the model printed [llength $model_errors] cycles for [llength $step_errors]"
    }
    puts stderr "model, cycles $step_after to [expr {$step_cycles - 1}] (ps): [join $model_errors]"
    puts "model_step_err_pct = [format %.2f [loop::step_share $step_errors $model_errors $step_start]]"
} message]} {
    miss "loop: model: $message"
}

if {[llength $missing]} {
    puts "figures_left_out = [llength $missing]"
}
if {[llength $failures]} {
    error [join $failures \n]
}
