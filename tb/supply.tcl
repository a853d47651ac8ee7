source [file join [file dirname [info script]] lib blocks.tcl]
source [file join [file dirname [info script]] lib supply.tcl]

set vdd [spice::env VDD]
set temp [spice::env TEMP]
set started [clock milliseconds]

# CODES AT 4 GHZ
dco::characterize
set codes [dco::codes_for $blocks::target]
set band [dict get $codes band]
set integ [dict get $codes integ]
set supplies [list [expr {$vdd * (1.0 - $blocks::vdd_step)}] $vdd [expr {$vdd * (1.0 + $blocks::vdd_step)}]]

# AS DESIGNED
set designed {}
foreach label {vlow vnom vhigh} volts $supplies {
    lappend designed [blocks::frequency_at designed_$label $band $integ $temp $volts]
}

# RING SUPPLY HELD
# The held runs read a diagnostic copy of the bench's netlist, never a design change. Every ring
# device on vdd sits on vload at the nominal supply while vdd steps, so what moves is the DAC and
# the bias acting through vr.
set ::env(SIGNOFF_NETLIST) [supply::held_netlist [spice::netlist] [spice::workdir held] $vdd]
set held {}
foreach label {vlow vnom vhigh} volts $supplies {
    lappend held [blocks::frequency_at held_$label $band $integ $temp $volts]
}

# FIGURES
set split [supply::shares $supplies $designed $held]
set cpu 0.0
foreach path [concat [glob -nocomplain -directory [spice::env DIR] -- */*.cpu] [glob -nocomplain -directory [spice::env DIR] -- */*/*.cpu]] {
    set cpu [expr {$cpu + [spice::cpu_seconds $path]}]
}
puts "band = $band"
puts "integ = $integ"
foreach label {vlow vnom vhigh} f $designed f_held $held {
    puts [format "f_%s_ghz = %.5f" $label [expr {$f / 1e9}]]
    puts [format "f_%s_ring_held_ghz = %.5f" $label [expr {$f_held / 1e9}]]
}
puts [format "dfdvdd_mhz_per_v = %.1f" [expr {[dict get $split dfdvdd] / 1e6}]]
puts [format "dfdvdd_ring_held_mhz_per_v = %.1f" [expr {[dict get $split dfdvdd_held] / 1e6}]]
puts [format "dfdvdd_ring_mhz_per_v = %.1f" [expr {[dict get $split dfdvdd_ring] / 1e6}]]
puts [format "nominal_gap_khz = %.1f" [expr {[dict get $split nominal_gap] / 1e3}]]
puts [format "ngspice_cpu_s = %.1f" $cpu]
puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
