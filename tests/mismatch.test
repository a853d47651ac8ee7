package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb lib mismatch.tcl]

proc case_text {name} {
    return [mismatch::file_text [file join $::root tests cases $name]]
}

test annotate-1 "a 4-fin device gets half the one-fin sigma" -body {
    lindex [split [mismatch::annotate [case_text mismatch_netlist.spice]] \n] 2
} -result {Nmi mir inp vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0, sigvt_1fin/sqrt(4), 1)}}

test annotate-2 "a one-fin device gets the one-fin sigma" -body {
    lindex [split [mismatch::annotate [case_text mismatch_netlist.spice]] \n] 3
} -result {Npd mir mir vdd vdd pmos_slvt l=20n nfin=1 delvtrand={agauss(0, sigvt_1fin/sqrt(1), 1)}}

test annotate-3 "nfin on a continuation line is read, and the draw ends the device" -body {
    lrange [split [mismatch::annotate [case_text mismatch_netlist.spice]] \n] 4 5
} -result {{Nn2 out y vss vss nmos_slvt} {+ l=20n nfin=16 delvtrand={agauss(0, sigvt_1fin/sqrt(16), 1)}}}

test annotate-4 "other lines pass unchanged" -body {
    set before [split [case_text mismatch_netlist.spice] \n]
    set after [split [mismatch::annotate [case_text mismatch_netlist.spice]] \n]
    list [llength $before] [llength $after] [lindex $after 0] [lindex $after 1] [lindex $after 6] [lindex $after 7]
} -result {9 9 {* sairo_phbuf} {.subckt sairo_phbuf vdd vss inp inn out} {C1 mir vss {cwire}} {.ends sairo_phbuf}}

test annotate-5 "a device with no nfin fails" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt l=20n"
} -returnCodes error -result {mismatch: Nmi has no nfin}

test annotate-6 "a garbled nfin fails" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt l=20n nfin=2x"
} -returnCodes error -result {mismatch: Nmi has nfin '2x', not a whole number of fins}

test annotate-7 "a zero nfin fails" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt l=20n nfin=0"
} -returnCodes error -match glob -result {*not a whole number of fins}

test annotate-8 "a device with a draw already fails" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt nfin=2 delvtrand=0.01"
} -returnCodes error -match glob -result {*delvtrand already}

test annotate-9 "the draw goes before an inline comment, and nfin in the comment is not read" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt l=20n nfin=4 ; sized as nfin=8 would be"
} -result "Nmi mir inp vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0, sigvt_1fin/sqrt(4), 1)} ; sized as nfin=8 would be"

test annotate-10 "a device whose nfin lies only in its comment fails" -body {
    mismatch::annotate "Nmi mir inp vss vss nmos_slvt l=20n ; nfin=4"
} -returnCodes error -result "mismatch: Nmi has no nfin"

test seeds-known "the first three fixed seeds" -body {
    mismatch::seeds 3
} -result {11 23 37}

test seeds-too-many "more seeds than are named fail" -body {
    mismatch::seeds 13
} -returnCodes error -match glob -result "*13 seeds asked for*"

test seeds-garbled "a garbled count fails" -body {
    mismatch::seeds 3x
} -returnCodes error -match glob -result "*not a count*"

test header-1 "the header's seed line is replaced in place" -body {
    lrange [split [mismatch::seed_header [case_text mismatch_header.spice] 23] \n] 1 3
} -result {{.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm} {.option seed=23} {.temp 25}}

test header-2 "a header with no seed line gets one first" -body {
    lrange [split [mismatch::seed_header "* tt\n.temp 25" 5] \n] 0 1
} -result {{.option seed=5} {* tt}}

test header-3 "a garbled seed fails" -body {
    mismatch::seed_header "* tt" 2.5
} -returnCodes error -match glob -result {*not a positive whole number}

test header-4 "a seed line with other options fails" -body {
    mismatch::seed_header ".option seed=1 reltol=1e-4" 5
} -returnCodes error -match glob -result {*sets more than the seed}

test read-1 "a missing file fails" -body {
    mismatch::file_text [file join $root tests cases mismatch_none.spice]
} -returnCodes error -match glob -result {*is missing}

test setup-1 "a run's setup reads the seeded header and the sample netlist" -setup {
    set dir [makeDirectory mismatch_run]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $root tests cases mismatch_header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $root tests cases mismatch_netlist.spice]
} -body {
    set path [mismatch::setup $dir {band 24 vr 0.43} 37]
    set lines [split [string trim [mismatch::file_text $path]] \n]
    list [lindex $lines 0] [lindex $lines 1] [lrange $lines 2 end] \
        [lindex [split [mismatch::file_text [file join $dir mismatch_header.spice]] \n] 2] \
        [lindex [split [mismatch::file_text [file join $dir mismatch_netlist.spice]] \n] 2]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory mismatch_run
} -result [list ".include [file join [temporaryDirectory] mismatch_run mismatch_header.spice]" \
    ".include [file join [temporaryDirectory] mismatch_run mismatch_netlist.spice]" \
    {{.param band=24} {.param vr=0.43}} {.option seed=37} \
    {Nmi mir inp vss vss nmos_slvt l=20n nfin=4 delvtrand={agauss(0, sigvt_1fin/sqrt(4), 1)}}]

cleanupTests
