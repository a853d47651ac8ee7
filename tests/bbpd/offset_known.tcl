# Known answers for bbpd::offset_ps, with the transient replaced by a decision model
source [file join [file dirname [info script]] check.tcl]

# Decision model: bb = 1 below the switching skew, which depends on the previous decision.
# The pins see the programmed skew plus pin_shift.
set model {after_lag 0 after_lead 0 pin_shift 0.5 invert 0}
proc bbpd::run {name skews} {
    set result {}
    set previous 0
    foreach s $skews {
        set limit [dict get $::model [expr {$previous ? "after_lead" : "after_lag"}]]
        set b [expr {$s < $limit ? 1 : 0}]
        if {[dict get $::model invert]} { set b [expr {!$b}] }
        lappend result [dict create skew_ps [expr {$s + [dict get $::model pin_shift]}] \
            bbq $b bb $b ref_to_bbq_ps 50.0]
        set previous $b
    }
    return $result
}

proc offset_for {lag lead {invert 0}} {
    dict set ::model after_lag $lag
    dict set ::model after_lead $lead
    dict set ::model invert $invert
    return [bbpd::offset_ps test]
}

# lagging divider needed: positive offset
set v [offset_for 7.3 7.3]
check positive [expr {abs($v - 7.8) <= 0.1}] "offset $v, expected 7.8"

# leading divider needed: negative offset
set v [offset_for -5.0 -5.0]
check negative [expr {abs($v + 4.5) <= 0.1}] "offset $v, expected -4.5"

# hysteresis in both orders: the mean, and each side reported in its place
set v [offset_for 6.0 9.0]
set d $bbpd::last
check hysteresis_mean [expr {abs($v - 8.0) <= 0.1}] "offset $v, expected 8.0"
check hysteresis_sides [expr {abs([dict get $d after_lag_ps] - 6.5) <= 0.1 && abs([dict get $d after_lead_ps] - 9.5) <= 0.1}] $d
set v [offset_for 9.0 6.0]
set d $bbpd::last
check hysteresis_swapped [expr {abs($v - 8.0) <= 0.1 && abs([dict get $d after_lag_ps] - 9.5) <= 0.1}] $d

# bisection alone, from a 50 ps span to 0.2 ps
check passes [expr {[dict get $bbpd::last runs] == 8}] $bbpd::last

# a detector of the wrong sign must fail
check wrong_sign [catch {offset_for 3.0 3.0 1}] "no error for an inverted detector"

# a switching skew outside the search span must fail
check outside_span [catch {offset_for 30.0 30.0}] "no error for a switch at 30 ps"
check outside_one_side [catch {offset_for 5.0 -28.0}] "no error for one side's switch at -28 ps"

if {$failures} { exit 1 }
