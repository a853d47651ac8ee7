# Known answers for the reference PWL: six flat vertices 2.5 ps apart after each rising edge
source [file join [file dirname [info script]] check.tcl]

proc pairs {text} {
    set result {}
    foreach {t v} $text { lappend result [list [format %.3f [expr {$t * 1e12}]] $v] }
    return $result
}

set points [pairs [bbpd::reference_points {1e-9 5e-9} 0.7]]
set first {{0.000 0} {1000.000 0} {1020.000 0.7} {1022.500 0.7} {1025.000 0.7} {1027.500 0.7}
    {1030.000 0.7} {1032.500 0.7} {1035.000 0.7} {3000.000 0.7} {3020.000 0}}
check first_cycle [expr {[lrange $points 0 10] eq [list {*}$first]}] [lrange $points 0 10]
check second_rise [expr {[lrange $points 11 13] eq {{5000.000 0} {5020.000 0.7} {5022.500 0.7}}
    && [lindex $points 19] eq {7000.000 0.7}}] [lrange $points 11 end]
check count [expr {[llength $points] == 21}] [llength $points]

# times rise through the whole list, and none is flat after a falling edge
set ok 1
foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
    if {[lindex $b 0] <= [lindex $a 0]} { set ok 0 }
    if {[lindex $a 1] == 0 && [lindex $b 1] == 0 && [lindex $a 0] > 0 && [lindex $b 0] - [lindex $a 0] < 100} { set ok 0 }
}
check order [expr {$ok}] $points

if {$failures} { exit 1 }
