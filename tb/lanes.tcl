source [file join [file dirname [info script]] lib lanes.tcl]

fconfigure stdout -buffering line
set vdd [spice::env VDD]
set corner [spice::env CORNER]

# CODES FOR 4.0 GHz
dco::characterize
set codes [dco::codes_for 4.0e9]
set band [dict get $codes band]
set integ [dict get $codes integ]
set vr [dict get [dco::measure_code $band $integ] vr]
puts "band = $band"
puts "integ = $integ"

# RUN AT THE LARGEST STEP
set settings [dict create band $band integ $integ vr $vr step $lanes::step]
set first [lanes::simulate lanes_2p5 $settings]
set stopped [dict get $first stopped]
puts "stopped = $stopped"
puts [format "sim_ns = %.3f" [expr {[dict get $first tend] * 1e9}]]
puts [format "cpu_s = %.1f" [dict get $first cpu]]
puts "devices = [dict get $first devices]"
set final $first

# RETRY AT 1 ps
# A stop is located by the lane clock edge nearest before it, and the same deck is run again.
if {$stopped} {
    set tend [dict get $first tend]
    set stop [lanes::stop_edge [lanes::clock_edges [dict get $first table] $vdd] $tend]
    puts "stop_lane = [dict get $stop lane]"
    puts [format "stop_after_edge_ps = %.2f" [expr {[dict get $stop after] * 1e12}]]
    puts "stop_edge_rising = [dict get $stop rise]"
    set node [dict get $first node]
    puts stderr [format "lanes %s: the %.1f ps run stopped at %.4f ns, %.2f ps after a %s edge of lane%d%s; running the same deck at a %.1f ps largest step" \
        $corner [expr {$lanes::step * 1e12}] [expr {$tend * 1e9}] [expr {[dict get $stop after] * 1e12}] \
        [expr {[dict get $stop rise] ? "rising" : "falling"}] [dict get $stop lane] \
        [expr {$node eq "" ? "" : ", solver node $node"}] [expr {$lanes::retry_step * 1e12}]]
    dict set settings step $lanes::retry_step
    set final [lanes::simulate lanes_1p0 $settings]
    puts "retry_stopped = [dict get $final stopped]"
    puts [format "retry_sim_ns = %.3f" [expr {[dict get $final tend] * 1e9}]]
    puts [format "retry_cpu_s = %.1f" [dict get $final cpu]]
    if {[dict get $final stopped]} {
        error [format "lanes %s: the %.1f ps retry stopped as well, at %.4f ns" $corner \
            [expr {$lanes::retry_step * 1e12}] [expr {[dict get $final tend] * 1e9}]]
    }
}

# FREQUENCY AND DECISIONS
# From the run that went through, after the ring has settled from its preset
set table [dict get $final table]
set tend [dict get $final tend]
set f [dco::frequency $table [expr {$vdd / 2.0}] $lanes::settle $tend]
puts [format "f_mean_ghz = %.4f" [expr {$f / 1e9}]]
set both 0
set undecided 0
dict for {lane counts} [lanes::all_decisions $table $vdd $lanes::settle] {
    lassign $counts ones zeros open
    puts stderr "lane $lane: $ones ones, $zeros zeros, $open undecided"
    if {$ones > 0 && $zeros > 0} { incr both }
    incr undecided $open
}
puts "lanes_both_ways = $both"
puts "undecided = $undecided"
if {$both < 8} { error "lanes $corner: only $both of 8 samplers resolved both ways" }
