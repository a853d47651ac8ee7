set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib dco.tcl]
source [file join $here lib bbpd.tcl]
source [file join $here lib loop.tcl]

set vdd [spice::env VDD]
set target 4.0e9
set n 16
set cycles 40
set judged 20
set spur_cycles 32
set start_skew 36e-12          ;# divider lead in the first cycle, about the BBPD offset

# DCO CODES AND BBPD OFFSET AT THIS CORNER
# The offset comes from runs with the counter's own output stage driving div and divb.
set codes [dco::codes_for $target]
if {![dict exists $codes vr]} {
    dict set codes vr [dict get [dco::measure_code [dict get $codes band] [dict get $codes integ]] vr]
}
set offset [expr {[bbpd::offset_ps loop_offset] * 1e-12}]
set bbq_delay [bbpd::ref_to_bbq_ps loop_bbq]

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
set first 10e-12
set dir [spice::workdir prerun]
dict set settings ref_edges [list $first]
dict set settings tstop [expr {$loop::settle + 1.25 * $loop::period}]
spice::run $dir loop.sp [loop::write_deck $dir $settings]
set table [spice::read_table [file join $dir loop.dat]]
set div_edges [measure::crossings [dict get $table time] [dict get $table v(xtop.div)] [expr {$vdd / 2}] rise]

set nearest {}
set full [expr {0.8 * $n / $target}]
foreach previous [lrange $div_edges 0 end-1] t [lrange $div_edges 1 end] {
    if {$t > $loop::settle && $t - $previous > $full} { set nearest $t; break }
}
if {$nearest eq ""} { error "loop: the divider gave no whole count after [expr {$loop::settle * 1e9}] ns in the pre-run" }

# The reference crosses vdd/2 at the BBPD pin a little after its source starts to rise.
set ref_lag [expr {[lindex [measure::crossings [dict get $table time] [dict get $table v(ref)] [expr {$vdd / 2}] rise] 0] - $first}]

# LOOP RUN
set second [expr {$nearest + $start_skew - $offset - $ref_lag}]
set edges [list $first]
for {set k 0} {$k < $cycles} {incr k} { lappend edges [expr {$second + $k * $loop::period}] }
set dir [spice::workdir run]
dict set settings ref_edges $edges
dict set settings tstop [expr {[lindex $edges end] + 0.8 * $loop::period}]
dict set settings listing 1
set log [spice::run $dir loop.sp [loop::write_deck $dir $settings]]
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
    error "loop: bb held one value over a half of the last $judged cycles, so the loop is not locked"
}
puts "lock_err_ps = [format %.3f [expr {[measure::lock_error $errors $offset $judged] * 1e12}]]"

# Spur from the ph0 edges at the lane buffer over the last 32 reference cycles
set lane_edges [measure::crossings $times [dict get $table v(lane0)] [expr {$vdd / 2}] rise]
puts "spur_dbc = [format %.2f [measure::spur_dbc $lane_edges $target [expr {1.0 / $loop::period}] $spur_cycles]]"

# INTEGRAL PATH
if {$integ_last == $integ_first} {
    error "loop: the integral word stayed at $integ_first, so the integral path removed no frequency error"
}
if {($integ_last - $integ_first) * ($trimmed - $integ_first) < 0} {
    error "loop: the integral word moved from $integ_first to $integ_last, away from the trimmed code $trimmed"
}
