source [file join [file dirname [info script]] lib noise.tcl]

# CODES
# The bench finds the 4.0 GHz codes itself. Band, integral code and vr preset given as arguments
# skip that search, which serves only for quick runs while the budget is worked on.
set started [clock milliseconds]
if {[llength $argv] == 3} {
    lassign $argv band integ preset
} elseif {[llength $argv] == 0} {
    set codes [dco::codes_for 4.0e9]
    set band [dict get $codes band]
    set integ [dict get $codes integ]
    set preset {}
} else {
    error "usage: tclsh tb/noise.tcl ?band integral vr_preset?"
}
set search [expr {([clock milliseconds] - $started) / 1000.0}]

# BUDGET
set cpu0 [spice::process_cpu_seconds]
set budget [noise::measure $band $integ $preset]
set cpu [expr {[spice::process_cpu_seconds] - $cpu0}]

# FIGURES
puts [format "band = %d" $band]
puts [format "integ = %d" $integ]
puts [format "ring_white_s2_per_s = %.4e" [dict get $budget ring_white_s2_per_s]]
puts [format "ring_jitter_per_ref_cycle_ps = %.4f" [expr {sqrt([dict get $budget ring_white_s2_per_s] / 250e6) * 1e12}]]
puts [format "ring_flicker_corner_khz = %.2f" [expr {[dict get $budget ring_flicker_corner_hz] / 1e3}]]
puts [format "ring_pn_1mhz_dbc = %.2f" [dict get $budget ring_pn_1mhz_dbc]]
puts [format "bbpd_noise_ps = %.4f" [expr {[dict get $budget bbpd_noise_s] * 1e12}]]
foreach {name value} [dict get $budget sources] {
    puts [format "pn_1mhz_%s_dbc = %.2f" $name $value]
}
puts [format "noise_measure_cpu_s = %.1f" $cpu]
puts "noise_parallel = [schedule::peak]"
puts stderr [format "noise bench: codes in %.0f s, budget in %.0f s CPU" $search $cpu]
