set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib dco.tcl]
source [file join $here lib bbpd.tcl]
source [file join $here lib loop.tcl]
source [file join $here lib blocks.tcl]
source [file join $here lib agree.tcl]

# Figures reach the log as each part ends, since a run takes most of an hour.
fconfigure stdout -buffering line

# A failed check is kept until every run has printed its figures.
set failures {}
proc fail {message} {
    lappend ::failures $message
    puts stderr "failed: $message"
}

# A comparison that cannot finish leaves its figure out, so its row fails as not measured,
# while the figures of the finished transistor run still reach the report.
set missing {}
proc miss {message} {
    lappend ::missing $message
    puts stderr "figure left out: $message"
}

proc minutes {seconds} { return [format %.2f [expr {$seconds / 60.0}]] }
proc wall_since {ms} { return [expr {([clock milliseconds] - $ms) / 1000.0}] }

set bench_start [clock milliseconds]
set vdd [spice::env VDD]
set target 4.0e9
set n 16
set judged 20
set cycles 48                  ;# 24 cycles of acquisition at tt, four spare for ss, then the judged cycles
set start_skew 36e-12          ;# divider lead in the first cycle, about the BBPD offset
set first 10e-12               ;# strap-loading reference edge

# BLOCKS AT THIS CORNER
# The same block measurements as the model bench, made again here because benches share no
# results. The BBPD offset comes from runs with the counter's own output stage driving div and divb.
set stage_start [clock milliseconds]
set cpu_start [spice::process_cpu_seconds]
set blocks [blocks::measure]
puts "blocks_cpu_minutes = [minutes [expr {[spice::process_cpu_seconds] - $cpu_start}]]"
puts "blocks_wall_minutes = [minutes [wall_since $stage_start]]"
puts "blocks_parallel = [dict get $blocks::last parallel]"
set blocks_path [file join [spice::env DIR] blocks.json]
set codes [dict create band [dict get $blocks band] integ [dict get $blocks integ]]
dict set codes vr [dict get [dco::measure_code [dict get $codes band] [dict get $codes integ]] vr]
set offset [dict get $blocks bbpd_offset_s]
set bbq_delay [expr {[dict get $blocks ref_to_bbq_s] * 1e12}]

set settings [dict create band [dict get $codes band] integ [dict get $codes integ] \
    kp 64 ki 64 mode 0 n $n vr [dict get $codes vr]]
dict set settings vbp [loop::bias_vbp]

# INTEGRAL STRAP IN THE LOOP
# The loop's own loads move the DCO by a few MHz from the DCO bench, which the P path alone
# cannot hold, so the integral strap is trimmed in the whole loop with the P bank parked.
# The lock run starts fast by integ_offset LSB, so the frequency error adds to the divider's
# lead and the integral path must carry much of the slew. The second trim runs near that
# code, and its divider edge sets the lock run's start.
set integ_offset 6
set bench_integ [dict get $codes integ]
set second_code [expr {$bench_integ + $integ_offset <= 255 ? $bench_integ + $integ_offset : $bench_integ - $integ_offset}]
set stage_start [clock milliseconds]
set trim [loop::trim $settings $target [list $bench_integ $second_code]]
set trim_cpu 0.0
foreach {code dir} [dict get $trim dirs] {
    set trim_cpu [expr {$trim_cpu + [spice::cpu_seconds [file join $dir loop.log]]}]
}
puts "trim_cpu_minutes = [minutes $trim_cpu]"
puts "trim_wall_minutes = [minutes [wall_since $stage_start]]"
set trimmed [dict get $trim integ]
set lsb [dict get $trim lsb]
set start_code [expr {$trimmed + $integ_offset}]
dict set settings integ $start_code
puts "dco_bench_integ = $bench_integ"

# Trims for the agreement, each at the frequency its ring settles to, since at ss the ring
# was still rising when the trim read it
set trims {}
set near ""
foreach {code f} [dict get $trim trials] {
    set table [spice::read_table [file join [dict get $trim dirs $code] loop.dat]]
    if {[catch {loop::settled_frequency $table $vdd $n} f_settled]} {
        puts stderr "trim at $code: $f_settled, so its frequency over the last divider period stands"
        set f_settled $f
    }
    puts "trim_f_ghz_$code = [format %.5f [expr {$f / 1e9}]]"
    puts "trim_settled_f_ghz_$code = [format %.5f [expr {$f_settled / 1e9}]]"
    lappend trims [list $code $f_settled]
    if {$near eq "" || abs($code - $start_code) < abs($near - $start_code)} {
        set near $code
        set f_near $f
        set near_table $table
    }
}

# LOCK RUN START
# The second reference edge is set against the first divider edge that ends a whole count
# after the ring has settled from its preset, in the trim nearest the start code, moved by
# the phase that the ring's other frequency gathers from the preset on.
set count_edge [loop::count_edge $near_table $vdd $n $target]
set ref_lag [expr {[lindex [measure::crossings [dict get $near_table time] [dict get $near_table v(ref)] \
    [expr {$vdd / 2}] rise] 0] - $first}]
set f_start [expr {$f_near + ($start_code - $near) * $lsb}]

# Up to cycle 0 the gear enables the whole P bank (kpen 127) on the strap-loading edge's
# decision, where the trims in hold disable it. With bb at 1 the bank slows the ring by half
# its static swing, about 1000 ppm, which delays the count edge by about 15 ps at tt. The first
# tt run, which left this out, started 15.6 ps short of its planned error.
set start_bb [expr {[lindex [dict get $near_table v(bb)] [loop::index_at [dict get $near_table time] $count_edge]] > $vdd / 2}]
set p_half [expr {127 * [dict get $blocks p_unit_ppm_static] * 1e-6 / 2}]
set f_run [expr {$f_start * (1.0 + ($start_bb ? -$p_half : $p_half))}]
set shift [loop::edge_shift $count_edge $f_near $f_run]
puts "start_trim_integ = $near"
puts "start_bb = $start_bb"
unset near_table table
puts "start_shift_ps = [format %.3f [expr {$shift * 1e12}]]"

set second [expr {$count_edge + $shift + $start_skew - $offset - $ref_lag}]
set edges [list $first]
for {set k 0} {$k < $cycles} {incr k} { lappend edges [expr {$second + $k * $loop::period}] }
set dir [spice::workdir run]
dict set settings ref_edges $edges
# The run goes a whole period past its last edge, so the spur window spans the judged cycles.
dict set settings tstop [expr {[lindex $edges end] + $loop::period + 0.1e-9}]
set tstop [loop::write_deck $dir $settings]
set trace_path [file join $dir trace.txt]

# AGREEMENT START
set agree_handle ""
if {[catch {
    set f_agree [agree::start_frequency $trims $start_code]
    puts "start_f_ghz = [format %.5f [expr {$f_agree / 1e9}]]"
    set straps [dict merge [dict filter $settings key band integ kp ki mode n] [dict create skip $loop::skip]]
    set agree_handle [agree::launch [spice::env DIR] [dict create blocks $blocks blocks_path $blocks_path \
        straps $straps trims $trims start_err_s [expr {-$start_skew}] offset_s $offset \
        cycles $cycles target $target f_start_hz $f_agree]]
} message]} {
    miss "loop: agreement start: $message"
}

# LOCK RUN
# The agreement is waited for even when the lock run fails, so nothing it started is left
# running.
set stage_start [clock milliseconds]
if {[catch {spice::run $dir $loop::deck $tstop} log options]} {
    if {$agree_handle ne ""} { catch {agree::finish $agree_handle $trace_path} }
    error $log [dict get $options -errorinfo]
}
set lock_wall [wall_since $stage_start]
set table [spice::read_table [file join $dir loop.dat]]
set times [dict get $table time]

# TRACE
# Written before any figure is judged, so a run that does not lock leaves it.
set trace [loop::trace $table $vdd]
loop::write_trace $trace_path $trace $offset
set ref_edges [dict get $trace ref_edges]
set errors [dict get $trace errors]
set decisions [dict get $trace bb]
set gears [dict get $trace gear]
set fh [open [file join $dir errors.txt] w]
puts $fh "cycle error_ps bb word gear"
set k 0
foreach e $errors b $decisions w [dict get $trace word] g $gears {
    puts $fh "$k [format %.3f [expr {($e - $offset) * 1e12}]] $b $w $g"
    incr k
}
close $fh

# RUN FIGURES
set t_codes [expr {[lindex $ref_edges 0] - 0.5e-9}]
set thermometer [loop::bus_at $table [loop::bits ith 14] $t_codes $vdd]
set ones 0
for {set bits $thermometer} {$bits} {set bits [expr {$bits >> 1}]} { incr ones [expr {$bits & 1}] }
puts "cpu_minutes = [minutes [spice::cpu_seconds [file join $dir loop.log]]]"
puts "lock_wall_minutes = [minutes $lock_wall]"
puts "devices = [loop::device_count $log]"
puts "bbpd_offset_ps = [format %.3f [expr {$offset * 1e12}]]"
puts "ref_to_bbq_ps = [format %.2f $bbq_delay]"
puts "strap_band = [dict get $settings band]"
puts "trimmed_integ = $trimmed"
puts "strap_integ = $start_code"
puts "first_band = [loop::bus_at $table [loop::bits band 5] $t_codes $vdd]"
puts "first_code = [expr {16 * $ones + [loop::bus_at $table [loop::bits ibin 3] $t_codes $vdd]}]"
puts "lock_cycles = [llength $errors]"

# The gear must have ended before the judged cycles, so they show the loop's own lock.
set gear_end [loop::gear_end $gears]
puts "gear_cycles = [tcl::mathop::+ {*}$gears]"
if {$gear_end eq ""} {
    fail "loop: the gear was still on at the last of [llength $gears] cycles"
} else {
    puts "gear_end_cycle = $gear_end"
    if {$gear_end > [llength $gears] - $judged} {
        fail "loop: the gear ended at cycle $gear_end, inside the last $judged cycles"
    }
}
# kp has no output of its own, and kpen equals kp once the gear has ended.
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

# Spur from the ph0 edges at the lane buffer over the judged cycles
set window_end [expr {[lindex $ref_edges end-[expr {$judged - 1}]] + $judged * $loop::period}]
set lane_edges {}
foreach t [measure::crossings $times [dict get $table v(lane0)] [expr {$vdd / 2}] rise] {
    if {$t <= $window_end} { lappend lane_edges $t }
}
puts "spur_dbc = [format %.2f [measure::spur_dbc $lane_edges $target [expr {1.0 / $loop::period}] $judged]]"
unset table times lane_edges

# INTEGRAL PATH
if {$integ_last == $integ_first} {
    fail "loop: the integral word stayed at $integ_first, so the integral path removed no frequency error"
}
if {($integ_last - $integ_first) * ($trimmed - $integ_first) < 0} {
    fail "loop: the integral word moved from $integ_first to $integ_last, away from the trimmed code $trimmed"
}

# BLOCK FIGURES
puts "p_unit_ppm_static = [format %.3f [dict get $blocks p_unit_ppm_static]]"
puts "p_unit_fs = [format %.3f [expr {[dict get $blocks p_unit_s] * 1e15}]]"
puts "band_step_mhz = [format %.3f [expr {[dict get $blocks band_step_hz] / 1e6}]]"
puts "integ_lsb_mhz = [format %.4f [expr {[dict get $blocks integ_lsb_hz] / 1e6}]]"
puts "trim_lsb_mhz = [format %.4f [expr {$lsb / 1e6}]]"

# AGREEMENT
if {$agree_handle ne ""} {
    if {[catch {agree::finish $agree_handle $trace_path} result]} {
        miss "loop: agreement: $result"
    } else {
        dict for {name value} $result {
            if {$name eq "missed"} {
                foreach message $value { miss $message }
            } else {
                puts "$name = $value"
            }
        }
    }
}

puts "bench_wall_minutes = [minutes [wall_since $bench_start]]"
if {[llength $missing]} {
    puts "figures_left_out = [llength $missing]"
}
if {[llength $failures]} {
    error [join $failures \n]
}
