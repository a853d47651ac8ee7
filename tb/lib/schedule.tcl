namespace eval schedule {
    variable limit 4            ;# ngspice runs at once
    variable lanes {}           ;# lane id to its state
    variable count 0
    variable running 0
    variable failed 0
    variable poll_ms 100
    variable peak 0             ;# most runs at once in the last schedule
    variable cpu {}             ;# tag to ngspice CPU seconds
    variable runs {}            ;# tag to number of runs
    variable spans {}           ;# tag to {first start, last end} in ms
}

# A machine shared with other work can set a lower count through SAIRO_SPICE_SLOTS.
if {[info exists ::env(SAIRO_SPICE_SLOTS)]} {
    if {![string is integer -strict $::env(SAIRO_SPICE_SLOTS)] || $::env(SAIRO_SPICE_SLOTS) < 1} {
        error "schedule: SAIRO_SPICE_SLOTS '$::env(SAIRO_SPICE_SLOTS)' is not a positive whole number"
    }
    set schedule::limit $::env(SAIRO_SPICE_SLOTS)
}

# SIDE BY SIDE
# Runs each task {tag script} in a lane of its own and returns their results in the order
# given. A script runs at the global level, and every spice::run inside it waits for a free
# slot instead of blocking, so the lanes share schedule::limit ngspice processes. Called
# inside a lane, the tasks join the running schedule and the calling lane waits for them.
# Every lane ends before a failure is raised: after the first failure no new run starts,
# and the runs already started are waited for, so no ngspice is left running.
proc schedule::all {tasks} {
    variable lanes
    set parent [schedule::current]
    if {$parent eq ""} { return [schedule::top $tasks] }
    set ids [schedule::spawn $parent $tasks]
    yield [list join $ids]
    return [schedule::collect $ids]
}

# The lane that runs the caller, or "" outside every lane
proc schedule::current {} {
    variable lanes
    if {![regexp {^::schedule::lane([0-9]+)$} [info coroutine] -> id]} { return "" }
    if {![dict exists $lanes $id]} { return "" }
    return $id
}

proc schedule::top {tasks} {
    variable lanes
    variable running
    variable failed
    variable peak
    variable cpu
    variable runs
    variable spans
    if {[llength [info commands ::schedule::serial_run]]} {
        error "schedule: a schedule is running already"
    }
    set lanes {}
    set running 0
    set failed 0
    set peak 0
    set cpu {}
    set runs {}
    set spans {}
    rename ::spice::run ::schedule::serial_run
    proc ::spice::run {dir deck tstop} { tailcall ::schedule::run $dir $deck $tstop }
    try {
        set ids [schedule::spawn "" $tasks]
        schedule::loop
        set results [schedule::collect $ids]
    } finally {
        schedule::drain
        rename ::spice::run ""
        rename ::schedule::serial_run ::spice::run
        set lanes {}
    }
    return $results
}

proc schedule::spawn {parent tasks} {
    variable lanes
    variable count
    set ids {}
    set k 0
    foreach task $tasks {
        if {[llength $task] != 2} { error "schedule: task '$task' is not {tag script}" }
        lassign $task tag script
        if {$parent eq ""} {
            set rank [list $k]
        } else {
            set rank [concat [dict get $lanes $parent rank] $k]
            if {$tag eq ""} { set tag [dict get $lanes $parent tag] }
        }
        set id [incr count]
        dict set lanes $id [dict create rank $rank tag $tag parent $parent state ready value go \
            handle {} children {} code {} result {} options {} holding 0]
        coroutine ::schedule::lane$id schedule::body $id $script
        lappend ids $id
        incr k
    }
    return $ids
}

proc schedule::body {id script} {
    variable lanes
    yield
    set code [catch {uplevel #0 $script} result options]
    dict set lanes $id code $code
    dict set lanes $id result $result
    dict set lanes $id options $options
    return end
}

# Results of finished lanes in order, or the first failure that is not a cancelled run
proc schedule::collect {ids} {
    variable lanes
    set results {}
    set failure {}
    foreach id $ids {
        set lane [dict get $lanes $id]
        set code [dict get $lane code]
        if {$code == 0 || $code == 2} {
            lappend results [dict get $lane result]
            continue
        }
        set cancelled [string match "schedule: cancelled*" [dict get $lane result]]
        if {$failure eq "" || ([lindex $failure 0] && !$cancelled)} {
            set options [dict get $lane options]
            if {$code != 1} { set options [dict create -code 1] }
            set failure [list $cancelled $options [dict get $lane result]]
        }
    }
    if {$failure ne ""} { return -options [lindex $failure 1] [lindex $failure 2] }
    return $results
}

# LOOP
proc schedule::loop {} {
    variable lanes
    variable limit
    variable running
    variable peak
    variable failed
    variable poll_ms
    while {1} {
        # lanes with an answer go on until their next request
        set ready [schedule::by_rank ready]
        if {[llength $ready]} {
            foreach id $ready { schedule::resume $id }
            continue
        }

        # free slots go to the lowest rank first
        set granted 0
        foreach id [schedule::by_rank slot] {
            if {$failed} {
                schedule::answer $id cancel
                set granted 1
                continue
            }
            if {$running >= $limit} break
            incr running
            set peak [expr {max($peak, $running)}]
            schedule::answer $id go
            set granted 1
        }
        if {$granted} continue

        set busy 0
        set ended 0
        dict for {id lane} $lanes {
            if {[dict get $lane state] ne "wait"} continue
            set busy 1
            if {[spice::ended [dict get $lane handle]]} {
                incr running -1
                schedule::answer $id done
                set ended 1
            }
        }
        if {$ended} continue
        if {!$busy} {
            dict for {id lane} $lanes {
                if {[dict get $lane state] ne "done"} {
                    error "schedule: lane $id is left [dict get $lane state] with no run going"
                }
            }
            return
        }
        after $poll_ms
    }
}

proc schedule::by_rank {state} {
    variable lanes
    set found {}
    dict for {id lane} $lanes {
        if {[dict get $lane state] eq $state} { lappend found [list $id [dict get $lane rank]] }
    }
    return [lmap item [lsort -command schedule::compare_rank -index 1 $found] {lindex $item 0}]
}

proc schedule::compare_rank {a b} {
    foreach x $a y $b {
        if {$x eq ""} { return -1 }
        if {$y eq ""} { return 1 }
        if {$x != $y} { return [expr {$x < $y ? -1 : 1}] }
    }
    return 0
}

proc schedule::answer {id value} {
    variable lanes
    dict set lanes $id state ready
    dict set lanes $id value $value
}

proc schedule::resume {id} {
    variable lanes
    variable running
    variable failed
    set value [dict get $lanes $id value]
    dict set lanes $id state busy
    set request [::schedule::lane$id $value]
    switch -- [lindex $request 0] {
        slot { dict set lanes $id state slot }
        wait {
            dict set lanes $id state wait
            dict set lanes $id handle [lindex $request 1]
        }
        release {
            incr running -1
            schedule::answer $id go
        }
        join {
            dict set lanes $id state join
            dict set lanes $id children [lindex $request 1]
            schedule::try_join $id
        }
        end {
            dict set lanes $id state done
            if {[dict get $lanes $id code] == 1 && ![string match "schedule: cancelled*" [dict get $lanes $id result]]} {
                set failed 1
            }
            set parent [dict get $lanes $id parent]
            if {$parent ne ""} { schedule::try_join $parent }
        }
        default { error "schedule: lane $id asked for '$request'" }
    }
}

proc schedule::try_join {id} {
    variable lanes
    if {[dict get $lanes $id state] ne "join"} return
    foreach child [dict get $lanes $id children] {
        if {[dict get $lanes $child state] ne "done"} return
    }
    schedule::answer $id joined
}

# Waits for every run still going after a failure inside the loop itself, and drops the
# lanes left unfinished
proc schedule::drain {} {
    variable lanes
    dict for {id lane} $lanes {
        if {[dict get $lane state] eq "wait"} {
            catch {close [dict get $lane handle channel]}
        }
        if {[llength [info commands ::schedule::lane$id]]} { rename ::schedule::lane$id "" }
    }
}

# RUN
# spice::run while a schedule runs
proc schedule::run {dir deck tstop} {
    variable lanes
    set id [schedule::current]
    if {$id eq "" || [dict get $lanes $id holding]} { return [schedule::serial_run $dir $deck $tstop] }
    if {[yield [list slot]] eq "cancel"} {
        error "schedule: cancelled [file tail $deck], since another run failed"
    }
    set started [clock milliseconds]
    if {[catch {spice::start $dir $deck $tstop} handle options]} {
        yield [list release]
        return -options $options $handle
    }
    yield [list wait $handle]
    if {[catch {spice::finish $handle} text options]} {
        catch {schedule::account $id $handle $started}
        return -options $options $text
    }
    schedule::account $id $handle $started
    return $text
}

# A command that starts its own ngspice, one at a time, holds a slot while it runs. The
# schedule waits for it, so no other lane moves meanwhile, and its CPU is that of this process
# and the children it waited for over the time.
proc schedule::hold {script} {
    variable lanes
    variable cpu
    variable runs
    set id [schedule::current]
    if {$id eq ""} { return [uplevel 1 $script] }
    if {[yield [list slot]] eq "cancel"} {
        error "schedule: cancelled a held run, since another run failed"
    }
    set started [clock milliseconds]
    set cpu_start [spice::process_cpu_seconds]
    dict set lanes $id holding 1
    set code [catch {uplevel 1 $script} result options]
    dict set lanes $id holding 0
    set tag [dict get $lanes $id tag]
    dict incr runs $tag
    schedule::span $tag $started
    dict set cpu $tag [expr {([dict exists $cpu $tag] ? [dict get $cpu $tag] : 0.0) \
        + [spice::process_cpu_seconds] - $cpu_start}]
    yield [list release]
    return -options $options $result
}

proc schedule::span {tag started} {
    variable spans
    set now [clock milliseconds]
    if {[dict exists $spans $tag]} {
        lassign [dict get $spans $tag] first last
        dict set spans $tag [list [expr {min($first, $started)}] [expr {max($last, $now)}]]
    } else {
        dict set spans $tag [list $started $now]
    }
}

proc schedule::account {id handle started} {
    variable lanes
    variable cpu
    variable runs
    variable spans
    set tag [dict get $lanes $id tag]
    dict incr runs $tag
    schedule::span $tag $started
    set seconds [spice::cpu_seconds [dict get $handle log]]
    dict set cpu $tag [expr {([dict exists $cpu $tag] ? [dict get $cpu $tag] : 0.0) + $seconds}]
}

# FIGURES OF THE LAST SCHEDULE
# ngspice CPU seconds, runs and wall seconds from the first start to the last end, of the
# lanes with this tag
proc schedule::cpu_seconds {tag} {
    variable cpu
    if {![dict exists $cpu $tag]} { return 0.0 }
    return [dict get $cpu $tag]
}

proc schedule::runs {tag} {
    variable runs
    if {![dict exists $runs $tag]} { return 0 }
    return [dict get $runs $tag]
}

proc schedule::wall_seconds {tag} {
    variable spans
    if {![dict exists $spans $tag]} { return 0.0 }
    lassign [dict get $spans $tag] first last
    return [expr {($last - $first) / 1000.0}]
}

proc schedule::peak {} {
    variable peak
    return $peak
}
