source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval beh {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable period 4e-9
    variable edge 20e-12
    variable vlogic 0.7

    # DCO tuning and detector of the plan, in place of a fit (beh::fit)
    variable dco {f0 2.2e9 fband 55e6 flsb 0.5e6 punit 13 offset_s 0 bbq_delay_s 2e-12}

    # The transistor loop's gains. With kp 16 the P path moves the edge 0.42 ps a cycle, less
    # than one integral LSB (0.5 ps a cycle) that the gear can leave behind.
    variable defaults {
        n 16 kp 64 ki 64 mode 0 f_target 4.0e9 band {} integ {} f_start {}
        cycles 40 start_ps 50 lag_s 0 align_s 0 align_after 0 step_ps 0 step_after 20 maxstep 2e-12
        replay {} library {}
    }
}

# BUILD

# Compile the DCO with OpenVAF when the .osdi is missing or older than its source. Benches
# of several corners can compile at once, so each writes its own file and renames it.
proc beh::osdi {} {
    variable root
    set source [file join $root va sairo_dco_beh.va]
    set target [file join $root build va sairo_dco_beh.osdi]
    if {![file readable $source]} { error "beh: $source is missing" }
    if {![file exists $target] || [file mtime $target] < [file mtime $source]} {
        file mkdir [file dirname $target]
        set own $target.[pid]
        if {[catch {exec openvaf $source -o $own 2>@1} message]} {
            file delete $own
            error "beh: openvaf failed on $source: $message"
        }
        file rename -force $own $target
    }
    if {![file readable $target]} { error "beh: openvaf gave no $target" }
    return $target
}

# Run folder with one thread and the DCO model
proc beh::workdir {dir} {
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "osdi [beh::osdi]"
    close $fh
    return $dir
}

# STRAPS

# Band and integer code for f_target with the integral word's fraction at its reset value
# of one half. The band leaves the code nearest mid-range. The code is rounded down, so the
# DCO starts at or below f_target, by up to one LSB.
proc beh::straps {f_target dco} {
    set f0 [dict get $dco f0]
    set fband [dict get $dco fband]
    set flsb [dict get $dco flsb]
    set band [expr {int(round(($f_target - $f0 - 128 * $flsb) / $fband))}]
    set band [expr {max(0, min(63, $band))}]
    set integ [expr {int(floor(($f_target - $f0 - $fband * $band) / $flsb - 0.5))}]
    if {$integ < 1 || $integ > 253} {
        error "beh: [expr {$f_target / 1e9}] GHz is out of the DCO's range"
    }
    set frequency [expr {$f0 + $fband * $band + $flsb * ($integ + 0.5)}]
    return [dict create band $band integ $integ frequency $frequency]
}

# DECK HELPERS

proc beh::bits {name width} {
    set result {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} { lappend result $name$i }
    return $result
}

# Constant bits, MSB first, as the pull-up and pull-down nodes
proc beh::constant {value width} {
    if {$value < 0 || $value >= (1 << $width)} {
        error "beh: strap $value does not fit in $width bits"
    }
    set result {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend result [expr {($value >> $i) & 1 ? "one" : "zero"}]
    }
    return $result
}

# Continuation lines for a long node list
proc beh::wrap {words} {
    set lines {}
    set line "+"
    foreach word $words {
        if {[string length $line] + [string length $word] > 90 && $line ne "+"} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}

# Divider next-state table for d_genlut. Inputs, LSB first: count[4:0], sw, m[3:0].
# Outputs: next count[4:0], then div (high for the first M counts of N = 2M + sw).
proc beh::divider_table {} {
    set columns [lrepeat 6 ""]
    for {set index 0} {$index < 1024} {incr index} {
        set count [expr {$index & 31}]
        set sw [expr {($index >> 5) & 1}]
        set m [expr {$index >> 6}]
        set next [expr {($count + 1) & 31}]
        if {$next == 2 * $m + $sw} { set next 0 }
        for {set bit 0} {$bit < 5} {incr bit} {
            lset columns $bit "[lindex $columns $bit][expr {($next >> $bit) & 1}]"
        }
        lset columns 5 "[lindex $columns 5][expr {$next < $m}]"
    }
    return [join $columns ""]
}

# Reference edges: rise starts at k * period, every edge after the first moved by lag_s,
# from edge align_after on by align_s more, and by step_ps more after edge step_after
proc beh::reference_starts {cycles step_ps step_after {lag_s 0.0} {align_s 0.0} {align_after 0}} {
    variable period
    set starts {}
    for {set k 0} {$k < $cycles} {incr k} {
        set shift [expr {$k > $step_after ? $step_ps * 1e-12 : 0.0}]
        if {$k > 0} { set shift [expr {$shift + $lag_s}] }
        if {$align_after > 0 && $k >= $align_after} { set shift [expr {$shift + $align_s}] }
        lappend starts [expr {$k * $period + $shift}]
    }
    return $starts
}

# Decisions replayed in place of the detector's. Each is set a quarter period ahead of its
# reference edge (the first from the start) and taken by a flop like the detector's. The
# selector's inputs, LSB first, are the detector's bbq, the replayed one and replaying.
proc beh::write_replay {fh decisions starts} {
    variable period
    variable edge
    variable vlogic
    if {[llength $decisions] >= [llength $starts]} {
        error "beh: [llength $decisions] decisions to replay in a run of [llength $starts] edges"
    }
    foreach decision $decisions {
        if {$decision ni {0 1}} { error "beh: replayed decision '$decision' is not 0 or 1" }
    }
    set previous [lindex $decisions 0]
    set replay_points [list 0 [expr {$previous ? $vlogic : 0}]]
    foreach decision [lrange $decisions 1 end] t [lrange $starts 1 [expr {[llength $decisions] - 1}]] {
        if {$decision != $previous} {
            set t_change [expr {$t - $period / 4}]
            lappend replay_points [format %.9g $t_change] [expr {$previous ? $vlogic : 0}] \
                [format %.9g [expr {$t_change + $edge}]] [expr {$decision ? $vlogic : 0}]
            set previous $decision
        }
    }
    set t_end [expr {[lindex $starts [llength $decisions]] - $period / 4}]
    set replaying_points [list 0 $vlogic [format %.9g $t_end] $vlogic \
        [format %.9g [expr {$t_end + $edge}]] 0]
    puts $fh "* Decisions of a transistor run in place of the detector's up to edge [llength $decisions]"
    puts $fh ".model select d_genlut rise_delay=\[1p\] fall_delay=\[1p\] input_load=\[0\]"
    puts $fh "+ table_values=\"01010011\""
    puts $fh "Vreplay replay 0 pwl("
    puts $fh "[beh::wrap $replay_points] )"
    puts $fh "Vreplaying replaying 0 pwl([join $replaying_points])"
    puts $fh "Areplay \[replay replaying\] \[replay_d replaying_d\] to_digital"
}

# DECK
# Returns a dict of what the analysis needs. The divider's first rising edge is placed
# start_ps after the first reference crossing by the DCO's start phase and the
# counter's preset.
proc beh::write_deck {dir options} {
    variable period
    variable edge
    variable vlogic
    variable dco
    variable defaults
    set options [dict merge $defaults $dco $options]
    dict with options {}

    if {$n < 12 || $n > 16} { error "beh: N = $n is outside 12 to 16" }
    if {$band eq ""} {
        set straps [beh::straps $f_target $options]
        set band [dict get $straps band]
        set integ [dict get $straps integ]
        set f_start [dict get $straps frequency]
    } elseif {$f_start eq ""} {
        set f_start [expr {$f0 + $fband * $band + $flsb * ($integ + 0.5)}]
    } else {
        # Straps given with their frequency: the DCO is moved to meet it
        set f0 [expr {$f_start - $fband * $band - $flsb * ($integ + 0.5)}]
    }
    if {$integ < 0 || $integ > 255 || $band < 0 || $band > 63} {
        error "beh: straps band $band, integral $integ are out of range"
    }
    set starts [beh::reference_starts $cycles $step_ps $step_after $lag_s $align_s $align_after]
    set tstop [expr {$cycles * $period + max(0.0, $lag_s + $align_s + $step_ps * 1e-12)}]

    # Start phase and counter preset
    # Until the first reference edge loads the straps, dout is zero and the DCO runs at f0.
    # Loading takes the edge's half, the input bridge's 1 ps, the logic's 30 ps and half the
    # DAC ramp. A first divider edge wanted before then comes from the DCO still at f0.
    set first_div [expr {$edge / 2 + $start_ps * 1e-12}]
    set loading [expr {$edge / 2 + 36e-12}]
    if {$first_div <= $loading} {
        set phase0 [expr {-$first_div * $f0}]
    } else {
        set phase0 [expr {-$first_div * $f_start + ($f_start - $f0) * $loading}]
    }
    set before [expr {-int(ceil($phase0))}]
    set preset [expr {(($n - 1 - $before) % $n + $n) % $n}]

    set ref_points {}
    # Edges are written to 1 fs, because six digits round them to 0.1 ps after 10 ns.
    foreach t $starts {
        lappend ref_points [format %.9g $t] 0 [format %.9g [expr {$t + $edge}]] $vlogic
        lappend ref_points [format %.9g [expr {$t + $period / 2}]] $vlogic
        lappend ref_points [format %.9g [expr {$t + $period / 2 + $edge}]] 0
    }

    # The divider here has no reset and no ripple count, so the logic starts from the straps
    # with skip set.
    set n_nodes [beh::constant $n 5]
    set din [concat one div \
        $n_nodes [beh::constant $mode 2] [beh::constant $ki 10] \
        [beh::constant $kp 7] [beh::constant $integ 8] [beh::constant $band 6] \
        [lrepeat 10 zero] bb rst_n clk]
    set dout [concat [beh::bits word 8] lock div_rst gear [beh::bits ki 10] \
        bias_en fc_clr fc_en sw [beh::bits m 4] [beh::bits ibin 4] [beh::bits ith 15] \
        [beh::bits band 6] [beh::bits kpen 7]]
    if {[llength $din] != 53 || [llength $dout] != 61} { error "beh: port lists are wrong" }
    set tuning [concat [beh::bits band 6] [beh::bits ith 15] [beh::bits ibin 4] \
        [beh::bits kpen 7] bbq]
    set tuning_in {}
    foreach name $tuning { lappend tuning_in a_$name }
    # kp leaves the logic only as the P-bank mask, which equals it after the gear, so the
    # mask is probed under the name kp.
    set observed [concat [beh::bits kpen 7] [beh::bits ki 10] [beh::bits m 4] sw \
        [beh::bits band 6] div bb bbq gear [beh::bits word 8]]
    set observed_out {}
    foreach name $observed { lappend observed_out o_[string map {kpen kp} $name] }

    set counter {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend counter [expr {($preset >> $bit) & 1}]
    }

    set fh [open [file join $dir loop_beh.sp] w]
    puts $fh "* SAIRO behavioural loop, N = $n"
    puts $fh ""
    puts $fh "* BRIDGES AND GATES"
    puts $fh "* Every XSPICE delay is set, because the defaults are 1 ns."
    if {$library eq ""} { set library [spice::cosim_library] }
    puts $fh ".model logic d_cosim simulation=\"$library\" delay=30p"
    puts $fh ".model to_digital adc_bridge in_low=[expr {$vlogic / 2}] in_high=[expr {$vlogic / 2}]"
    puts $fh "+ rise_delay=1p fall_delay=1p"
    puts $fh ".model to_dco dac_bridge out_low=0 out_high=$vlogic out_undef=[expr {$vlogic / 2}]"
    puts $fh "+ t_rise=10p t_fall=10p"
    puts $fh ".model to_probe dac_bridge out_low=0 out_high=$vlogic out_undef=[expr {$vlogic / 2}]"
    puts $fh "+ t_rise=1p t_fall=1p"
    puts $fh ".model flop0 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0"
    # Detector offset: the reference or the divider is delayed on its way to the bbq flop,
    # and bbq reaches the DCO the transistor detector's delay after the reference edge. The
    # divider's 1.5 ps is the reference bridge's 1 ps and the probe bridge's half ramp, which
    # puts the decision at offset_s in the probed edge difference.
    # A replay adds its selector's 1 ps to the detector's.
    set ref_delay [expr {1e-12 + max(0.0, $offset_s)}]
    set div_delay [expr {1.5e-12 + max(0.0, -$offset_s)}]
    set select_delay [expr {[llength $replay] ? 1e-12 : 0.0}]
    set q_delay [expr {max(1e-12, $bbq_delay_s - 1e-12 - $ref_delay - $select_delay)}]
    puts $fh ".model detector_ref adc_bridge in_low=[expr {$vlogic / 2}] in_high=[expr {$vlogic / 2}]"
    puts $fh "+ rise_delay=$ref_delay fall_delay=$ref_delay"
    puts $fh ".model detector_div d_buffer rise_delay=$div_delay fall_delay=$div_delay input_load=0"
    puts $fh ".model detector_q d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=$q_delay fall_delay=$q_delay ic=0"
    puts $fh ".model flop1 d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1"
    puts $fh ".model high d_pullup load=0"
    puts $fh ".model low d_pulldown load=0"
    puts $fh ".model next_count d_genlut rise_delay=\[1p\] fall_delay=\[1p\] input_load=\[0\]"
    puts $fh "+ table_values=\"[beh::divider_table]\""
    puts $fh "Aone one high"
    puts $fh "Azero zero low"
    puts $fh ""
    puts $fh "* REFERENCE AND RESET"
    puts $fh "Vref ref 0 pwl("
    puts $fh "[beh::wrap $ref_points] )"
    puts $fh "Vrst rst 0 pwl(0 0 [expr {$period / 2}] 0 [expr {$period / 2 + $edge}] $vlogic)"
    puts $fh "Aref \[ref rst\] \[clk rst_n\] to_digital"
    puts $fh ""
    puts $fh "* LOGIC"
    puts $fh "* Both vectors are MSB first: din\[52\] and dout\[60\] come first."
    puts $fh "Alogic \["
    puts $fh "[beh::wrap $din] \] \["
    puts $fh "[beh::wrap $dout] \] logic"
    puts $fh ""
    puts $fh "* DCO"
    puts $fh "Atuning \["
    puts $fh "[beh::wrap $tuning] \] \["
    puts $fh "[beh::wrap $tuning_in] \] to_dco"
    puts $fh "Ndco"
    puts $fh "[beh::wrap $tuning_in] ph0 ph4 sairo_dco_beh"
    puts $fh "+ f0=$f0 fband=$fband flsb=$flsb punit=$punit phase0=[format %.6f $phase0]"
    puts $fh "+ vlogic=$vlogic swing=$vlogic"
    puts $fh ".model sairo_dco_beh sairo_dco_beh"
    puts $fh ""
    puts $fh "* DIVIDER"
    puts $fh "* Full-rate counter, preset to $preset so that it wraps at the DCO's first rising"
    puts $fh "* edge after phase 0. N comes from the strap nodes, because the logic's m and sw"
    puts $fh "* arrive 31 ps after the first reference edge, which can be after that DCO edge."
    puts $fh "Ack \[ph0\] \[ck\] to_digital"
    puts $fh "Anext \[count0 count1 count2 count3 count4 [lindex $n_nodes 4] [lreverse [lrange $n_nodes 0 3]]\]"
    puts $fh "+ \[next0 next1 next2 next3 next4 div_next\] next_count"
    for {set bit 0} {$bit < 5} {incr bit} {
        puts $fh "Acount$bit next$bit ck zero zero count$bit ncount$bit flop[lindex $counter $bit]"
    }
    puts $fh "Adiv div_next ck zero zero div divb flop0"
    puts $fh ""
    puts $fh "* BBPD"
    puts $fh "Aref_bbpd \[ref\] \[ref_bbpd\] detector_ref"
    puts $fh "Adiv_bbpd div div_bbpd detector_div"
    if {[llength $replay] == 0} {
        puts $fh "Abbq div_bbpd ref_bbpd zero zero bbq bbqb detector_q"
    } else {
        beh::write_replay $fh $replay $starts
        puts $fh "Abbq div_bbpd ref_bbpd zero zero detected detectedb detector_q"
        puts $fh "Areplay_q replay_d ref_bbpd zero zero replay_q replay_qb detector_q"
        puts $fh "Areplaying_q replaying_d ref_bbpd zero zero replaying_q replaying_qb detector_q"
        puts $fh "Aselect \[detected replay_q replaying_q\] \[bbq\] select"
    }
    puts $fh "Abb bbq ~clk zero zero bb nbb flop0"
    puts $fh ""
    puts $fh "* PROBES"
    puts $fh "Aprobe \["
    puts $fh "[beh::wrap $observed] \] \["
    puts $fh "[beh::wrap $observed_out] \] to_probe"
    puts $fh ""
    puts $fh ".control"
    puts $fh "tran 1p $tstop 0 $maxstep"
    puts $fh "rusage trantime"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    set probes {v(ref) v(o_div) v(o_bb) v(o_bbq) v(o_gear) v(ph0)}
    foreach name [concat [beh::bits kp 7] [beh::bits word 8]] { lappend probes v(o_$name) }
    puts $fh "wrdata loop_beh.dat [join $probes]"
    puts $fh "let last = length(time) - 1"
    foreach {name width} {kp 7 ki 10 m 4 band 6} {
        set terms {}
        for {set i 0} {$i < $width} {incr i} {
            lappend terms "(v(o_$name$i)\[last\] gt [expr {$vlogic / 2}]) * [expr {1 << $i}]"
        }
        puts $fh "let end_$name = [join $terms { + }]"
        puts $fh "echo end_$name = \$&end_$name"
    }
    puts $fh "let end_sw = v(o_sw)\[last\] gt [expr {$vlogic / 2}]"
    puts $fh "echo end_sw = \$&end_sw"
    puts $fh "let tend = time\[last\]"
    puts $fh "echo tran_end = \$&tend"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh

    # The probed divider edge follows the ph0 crossing that clocks it by the clock bridge, the
    # flop's two delays and half the probe's ramp.
    return [dict create deck [file join $dir loop_beh.sp] table [file join $dir loop_beh.dat] \
        tstop $tstop starts $starts band $band integ $integ f_start $f_start \
        n $n cycles $cycles div_delay_s 3.5e-12 maxstep $maxstep]
}

# ANALYSIS

# Value of a waveform at time t, the last sample at or before t
proc beh::sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$high < 0 || $t < [lindex $times 0] || $t > [lindex $times end]} {
        error "beh: no sample at $t s"
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $t} { set low $middle } else { set high [expr {$middle - 1}] }
    }
    return [lindex $values $low]
}

# Divider edges on the DCO's own time scale. The clock bridge acts at the first time point
# past a ph0 crossing, so the probed edges lie on the grid of the time step. Each is replaced
# by the interpolated ph0 crossing before it plus the fixed delay, and it must follow that
# crossing by the delay and at most limit more.
proc beh::dco_edges {crossings div_edges delay limit} {
    measure::check_numbers $crossings "DCO edges"
    measure::check_numbers $div_edges "divider edges"
    set result {}
    set j 0
    set count [llength $crossings]
    foreach t $div_edges {
        set due [expr {$t - $delay}]
        while {$j + 1 < $count && [lindex $crossings $j+1] <= $due + 1e-15} { incr j }
        if {$count == 0 || [lindex $crossings $j] > $due + 1e-15 || $due - [lindex $crossings $j] > $limit} {
            error "beh: the divider edge at $t s follows no DCO edge by [expr {$delay * 1e12}] to\
                [expr {($delay + $limit) * 1e12}] ps"
        }
        lappend result [expr {[lindex $crossings $j] + $delay}]
    }
    return $result
}

# Edge errors, BBPD decisions and end values from a finished run
proc beh::analyse {run text} {
    variable period
    variable edge
    variable vlogic
    set table [spice::read_table [dict get $run table]]
    foreach column {time v(ref) v(o_div) v(o_bb)} {
        if {![dict exists $table $column]} { error "beh: column $column missing from the table" }
    }
    set times [dict get $table time]
    set level [expr {$vlogic / 2}]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $level rise]
    set div_edges [measure::crossings $times [dict get $table v(o_div)] $level rise]
    if {[dict exists $run div_delay_s]} {
        if {![dict exists $table v(ph0)]} { error "beh: column v(ph0) missing from the table" }
        set div_edges [beh::dco_edges [measure::crossings $times [dict get $table v(ph0)] $level rise] \
            $div_edges [dict get $run div_delay_s] [expr {[dict get $run maxstep] + 0.05e-12}]]
    }
    set cycles [dict get $run cycles]
    if {[llength $ref_edges] != $cycles} {
        error "beh: [llength $ref_edges] reference edges for $cycles cycles"
    }
    set errors [measure::edge_errors $ref_edges $div_edges]
    if {[llength $errors] != $cycles} {
        error "beh: [llength $errors] divider edges paired for $cycles reference edges"
    }

    # bb is read after the retiming edge, so entry k is the decision taken at edge k.
    # The P-bank mask (probed as kp) is read just before edge k, where the bank uses it.
    set decisions {}
    set gains {}
    foreach t $ref_edges {
        set v [beh::sample $times [dict get $table v(o_bb)] [expr {$t + 0.75 * $period}]]
        lappend decisions [expr {$v > $level}]
        set value 0
        for {set i 6} {$i >= 0} {incr i -1} {
            if {![dict exists $table v(o_kp$i)]} { error "beh: column v(o_kp$i) missing from the table" }
            set v [beh::sample $times [dict get $table v(o_kp$i)] [expr {max(0.0, $t - $edge)}]]
            set value [expr {2 * $value + ($v > $level)}]
        }
        lappend gains $value
    }

    set result [dict create ref_edges $ref_edges errors $errors bb $decisions kp_trace $gains]

    # Integral word after each edge, where the table has it
    if {[dict exists $table v(o_word7)]} {
        set words {}
        foreach t $ref_edges {
            set value 0
            for {set i 7} {$i >= 0} {incr i -1} {
                if {![dict exists $table v(o_word$i)]} { error "beh: column v(o_word$i) missing from the table" }
                set v [beh::sample $times [dict get $table v(o_word$i)] [expr {$t + 0.5e-9}]]
                set value [expr {2 * $value + ($v > $level)}]
            }
            lappend words $value
        }
        dict set result word_trace $words
    }
    foreach name {kp ki m sw band} {
        dict set result $name [spice::value $text end_$name]
    }
    return $result
}

# RUN

# Write, run and analyse one loop run in dir.
proc beh::loop {dir options} {
    return [beh::collect [beh::start $dir $options]]
}

# Write one loop run in dir and start it in the background. Returns the run for beh::collect.
proc beh::start {dir options} {
    beh::workdir $dir
    set run [beh::write_deck $dir $options]
    dict set run handle [spice::start $dir [dict get $run deck] [dict get $run tstop]]
    return $run
}

# Wait for a run from beh::start and analyse it. The logic's N read back from dout must
# equal the strap, which catches a library whose upper bits are lost.
proc beh::collect {run} {
    set text [spice::finish [dict get $run handle]]
    set run [dict remove $run handle]
    dict set run cpu_s [spice::cpu_seconds [dict get $run deck]]

    # A d_cosim that could not load its library only warns, and the run goes on without logic.
    if {[regexp {(?m)^.*(failed to load|Cannot open shared library).*$} $text line]} {
        error "beh: [string trim $line]"
    }
    set result [beh::analyse $run $text]
    set n_back [expr {2 * int([dict get $result m]) + int([dict get $result sw])}]
    if {$n_back != [dict get $run n]} {
        error "beh: logic returned N = $n_back for a strap of [dict get $run n]"
    }
    if {int([dict get $result band]) != [dict get $run band]} {
        error "beh: logic returned band [dict get $result band] for a strap of [dict get $run band]"
    }
    return [dict merge $run $result]
}

# Edge errors, in ps, with the cycle, the reference edge and the decision of each edge
proc beh::write_errors {path result} {
    set fh [open $path w]
    puts $fh "cycle ref_ns err_ps bb kp"
    set k 0
    foreach t [dict get $result ref_edges] e [dict get $result errors] b [dict get $result bb] \
            g [dict get $result kp_trace] {
        puts $fh [format "%d %.4f %.3f %d %d" $k [expr {$t * 1e9}] [expr {$e * 1e12}] $b $g]
        incr k
    }
    close $fh
}

# STEP RESPONSE
# errors in s, step after edge step_after. The error just after the step, the edges taken
# to come back to the level before it, and the least-squares slope (s a cycle) while it
# slews back. Fails when the error never comes back or slews over fewer than 3 edges.
proc beh::step_response {errors step_after} {
    measure::check_numbers $errors errors
    if {$step_after < 10 || $step_after + 4 > [llength $errors]} {
        error "beh: a step after edge $step_after needs 10 edges before it and 3 after"
    }
    set base 0.0
    foreach e [lrange $errors [expr {$step_after - 9}] $step_after] {
        set base [expr {$base + $e / 10.0}]
    }
    set shifted {}
    foreach e [lrange $errors [expr {$step_after + 1}] end] {
        lappend shifted [expr {$e - $base}]
    }
    set peak [lindex $shifted 0]
    if {$peak == 0} { error "beh: the step did not move the edge error" }
    set sign [expr {$peak > 0 ? 1 : -1}]
    set back -1
    set k 0
    foreach d $shifted {
        if {$sign * $d <= 0} { set back $k; break }
        incr k
    }
    if {$back < 0} { error "beh: the edge error did not come back after the step" }
    if {$back < 3} { error "beh: the edge error came back in $back edges, too few for a slope" }

    set count $back
    set mean_k [expr {($count - 1) / 2.0}]
    set mean_d 0.0
    foreach d [lrange $shifted 0 [expr {$count - 1}]] { set mean_d [expr {$mean_d + $d / $count}] }
    set covariance 0.0
    set variance 0.0
    set k 0
    foreach d [lrange $shifted 0 [expr {$count - 1}]] {
        set covariance [expr {$covariance + ($k - $mean_k) * ($d - $mean_d)}]
        set variance [expr {$variance + ($k - $mean_k) ** 2}]
        incr k
    }
    return [dict create base $base peak $peak back $back slew [expr {$covariance / $variance}]]
}

# Change of the edge error a cycle (s) while bbq holds at bit with kp units enabled, for a
# DCO whose P-bank centre runs at f_start against N times the reference
proc beh::slew {bit kp f_start n {options {}}} {
    variable period
    variable dco
    set punit [dict get [dict merge $dco $options] punit]
    set offset [expr {$f_start * $period / $n - 1}]
    return [expr {-$period * ($offset - $punit * 1e-6 * $kp * ($bit - 0.5))}]
}

# FIT
# DCO and detector of the behavioural loop from the block measurements of one corner (the
# keys of blocks.json). The band and integral codes for f_target_hz set f0. An enabled P
# unit moves the frequency by punit ppm from one bbq level to the other, so with bbq held a
# cycle it delays the divider edge by period * punit / 2.
proc beh::fit {blocks} {
    foreach key {f_target_hz fref_hz band integ band_step_hz integ_lsb_hz p_unit_s bbpd_offset_s ref_to_bbq_s} {
        if {![dict exists $blocks $key]} { error "beh: block measurement $key is missing" }
        measure::check_numbers [list [dict get $blocks $key]] "beh: $key"
    }
    dict with blocks {}
    if {$band_step_hz <= 0 || $integ_lsb_hz <= 0} {
        error "beh: band step $band_step_hz Hz and integral LSB $integ_lsb_hz Hz must both raise the frequency"
    }
    if {$p_unit_s <= 0} { error "beh: the P unit of $p_unit_s s slows the loop the wrong way" }
    return [dict create \
        f0 [expr {$f_target_hz - $band_step_hz * $band - $integ_lsb_hz * $integ}] \
        fband $band_step_hz flsb $integ_lsb_hz punit [expr {2e6 * $p_unit_s * $fref_hz}] \
        offset_s $bbpd_offset_s bbq_delay_s $ref_to_bbq_s]
}

# FOLLOWING A TRANSISTOR LOCK RUN
# Deck options that start the behavioural loop as a transistor lock run starts: from reset on
# the run's straps (band integ kp ki mode n), with the decision of the strap-loading edge
# replayed into bbq, since the detector takes that edge in reset with the divider anywhere.
# f_code is the DCO frequency at the strap's integral code. cycles counts the run's cycles
# after the strap-loading edge, which are edges 1 on in the deck, and lag_s moves those edges.
proc beh::lock_options {fit straps f_code decision cycles lag_s} {
    foreach key {band integ kp ki mode n} {
        if {![dict exists $straps $key]} { error "beh: the straps have no $key" }
    }
    measure::check_numbers [list $f_code $lag_s] "beh: start frequency and lag"
    measure::check_count $cycles "beh: cycles to follow"
    if {$decision ni {0 1}} { error "beh: strap-loading decision '$decision' is not 0 or 1" }
    return [dict merge $fit [dict filter $straps key band integ kp ki mode n] [dict create \
        f_start [expr {$f_code + 0.5 * [dict get $fit flsb]}] cycles [expr {$cycles + 1}] \
        start_ps 50 lag_s $lag_s maxstep 0.25e-12 step_ps 0 step_after [expr {$cycles + 1}] \
        replay [list $decision]]]
}

# Reference lag that puts the edge difference at the deck's edge 1 at aim_s (with the offset),
# from a run made at lag_s that gave first_s there. Until edge 1 the detector is replayed, so
# moving the reference edges moves that difference one for one.
proc beh::relag {lag_s first_s aim_s} {
    measure::check_numbers [list $lag_s $first_s $aim_s] "beh: lag and edge differences"
    return [expr {$lag_s + $first_s - $aim_s}]
}
