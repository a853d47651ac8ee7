source [file join [file dirname [info script]] lib phases.tcl]

fconfigure stdout -buffering line
set corner [spice::env CORNER]
set started [clock milliseconds]

# CODES FOR 4.0 GHz
dco::characterize
set codes [dco::codes_for 4.0e9]
set band [dict get $codes band]
set integ [dict get $codes integ]
lassign [dco::predict $band $integ] vr
set vr [expr {$vr + [dict get $dco::offsets $integ]}]
dict set codes vr $vr
puts "band = $band"
puts "integ = $integ"

# MISMATCH SEEDS
# The cold starts are the longest runs, so they take the first slots.
set seeds [mismatch::seeds [spice::env MISMATCH_SEEDS]]
set tasks {}
foreach kind {cold latched} {
    foreach seed $seeds {
        lappend tasks [list phases [list phases::seed_run $kind $seed $codes]]
    }
}
set results [schedule::all $tasks]

# FIGURES
set spacing {}
set drifts {}
set duty {}
set frequency {}
set buffer_currents {}
set dco_currents {}
set fails 0
set retries 0
foreach result $results {
    set seed [dict get $result seed]
    set kind [dict get $result kind]
    incr retries [dict get $result retried]
    if {![dict get $result oscillates]} {
        incr fails
        puts stderr "phases $corner: the $kind run of seed $seed does not oscillate"
        continue
    }
    if {$kind ne "cold"} continue
    set figures [dict get $result figures]
    lappend spacing [dict get $figures spacing]
    lappend drifts [dict get $result drift]
    lappend duty [dict get $figures duty]
    lappend frequency [expr {1.0 / [dict get $figures period]}]
    lappend buffer_currents [dict get $result ibuf]
    lappend dco_currents [dict get $result idco]
    set pairs [lmap item [dict get $figures errors] {
        format "%d-%d %+.2f" {*}[lrange $item 0 1] [expr {[lindex $item 2] * 1e12}]
    }]
    puts stderr [format "seed %3d: %.4f GHz, duty error %+.2f %%, spacing errors (ps) %s" $seed \
        [expr {1e-9 / [dict get $figures period]}] [expr {[dict get $figures duty] * 100}] [join $pairs ", "]]
}
proc mean {values} { return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] }

puts "seeds = [llength $seeds]"
puts "start_fails = $fails"
puts "retries = $retries"
puts "runs = [schedule::runs phases]"
puts "peak_runs = [schedule::peak]"
puts [format "seed_cpu_s = %.1f" [schedule::cpu_seconds phases]]
puts [format "cpu_s = %.1f" [spice::process_cpu_seconds]]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
if {$fails > 0} { error "phases $corner: $fails start runs of [llength $seeds] seeds do not oscillate" }

puts [format "spacing_err_ps = %.3f" [expr {[measure::worst $spacing] * 1e12}]]
puts [format "spacing_drift_ps = %.3f" [expr {[measure::worst $drifts] * 1e12}]]
puts [format "duty_err_pct = %.3f" [expr {[measure::worst $duty] * 100.0}]]
puts [format "f_mean_ghz = %.4f" [expr {[mean $frequency] / 1e9}]]
puts [format "buffers_ma = %.3f" [expr {[mean $buffer_currents] * 1e3}]]
puts [format "dco_ma = %.3f" [expr {[mean $dco_currents] * 1e3}]]
