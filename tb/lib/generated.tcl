namespace eval generated {}

# SIGNOFF VALUES
# signoff's spec/values.csv as a list of {row where value}, where is the place as signoff
# names it ("tt", or "tt cwire=3e-16" in a sweep). who names the caller in the errors.
proc generated::values {path who} {
    if {![file readable $path]} { error "$who: $path is missing" }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$who: $path starts with '[lindex $lines 0]'"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "$who: $path: unread line '$line'" }
        lassign $fields row where value
        if {![string is double -strict $value]} { error "$who: $path: $row at $where reads '$value'" }
        lappend values [list $row $where $value]
    }
    return $values
}

# GENERATED PART
# A document keeps its written parts, and the text between the begin and end markers is
# replaced
proc generated::replace {path begin end text who} {
    if {![file readable $path]} { error "$who: $path is missing" }
    set fh [open $path]
    set old [read $fh]
    close $fh
    set first [string first $begin $old]
    set last [string first $end $old]
    if {$first < 0 || $last < $first} { error "$who: $path has no generated part" }
    set new "[string range $old 0 [expr {$first - 1}]]$begin\n\n$text\n\n[string range $old $last end]"
    set fh [open $path w]
    puts -nonewline $fh $new
    close $fh
}
