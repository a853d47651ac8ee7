source [file join [file dirname [info script]] lib bbpd.tcl]

# Offset with ideal complementary ramps on div and divb, then with the counter's own output
# stage, which is the one the loop figures use
set bbpd::drive ramps
puts [format "ramp_offset_ps = %.2f" [bbpd::offset_ps ramp_offset]]
set bbpd::drive counter

set offset [bbpd::offset_ps offset]
set search $bbpd::last
puts [format "offset_ps = %.2f" $offset]
puts [format "switch_after_lag_ps = %.2f" [dict get $search after_lag_ps]]
puts [format "switch_after_lead_ps = %.2f" [dict get $search after_lead_ps]]
puts [format "hysteresis_ps = %.2f" [expr {[dict get $search after_lead_ps] - [dict get $search after_lag_ps]}]]

# slowest bbq seen in the search, from the test cycles closest to the switching skew
set slowest 0.0
foreach point [dict get $search points] {
    lassign $point side skew bb delay
    if {$delay ne "" && abs($skew - $offset) < 1.0 && $delay > $slowest} { set slowest $delay }
}
puts [format "ref_to_bbq_near_switch_ps = %.2f" $slowest]

# 20 ps lead and lag of the divider, then the same about the offset where the loop locks
set worst [bbpd::ref_to_bbq_ps delay 20.0]
puts [format "ref_to_bbq_ps = %.2f" $worst]
puts [format "ref_to_bbq_lead_ps = %.2f" [dict get $bbpd::last_delay lead_ps]]
puts [format "ref_to_bbq_lag_ps = %.2f" [dict get $bbpd::last_delay lag_ps]]
bbpd::ref_to_bbq_ps delay_lock 20.0 $offset
puts [format "ref_to_bbq_lock_lead_ps = %.2f" [dict get $bbpd::last_delay lead_ps]]
puts [format "ref_to_bbq_lock_lag_ps = %.2f" [dict get $bbpd::last_delay lag_ps]]
