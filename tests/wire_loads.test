package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases wire_loads]
source [file join $root tb wire_loads.tcl]

set rows [crossings::read_rows [file join $cases limits.toml] 1]
set values [wire::read_values [file join $cases values.csv]]

proc row_named {name} {
    foreach row $::rows { if {[dict get $row name] eq $name} { return $row } }
    error "no row $name"
}

# VALUES

test values-read {values by row, corner and load} -body {
    list [wire::value $values range_high tt 3e-16] [wire::value $values range_high tt 1.5e-16] \
        [wire::value $values range_high ss 3e-16]
} -result {3.9000 5.6938 {}}

test values-no-load {a place without the swept load is an error} -body {
    wire::read_values [file join $cases values_no_load.csv]
} -returnCodes error -match glob -result {*unread place 'tt'}

test values-empty {an empty value is an error} -body {
    wire::read_values [file join $cases values_empty.csv]
} -returnCodes error -match glob -result {*range_low at tt cwire=3e-16 reads ''}

test values-header {another header is an error} -body {
    wire::read_values [file join $cases values_header.csv]
} -returnCodes error -match glob -result {*starts with 'row;where;value'}

test values-missing {a missing file is an error} -body {
    wire::read_values [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*nothing.csv is missing}

# MARGINS

test margin-max {a max row: limit minus value, negative when missed} -body {
    set row [row_named range_low]
    list [wire::margin $row 2.5] [wire::margin $row 3.5]
} -result {0.5 -0.5}

test margin-min {a min row: value minus limit} -body {
    set row [row_named range_high]
    list [wire::margin $row 4.25] [wire::margin $row 3.75]
} -result {0.25 -0.25}

# A row with both limits takes the nearer one, whichever side it is on
test margin-both {the nearer of two limits, in both orders} -body {
    set row [row_named window_low_first]
    list [wire::margin $row 1.5] [wire::margin $row 4.0]
} -result {0.5 1.0}

test margin-none {no value, no margin} -body {
    wire::margin [row_named range_low] ""
} -result {}

# LINES

test lines-verdicts {met, missed at 2x, a row kept to tt, and a corner not run} -body {
    set lines [wire::lines [lrange $rows 0 2] $values {tt ss} {1.5e-16 3e-16}]
    lmap line $lines { list [dict get $line name] [dict get $line corner] [dict get $line verdict] }
} -result {{range_low tt met} {range_low ss {not run}} {range_high tt missed} {range_high ss {not run}} {power tt met}}

test lines-margins {margins at both loads} -body {
    set line [lindex [wire::lines [list [row_named range_high]] $values {tt} {1.5e-16 3e-16}] 0]
    list [format %.4f [dict get $line margin_one]] [format %.4f [dict get $line margin_two]]
} -result {1.6938 -0.1000}

test lines-stretch {a stretch row says so} -body {
    set fake [dict create spur_stretch [dict create {tt 1.5e-16} -61.0 {tt 3e-16} -39.0]]
    set line [lindex [wire::lines [list [row_named spur_stretch]] $fake {tt} {1.5e-16 3e-16}] 0]
    dict get $line verdict
} -result {missed (stretch)}

test summary-counts {counts and the missed pairs} -body {
    wire::summary [wire::lines [lrange $rows 0 2] $values {tt ss} {1.5e-16 3e-16}]
} -match glob -result {*2 row and corner pairs were met, 1 missed and 2 not run. Missed: range_high at tt.}

test number-forms {whole values without decimals, others to four digits} -body {
    list [wire::number 24.0] [wire::number 0] [wire::number -2] [wire::number 2.155] [wire::number 53.72] \
        [wire::number 121.5] [wire::number -4.9e8] [wire::number 0.0005] [wire::number ""]
} -result {24 0 -2 2.155 53.72 121.5 -4.9e+08 0.0005 {}}

# TRACED FIGURES

test trace-values {a figure at both loads, and a run that is missing} -body {
    set table [wire::trace_table [file join $cases runs] {{dco band_step_mhz "Band step" MHz}} {tt ss} {1.5e-16 3e-16}]
    lindex [split $table \n] 2
} -result {| Band step (`dco.band_step_mhz`) | MHz | 53.72 | 49.10 | not run | not run |}

# REPORT

test report-keeps-written {the written part stays and the generated part is replaced} -body {
    set copy [makeFile "" report_copy.md]
    file copy -force [file join $cases report.md] $copy
    wire::write_report $copy "new table"
    set fh [open $copy]
    set text [read $fh]
    close $fh
    list [string match "*Written part.*" $text] [string match "*old table*" $text] [string match "*new table*" $text]
} -result {1 0 1}

test report-unmarked {a report without the marker is an error} -body {
    set copy [makeFile "" report_unmarked_copy.md]
    file copy -force [file join $cases report_unmarked.md] $copy
    wire::write_report $copy "new table"
} -returnCodes error -match glob -result {*has no generated part}

cleanupTests
