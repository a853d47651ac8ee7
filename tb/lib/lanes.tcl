source [file join [file dirname [info script]] dco.tcl]
source [file join [file dirname [info script]] loop.tcl]

namespace eval lanes {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable step 2.5e-12
    variable retry_step 1e-12
    variable tstop 160e-9       ;# 40 reference cycles
    variable settle 20e-9       ;# ring settling before the frequency window
    variable data_period 2e-9   ;# one bit every four output periods at 4 GHz
    variable data_delay 0.5e-9
    variable edge 20e-12
}

# DECK
# settings: band, integ, vr (ring preset, V) and step (largest time step, s)
proc lanes::deck {dir name settings} {
    variable root
    variable tstop
    variable data_period
    variable data_delay
    variable edge
    set vdd [spice::env VDD]
    foreach key {band integ vr step} {
        if {![dict exists $settings $key]} { error "lanes deck $name: no $key" }
    }
    dict with settings {}
    set nets {}
    foreach bit [dco::code_bits $band $integ] { lappend nets [expr {$bit ? "hi" : "lo"}] }
    set width [format %.4g [expr {$data_period / 2.0 - $edge}]]

    set lines {}
    lappend lines "lane samplers clocked by the phase buffers"
    lappend lines ".include [spice::header]"
    lappend lines ".include [spice::netlist]"
    lappend lines ".include [file join $root ip sairo_dco.sp]"
    lappend lines ""
    lappend lines "* SUPPLY AND STATIC PINS"
    lappend lines "Vdd vdd 0 $vdd"
    lappend lines "Vhi src_hi 0 $vdd"
    lappend lines "Rhi src_hi hi 200"
    lappend lines "Vlo src_lo 0 0"
    lappend lines "Rlo src_lo lo 200"
    lappend lines ""
    lappend lines "* DATA"
    # Complementary sources, each through a kit-device driver, so the samplers see real edges.
    lappend lines "Vdata src_data 0 pulse(0 $vdd $data_delay $edge $edge $width $data_period)"
    lappend lines "Vdatab src_datab 0 pulse($vdd 0 $data_delay $edge $edge $width $data_period)"
    lappend lines "Xdata vdd 0 src_data data sairo_drv"
    lappend lines "Xdatab vdd 0 src_datab datab sairo_drv"
    lappend lines "Cdata data 0 {cwire}"
    lappend lines "Cdatab datab 0 {cwire}"
    lappend lines ""
    lappend lines "* DCO AND BIAS"
    # P bank parked and bbq low, as in the DCO bench's frequency runs
    lappend lines "xbias vdd 0 hi vbp sairo_bias"
    lappend lines "xdco vdd 0 vbp [join $nets { }] lo hi lo lo lo lo lo lo lo"
    lappend lines "+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sairo_dco"
    lappend lines ""
    lappend lines "* PHASE BUFFERS"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "xlane$k vdd 0 ph$k ph[expr {($k + 4) % 8}] lane$k sairo_phbuf"
        lappend lines "Clane$k lane$k 0 {cwire}"
    }
    lappend lines "xdivbuf vdd 0 ph0 ph4 divck sairo_phbuf"
    lappend lines "Cdivck divck 0 {cwire}"
    lappend lines ""
    lappend lines "* PRESCALER"
    # Held in reset, so the divider buffer drives its real clock gates while q stays static.
    lappend lines "xpre vdd 0 divck lo hi q qb sairo_prescaler"
    lappend lines "Cq q 0 {cwire}"
    lappend lines "Cqb qb 0 {cwire}"
    lappend lines ""
    lappend lines "* LANE SAMPLERS"
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "xsa$k vdd 0 lane$k data datab outp$k outn$k sairo_sa"
    }
    lappend lines ""
    lappend lines "* PRESET"
    lappend lines ".ic v(xdco.vr)=$vr v(ph0)=$vr v(ph5)=$vr v(ph6)=$vr v(ph7)=$vr v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0"
    lappend lines ""
    set save {}
    for {set k 0} {$k < 8} {incr k} { lappend save v(lane$k) v(outp$k) v(outn$k) }
    lappend lines ".control"
    lappend lines "listing e"
    lappend lines "tran $step $tstop 0 $step"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "wrdata $name.dat [join $save { }]"
    lappend lines "let tend = time\[length(time)-1\]"
    lappend lines "echo tran_end = \$&tend"
    lappend lines ".endc"
    lappend lines ".end"
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# OUTCOME
# Reads a finished run's log. Returns a dict with stopped (0 or 1), tend (s) and node, the node
# that ngspice named at a stop (empty when it named none). A run that ended early counts as
# stopped. An aborted transient is followed by an error line about the netlist, so error lines
# count only in a run that did not fail on its step, and a log with no end line is raised.
proc lanes::outcome {text tstop} {
    measure::check_numbers [list $tstop] "stop time"
    set failed 0
    set node {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small} $line]} {
            set failed 1
            regexp -nocase {node\s+["']?([^\s"',;]+)} $line -> node
        } elseif {[regexp {^\s*Error[: ]} $line] || [regexp -nocase {could not find|unknown subckt} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {!$failed && [llength $errors]} {
        error "lanes: the run failed before its transient: [lindex $errors 0]"
    }
    if {![regexp {tran_end = ([-+0-9.eE]+)} $text -> tend]} {
        error "lanes: the log does not report the end of the run"
    }
    measure::check_numbers [list $tend] "end of the run"
    set stopped [expr {$failed || $tend < 0.999 * $tstop}]
    if {!$stopped} { set node {} }
    return [dict create stopped $stopped tend $tend node [string tolower $node]]
}

# Clock edge nearest before a stop at tend: a dict with lane, after (s from the edge to tend) and
# rise (1 for a rising edge). lane_edges is a dict from lane index to the lane's edges, each
# {time direction} with direction 1 for rising.
proc lanes::stop_edge {lane_edges tend} {
    measure::check_numbers [list $tend] "stop time"
    set best {}
    dict for {lane edges} $lane_edges {
        foreach edge $edges {
            lassign $edge t direction
            measure::check_numbers [list $t] "lane $lane edge"
            if {$direction ni {1 -1}} { error "lane $lane: edge direction '$direction' is not 1 or -1" }
            if {$t > $tend} continue
            set after [expr {$tend - $t}]
            if {$best eq "" || $after < [dict get $best after]} {
                set best [dict create lane $lane after $after rise [expr {$direction > 0}]]
            }
        }
    }
    if {$best eq ""} { error "lanes: no clock edge before [expr {$tend * 1e9}] ns" }
    return $best
}

# DECISIONS
# Counts of decisions of one sampler: each high phase of clk, from a rising to the next falling
# crossing, is read at the last sample before its middle, because the precharge devices already
# conduct at the falling crossing. outn low with outp high is a 1 (inp above inn), the reverse a
# 0, anything else undecided. Returns {ones zeros undecided}.
proc lanes::decisions {times clk outp outn vdd} {
    set n [llength $times]
    if {[llength $clk] != $n || [llength $outp] != $n || [llength $outn] != $n} {
        error "lanes: [llength $clk], [llength $outp] and [llength $outn] values for $n times"
    }
    set half [expr {$vdd / 2.0}]
    set rises [measure::crossings $times $clk $half rise]
    set falls [measure::crossings $times $clk $half fall]
    set ones 0
    set zeros 0
    set undecided 0
    foreach r $rises {
        set f {}
        foreach t $falls { if {$t > $r} { set f $t; break } }
        if {$f eq ""} break
        set index [loop::index_at $times [expr {0.5 * ($r + $f)}]]
        if {[lindex $times $index] <= $r} continue
        set p [lindex $outp $index]
        set q [lindex $outn $index]
        if {$q < $half && $p > $half} {
            incr ones
        } elseif {$p < $half && $q > $half} {
            incr zeros
        } else {
            incr undecided
        }
    }
    return [list $ones $zeros $undecided]
}

# BSIM-CMG instances in the expanded listing ("listing e") of a log, counted by element name
# alone. The first run at ff printed a gmin-stepping note into the middle of a listing line,
# which hid that line's model name from loop::device_count.
proc lanes::device_count {log} {
    set names {}
    foreach line [split $log \n] {
        if {[regexp {^\s*\d+ : (n\S+)\s} $line -> name]} { dict set names [string tolower $name] 1 }
    }
    if {[dict size $names] == 0} { error "lanes: the log lists no device" }
    return [dict size $names]
}

# RUN
# Runs the deck once at step. Returns a dict with stopped, tend, node, cpu (s), devices, table
# (the saved vectors) and log.
proc lanes::simulate {name settings} {
    variable tstop
    set dir [spice::workdir $name]
    set deck [lanes::deck $dir $name $settings]
    set handle [spice::start $dir $deck $tstop]

    # spice::finish raises on a stop with ngspice's own message, which must not reach the
    # bench's output, so the log is judged here.
    catch {spice::finish $handle}
    set log [dict get $handle log]
    if {![file readable $log]} { error "lanes: ngspice wrote no log $log" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set result [lanes::outcome $text $tstop]
    dict set result cpu [spice::cpu_seconds $log]
    dict set result devices [lanes::device_count $text]
    dict set result table [spice::read_table [file join $dir $name.dat]]
    dict set result log $log
    return $result
}

# Start of every rising and falling clock edge of each lane (crossings of 10 % and 90 % of vdd),
# as a dict for lanes::stop_edge. The stop can fall inside an edge, before its mid-supply crossing.
proc lanes::clock_edges {table vdd} {
    set result [dict create]
    set times [dict get $table time]
    for {set k 0} {$k < 8} {incr k} {
        set values [dict get $table v(lane$k)]
        set edges {}
        foreach t [measure::crossings $times $values [expr {0.1 * $vdd}] rise] { lappend edges [list $t 1] }
        foreach t [measure::crossings $times $values [expr {0.9 * $vdd}] fall] { lappend edges [list $t -1] }
        dict set result $k $edges
    }
    return $result
}

# Decision counts of the eight samplers after t0, as a dict from lane to {ones zeros undecided}
proc lanes::all_decisions {table vdd t0} {
    set times [dict get $table time]
    set first [loop::index_at $times $t0]
    set result [dict create]
    for {set k 0} {$k < 8} {incr k} {
        set columns {}
        foreach vector [list v(lane$k) v(outp$k) v(outn$k)] {
            lappend columns [lrange [dict get $table $vector] $first end]
        }
        dict set result $k [lanes::decisions [lrange $times $first end] {*}$columns $vdd]
    }
    return $result
}
