source [file join [file dirname [info script]] lib dco.tcl]
source [file join [file dirname [info script]] lib schedule.tcl]

# Every run of this bench clocks a whole sairo_sa from each lane buffer. The two ends of a band
# run side by side. Each presets vr from the last run at its own integral code, so the pair
# starts from the same presets as one after the other.
set dco::loads sampler
set schedule::limit 2
set vdd [spice::env VDD]
set lo 3.0e9
set hi 4.0e9
set started [clock milliseconds]

# PRESET TABLES
dco::characterize

# RANGE
set bottom_run [dco::measure_code 0 0]
set f_low [dict get $bottom_run f]

# BANDS FROM 3.0 TO 4.0 GHz
# The tables pick the bands, and the measured ones decide. The list grows by one band at either
# end while its end band still reaches into the range, so every adjacent pair is measured.
proc reaches {bottom top} {
    return [expr {$bottom <= $::hi && $top >= $::lo}]
}
set first {}
set last {}
for {set band 0} {$band < 64} {incr band} {
    set f0 [lindex [dco::predict $band 0] 1]
    set f1 [lindex [dco::predict $band 255] 1]
    if {[reaches $f0 $f1]} {
        if {$first eq ""} { set first $band }
        set last $band
    }
}
if {$first eq ""} { error "the tables put no band into 3.0 to 4.0 GHz" }
set first [expr {max(0, $first - 1)}]
set last [expr {min(63, $last + 1)}]

proc measure_band {band} {
    lassign [schedule::all [list [list band [list dco::measure_code $band 0]] \
        [list band [list dco::measure_code $band 255]]]] bottom top
    set ::measured($band) [list [dict get $bottom f] [dict get $top f] [dict get $bottom vr] [dict get $top vr]]
}
for {set band $first} {$band <= $last} {incr band} { measure_band $band }
for {set k 0} {$k < 4} {incr k} {
    lassign $measured($first) f0 f1
    if {$first > 0 && [reaches $f0 $f1]} {
        incr first -1
        measure_band $first
        continue
    }
    lassign $measured($last) f0 f1
    if {$last < 63 && [reaches $f0 $f1]} {
        incr last
        measure_band $last
        continue
    }
    break
}

set bands {}
for {set band $first} {$band <= $last} {incr band} {
    lassign $measured($band) f0 f1
    lappend bands [list $band $f0 $f1]
}
set overlap [measure::band_overlap $bands $lo $hi]

set top_run [dco::measure_code 63 255]
set f_high [dict get $top_run f]

# NEAR 4 GHz
# The band whose range holds 4 GHz nearest its middle
set near {}
for {set band $first} {$band < $last} {incr band} {
    lassign $measured($band) f0 f1
    if {$f0 <= $hi && $f1 >= $hi} {
        set distance [expr {abs($hi - 0.5 * ($f0 + $f1))}]
        if {$near eq "" || $distance < [lindex $near 1]} { set near [list $band $distance] }
    }
}
if {$near eq ""} { error "no measured band holds 4.0 GHz" }
set band4 [lindex $near 0]
lassign $measured($band4) f0 f1
set int_range [expr {$f1 - $f0}]
set int_lsb [expr {$int_range / 255.0}]
set band_step [expr {[lindex $measured([expr {$band4 + 1}]) 0] - $f0}]

# P GAIN AT 4 GHz
set codes [dco::codes_for $hi]
set kp [dco::kp_run [dict get $codes band] [dict get $codes integ]]

# COLD START
set fails 0
set tasks {}
foreach kind {alternating cold} {
    lappend tasks [list start [list dco::start $kind [dict get $codes band] [dict get $codes integ]]]
}
foreach start [schedule::all $tasks] {
    if {![dict get $start oscillates]} { incr fails }
    if {[dict exists $start split]} { set split [dict get $start split] }
}

# TUNING TABLE
set fh [open [file join [spice::env DIR] dco_tuning.txt] w]
puts $fh "band f_bottom_hz f_top_hz vr_bottom_v vr_top_v"
puts $fh [format "%d %.6e %s %.5f %s" 0 $f_low - [dict get $bottom_run vr] -]
for {set band $first} {$band <= $last} {incr band} {
    lassign $measured($band) f0 f1 v0 v1
    puts $fh [format "%d %.6e %.6e %.5f %.5f" $band $f0 $f1 $v0 $v1]
}
puts $fh [format "%d %s %.6e %s %.5f" 63 - $f_high - [dict get $top_run vr]]
close $fh

# FIGURES
puts [format "f_low_ghz = %.4f" [expr {$f_low / 1e9}]]
puts [format "f_high_ghz = %.4f" [expr {$f_high / 1e9}]]
puts [format "overlap_pct = %.1f" $overlap]
puts [format "kp_unit_ppm = %.2f" [dict get $kp unit_ppm]]
puts [format "kp_mean_shift_ppm = %.2f" [dict get $kp shift_ppm]]
puts [format "int_lsb_mhz = %.4f" [expr {$int_lsb / 1e6}]]
puts [format "int_range_mhz = %.2f" [expr {$int_range / 1e6}]]
puts [format "band_step_mhz = %.2f" [expr {$band_step / 1e6}]]
puts [format "cold_start_fails = %d" $fails]
puts [format "latched_split_mv = %.1f" [expr {$split * 1e3}]]
puts [format "p_switch_ps = %.1f" [expr {[dict get $kp switch_s] * 1e12}]]
puts [format "vr_4ghz_v = %.4f" [dict get $kp vr]]
puts [format "ring_4ghz_ma = %.3f" [expr {[dict get $kp idco] * 1e3}]]
puts stderr [format "dco bench: %d ngspice runs, %.0f s CPU, %.0f s wall, 4 GHz at band %d integral %d" \
    $dco::runs $dco::cpu [expr {([clock milliseconds] - $started) / 1000.0}] [dict get $codes band] [dict get $codes integ]]

if {$fails > 0} { error "the DCO failed $fails of 2 cold starts" }
