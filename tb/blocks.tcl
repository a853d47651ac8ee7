source [file join [file dirname [info script]] lib blocks.tcl]

set data [blocks::measure]
foreach key [blocks::keys] {
    if {$key ni {corner tuning}} { puts "$key = [dict get $data $key]" }
}
puts "tuning_bands = [llength [dict get $data tuning]]"

# COST
# Stage CPU is ngspice's alone, and the total holds this process as well.
puts "blocks_parallel = [dict get $blocks::last parallel]"
puts [format "blocks_cpu_s = %.1f" [dict get $blocks::last cpu_s]]
puts [format "blocks_wall_s = %.1f" [dict get $blocks::last wall_s]]
foreach {stage seconds} [dict get $blocks::last stages] {
    puts [format "cpu_%s_s = %.1f" $stage $seconds]
}
foreach {stage seconds} [dict get $blocks::last walls] {
    puts [format "wall_%s_s = %.1f" $stage $seconds]
}
