set here [file dirname [info script]]
source [file join $here lib blocks.tcl]
source [file join $here lib noise.tcl]

set root [file normalize [file join $here ..]]
set dir [spice::env DIR]

# BLOCKS AND NOISE AT THIS CORNER
set blocks [blocks::measure]
foreach key {band integ band_step_hz integ_lsb_hz band_step_lsb p_unit_s vr_tau_s bbpd_offset_s dfdt_hz_per_k dfdvdd_hz_per_v} {
    puts "$key = [dict get $blocks $key]"
}
set noise [noise::measure [dict get $blocks band] [dict get $blocks integ]]
puts [format "ring_white_s2_per_s = %.4e" [dict get $noise ring_white_s2_per_s]]
puts [format "ring_flicker_corner_khz = %.2f" [expr {[dict get $noise ring_flicker_corner_hz] / 1e3}]]
puts [format "ring_pn_1mhz_dbc = %.2f" [dict get $noise ring_pn_1mhz_dbc]]
puts [format "bbpd_noise_ps = %.4f" [expr {[dict get $noise bbpd_noise_s] * 1e12}]]

# LOOP MODEL
# Its figures are the bench's own name = value lines; a failed model run fails the bench.
puts [exec python3 [file join $root model run.py] figures \
    [file join $dir blocks.json] [file join $dir noise.json] 2>@stderr]
