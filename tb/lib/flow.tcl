namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc flow::read_report {path} {
    if {![file readable $path]} { error "flow: report $path is missing" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# A finite decimal number. Tcl's own test takes Inf and NaN.
proc flow::number {text what path} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "flow: $what in $path reads '$text', not a number"
    }
    return $text
}

# SLACK
# report_worst_slack prints "worst slack max N" for setup and "worst slack min N" for hold.
# The lowest of the lines of one kind is taken.
proc flow::worst_slack {path kind} {
    if {$kind ni {max min}} { error "flow: slack kind '$kind' is neither max nor min" }
    set worst ""
    foreach line [split [flow::read_report $path] \n] {
        if {![string match "worst slack*" [string trim $line]]} continue
        if {![regexp {^\s*worst slack (max|min) (\S+)\s*$} $line -> found value]} {
            error "flow: unparsed slack line '$line' in $path"
        }
        if {$found ne $kind} continue
        flow::number $value "worst slack $kind" $path
        if {$worst eq "" || $value < $worst} { set worst $value }
    }
    if {$worst eq ""} { error "flow: no worst slack $kind in $path" }
    return $worst
}

# DERATE
# A full report_checks path: the data arrival time less the time of the launching clock
# edge, which is the first clock line of the report.
proc flow::path_delay {path} {
    set edge ""
    set arrival ""
    foreach line [split [flow::read_report $path] \n] {
        if {$edge eq "" && [regexp {^\s*(\S+)\s+(\S+)\s+clock \S+ \((rise|fall) edge\)\s*$} \
                $line -> delay time]} {
            set edge [flow::number $time "launch edge" $path]
        } elseif {[regexp {^\s*(\S+)\s+data arrival time\s*$} $line -> time]} {
            set arrival [flow::number $time "data arrival time" $path]
            break
        }
    }
    if {$edge eq ""} { error "flow: no launching clock edge in $path" }
    if {$arrival eq ""} { error "flow: no data arrival time in $path" }
    return [expr {$arrival - $edge}]
}

# Percent by which the derated path is longer than the same path without the derate
proc flow::derate_pct {derated underated} {
    set with [flow::path_delay $derated]
    set without [flow::path_delay $underated]
    if {$without <= 0} { error "flow: path delay $without ps in $underated is not positive" }
    return [expr {100.0 * ($with / $without - 1.0)}]
}

# ROUTE
# The detailed router prints "Number of violations = N" after every iteration, and the
# last count is the routed design's. The log must reach the router's end.
proc flow::route_violations {path} {
    set text [flow::read_report $path]
    set count ""
    foreach line [split $text \n] {
        if {[regexp {Number of violations = (\S+?)\.?\s*$} $line -> value]} {
            set count [flow::number $value "violation count" $path]
        }
    }
    if {$count eq ""} { error "flow: no violation count in $path" }
    if {![string is integer -strict $count]} { error "flow: violation count '$count' in $path" }
    if {![regexp {Complete detail routing} $text]} {
        error "flow: detailed routing did not complete in $path"
    }
    return $count
}

# POWER
# report_power in watts. The total is the fourth figure of the Total line.
proc flow::total_power_mw {path} {
    set text [flow::read_report $path]
    if {![regexp {Power \(Watts\)} $text]} { error "flow: no power table in watts in $path" }
    foreach line [split $text \n] {
        if {[regexp {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$} \
                $line -> internal switching leakage total share]} {
            return [expr {1e3 * [flow::number $total "total power" $path]}]
        }
    }
    error "flow: no Total line in $path"
}

# DESIGN SIZE
# report_cell_usage: the total less the physical-only tap and fill cells
proc flow::cell_count {path} {
    set total ""
    set physical 0
    foreach line [split [flow::read_report $path] \n] {
        if {[regexp {^\s*(Total|Tap cell|Fill cell)\s+(\S+)\s+(\S+)\s*$} $line -> kind count]} {
            if {![string is integer -strict $count]} {
                error "flow: $kind count in $path reads '$count', not a number"
            }
            if {$kind eq "Total"} {
                set total $count
            } else {
                incr physical $count
            }
        }
    }
    if {$total eq ""} { error "flow: no total in the cell report $path" }
    return [expr {$total - $physical}]
}

# report_design_area prints "Design area A um^2 U% utilization." The final report's last
# line of that kind is the routed design's.
proc flow::design_area {path} {
    set area ""
    foreach line [split [flow::read_report $path] \n] {
        if {[regexp {^Design area (\S+) um\^2 (\S+)% utilization} $line -> value]} {
            set area [flow::number $value "design area" $path]
        }
    }
    if {$area eq ""} { error "flow: no design area in $path" }
    return $area
}

# RUN
proc flow::start {dir} {
    variable root
    file mkdir $dir
    set command [list [info nameofexecutable] [file join $root flow run.tcl] $dir]
    set channel [open |[concat $command [list >& [file join $dir run.out]]] w]
    return [dict create channel $channel dir $dir]
}

proc flow::finish {handle} {
    set dir [dict get $handle dir]
    if {[catch {close [dict get $handle channel]}]} {
        set said ""
        catch {
            set said [string trim [flow::read_report [file join $dir run.out]]]
        }
        error "flow: the flow run in $dir failed: $said"
    }
}

# Every process below the given ones, from the parent links in /proc
proc flow::descendants {parents} {
    set children [dict create]
    foreach stat [glob -nocomplain /proc/\[0-9\]*/stat] {
        if {[catch {
            set fh [open $stat]
            set text [read $fh]
            close $fh
        }]} continue
        set fields [string range $text [string last ")" $text]+2 end]
        dict lappend children [lindex $fields 1] [file tail [file dirname $stat]]
    }
    set found {}
    set queue $parents
    while {[llength $queue]} {
        set queue [lassign $queue process]
        if {[dict exists $children $process]} {
            foreach child [dict get $children $process] {
                lappend found $child
                lappend queue $child
            }
        }
    }
    return $found
}

# Ends the flow script and every tool below it. A bench that stops early calls it, since
# the flow would otherwise run on for minutes. Harmless on a run that has ended.
proc flow::stop {handle} {
    if {[catch {pid [dict get $handle channel]} living]} return
    # Children are gathered again after each round, in case make started a step meanwhile.
    for {set pass 0} {$pass < 3} {incr pass} {
        set living [lsort -unique [concat $living [flow::descendants $living]]]
        foreach process $living {
            catch {exec kill -TERM $process}
        }
        after 100
    }
    catch {close [dict get $handle channel]}
}

# FIGURES
# Every figure of one finished run in dir, read from the flow's and openroad's reports
proc flow::figures {dir} {
    set logs [file join $dir logs asap7 sairo base]
    set figures [dict create]
    foreach corner {slow fast} {
        set report [file join $dir sta_$corner.rpt]
        dict set figures setup_slack_${corner}_ps [flow::worst_slack $report max]
        dict set figures hold_slack_${corner}_ps [flow::worst_slack $report min]
    }
    dict set figures route_violations [flow::route_violations [file join $logs 5_2_route.log]]
    dict set figures derate_pct [flow::derate_pct [file join $dir derated_slow.rpt] \
        [file join $dir underated_slow.rpt]]
    dict set figures logic_power_mw [flow::total_power_mw [file join $dir power_typical.rpt]]
    dict set figures cells [flow::cell_count [file join $dir cells_slow.rpt]]
    dict set figures area_um2 [flow::design_area [file join $logs 6_report.log]]
    return $figures
}
