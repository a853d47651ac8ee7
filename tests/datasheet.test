package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
source [file join $root tb datasheet.tcl]

set rows [crossings::read_rows [file join $cases limits.toml] 1]
set values [sheet::read_values [file join $cases values.csv]]
set status [sheet::read_status [file join $cases table.md]]

# READING

test values-corners {values by row and corner} -body {
    list [dict get $values range_low ff] [dict get $values power tt] [dict exists $values power ss]
} -result {3.1000 7.5763 0}

test values-swept {a swept place is not a corner of a whole run} -body {
    sheet::read_values [file join $cases values_swept.csv]
} -returnCodes error -match glob -result {*unread place 'tt cwire=3e-16'}

test values-unit {a value with its unit is an error} -body {
    sheet::read_values [file join $cases values_unit.csv]
} -returnCodes error -match glob -result {*range_low at tt reads '2.28 GHz'}

test values-short {a line with fields missing is an error} -body {
    sheet::read_values [file join $cases values_short.csv]
} -returnCodes error -match glob -result {*unread line 'range_low,tt,2.28'}

test values-missing {a missing file is an error} -body {
    sheet::read_values [file join $cases nothing.csv]
} -returnCodes error -match glob -result {*nothing.csv is missing}

test status-read {signoff's status by about text} -body {
    list [dict get $status "Lowest band frequency (schematic)"] [dict get $status "Power at 4.0 GHz (schematic)"]
} -result {{missed on the schematic} {met on the schematic}}

test status-cut {a cut table line is an error} -body {
    sheet::read_status [file join $cases table_cut.md]
} -returnCodes error -match glob -result {*unread line*}

# TABLE

test table-lines {a figure at each corner, a dash where the row is not judged, and the status} -body {
    lrange [split [sheet::table $rows $values $status {tt ss ff}] \n] 2 end
} -result {{| Lowest band frequency (schematic) | at most 3.0 | GHz | 2.2834 | 2.2248 | 3.1000 | missed on the schematic |} {| Power at 4.0 GHz (schematic) | at most 30 | mW | 7.5763 | - | - | met on the schematic |}}

test table-no-status {a row that signoff's table lacks is an error} -body {
    sheet::table $rows $values [sheet::read_status [file join $cases table_short.md]] {tt ss ff}
} -returnCodes error -match glob -result {*no status for row power}

# REPORT

test report-between-markers {only the text between the markers is replaced} -body {
    set copy [makeFile "" sheet_copy.md]
    file copy -force [file join $cases sheet.md] $copy
    sheet::write_report $copy "new table"
    set fh [open $copy]
    set text [read $fh]
    close $fh
    list [string match "*Written part.*" $text] [string match "*old table*" $text] \
        [string match "*new table*" $text] [string match "*Written after.*" $text]
} -result {1 0 1 1}

test report-unmarked {a datasheet without both markers is an error} -body {
    set copy [makeFile "" sheet_unmarked_copy.md]
    file copy -force [file join $cases sheet_unmarked.md] $copy
    sheet::write_report $copy "new table"
} -returnCodes error -match glob -result {*has no generated part}

cleanupTests
