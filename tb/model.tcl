set here [file dirname [info script]]
source [file join $here lib blocks.tcl]
source [file join $here lib noise.tcl]

set root [file normalize [file join $here ..]]
set dir [spice::env DIR]
set started [clock milliseconds]

# BLOCKS AND NOISE AT THIS CORNER
# The noise measurement needs the codes alone, so it runs beside the other block runs.
set blocks [blocks::measure noise::measure {far mismatch}]
set noise [dict get $blocks::last beside]
foreach key {band integ band_step_hz integ_lsb_hz band_step_lsb p_unit_s vr_tau_s bbpd_offset_s dfdt_hz_per_k dfdvdd_hz_per_v} {
    puts "$key = [dict get $blocks $key]"
}

# FAR END
set far [dict get $blocks far]
foreach key {temp band_step_hz integ_lsb_hz band_step_lsb p_unit_s vr_tau_s dfdt_hz_per_k} {
    puts "far_$key = [dict get $far $key]"
}

# BAND STEPS UNDER MISMATCH
set mismatch [dict get $blocks::last extra mismatch]
set largest 0.0
set index 0
foreach carry [dict get $mismatch carries] drawn [dict get $mismatch drawn] {
    set errors [lmap sample [dict get $mismatch samples] {lindex $sample 1 $index}]
    lassign [blocks::spread $errors] mean rms worst
    set lsb_hz [blocks::carry_lsb_hz [dict get $blocks tuning] $carry [dict get $blocks integ_lsb_hz]]
    puts [format "band_step_drawn_lsb_c%d = %.2f" $carry $drawn]
    puts [format "band_step_err_mean_lsb_c%d = %.2f" $carry $mean]
    puts [format "band_step_err_rms_lsb_c%d = %.2f" $carry $rms]
    puts [format "band_step_err_lsb_c%d = %.2f" $carry $worst]
    puts [format "band_step_err_mhz_c%d = %.3f" $carry [expr {$worst * $lsb_hz / 1e6}]]
    set largest [expr {max($largest, abs($worst))}]
    incr index
}
puts [format "band_step_err_lsb_max = %.2f" $largest]
puts "band_step_err_seed = [dict get $blocks mismatch_seed]"

# NOISE
puts [format "ring_white_s2_per_s = %.4e" [dict get $noise ring_white_s2_per_s]]
puts [format "ring_flicker_corner_khz = %.2f" [expr {[dict get $noise ring_flicker_corner_hz] / 1e3}]]
puts [format "ring_pn_1mhz_dbc = %.2f" [dict get $noise ring_pn_1mhz_dbc]]
puts [format "bbpd_noise_ps = %.4f" [expr {[dict get $noise bbpd_noise_s] * 1e12}]]
puts "blocks_parallel = [dict get $blocks::last parallel]"
puts [format "blocks_wall_s = %.1f" [dict get $blocks::last wall_s]]
puts [format "blocks_cpu_s = %.1f" [dict get $blocks::last cpu_s]]
foreach {stage seconds} [string map {beside noise} [dict get $blocks::last stages]] {
    puts [format "cpu_%s_s = %.1f" $stage $seconds]
}
foreach {stage seconds} [string map {beside noise} [dict get $blocks::last walls]] {
    puts [format "wall_%s_s = %.1f" $stage $seconds]
}

# LOOP MODEL
# Its figures are the bench's own name = value lines; a failed model run fails the bench.
# The jitter rows' five seeds run three at a time.
puts [exec python3 [file join $root model run.py] figures --workers 3 \
    [file join $dir blocks.json] [file join $dir noise.json] 2>@stderr]

# COST
# The bench counts as one core in sign-off, though its ngspice runs go up to blocks_parallel
# at once.
puts [format "bench_wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu_seconds]]
