package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root rtl regmap.tcl]
set cases [file join $root tests cases registers]

proc case {name} { file join $::cases $name }

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# MUTANTS
# Each failing case is good.sv with the lines below changed, written to a scratch file. A change
# whose old text does not stand exactly once in good.sv is an error of the test itself.
set mutants {
    address_twice {
        {  localparam logic [1:0] TIMING = 2'h3;} {  localparam logic [1:0] TIMING = 2'h2;}
    }
    garbled_param {
        {{2'd1, 3'd0, 3'd5};} {{2'd1, 3'd0, 3d5};}
    }
    moved {
        {fast_q <= reg_wdata[4];} {fast_q <= reg_wdata[5];}
    }
    moved_read {
        {CFG:     reg_rdata <= {3'd0, fast, gain};} {CFG:     reg_rdata <= {2'd0, fast, 1'b0, gain};}
    }
    nomeaning {
        {  output logic        fast,           // fast mode} {  output logic        fast,}
    }
    nostart {
        {go     <= reg_wdata[7];  // start: 1 starts a conversion} {go     <= reg_wdata[7];}
    }
    overlap {
        {  assign hold         = timing[5:3];} {  assign hold         = timing[6:4];}
    }
    overlap_write {
        {fast_q <= reg_wdata[4];} {fast_q <= reg_wdata[3];}
        {CFG:     reg_rdata <= {3'd0, fast, gain};} {CFG:     reg_rdata <= {3'd0, 1'b0, gain};}
    }
    param_width {
        {{2'd1, 3'd0, 3'd5};} {{2'd1, 3'd0, 4'd5};}
    }
    reset_view {
        {  assign gain         = rst_n ? gain_q : strap_gain;} {  assign gain         = rst_n ? gain_q : 4'd0;}
    }
    shifted {
        {fast_q <= reg_wdata[4];} {fast_q <= reg_wdata[5];}
        {CFG:     reg_rdata <= {3'd0, fast, gain};} {CFG:     reg_rdata <= {2'd0, fast, 1'b0, gain};}
    }
    unlisted {
        "  output logic \[2:0\]  hold,           // cycles held after a conversion\n" ""
        "  assign hold         = timing\[5:3\];\n" ""
    }
    unread {
        {          LEVEL:  level_q  <= reg_wdata[3:0];} {          LEVEL:  level_q[3:0] <= reg_wdata[3:0];}
    }
    unread_read {
        "      LEVEL:   reg_rdata <= {4'd0, level};\n" "      LEVEL:   reg_rdata <= {4'd0, level};\n      reg_rdata\[7\] <= busy;\n"
    }
}

proc mutant {name} {
    set text [slurp [case good.sv]]
    foreach {old new} [dict get $::mutants $name] {
        set at [string first $old $text]
        if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
            error "mutant $name: '$old' does not stand exactly once in good.sv"
        }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    return [makeFile $text $name.sv]
}

proc map_of {path} { regmap::parse [slurp $path] }

# One field of a parsed map as {bits access reset latency}
proc field {map register name} {
    foreach field [dict get $map table $register fields] {
        if {[dict get $field name] ne $name} continue
        set lo [dict get $field lo]
        set hi [dict get $field hi]
        return [list [expr {$hi == $lo ? $lo : "$hi:$lo"}] [dict get $field access] \
                    [regmap::reset_value $map $field] [dict get $field latency]]
    }
    error "no field $name in $register"
}

# The generator as make registers runs it from the root, into a scratch file
proc generate {args} {
    set out [makeFile {} registers_out.md]
    set here [pwd]
    cd $::root
    try {
        set status [regmap::main [list {*}$args $out]]
    } finally {
        cd $here
    }
    if {$status != 0} { error "regmap exited with $status" }
    return [slurp $out]
}

# KNOWN ANSWERS
test good-addresses {the default read names the one address left} -body {
    dict get [map_of [case good.sv]] registers
} -result {CFG 0 FLAGS 1 LEVEL 2 TIMING 3}

test good-fields {bits, access, reset and latency of each kind of field} -body {
    set map [map_of [case good.sv]]
    list [field $map CFG gain] [field $map CFG fast] [field $map CFG start] \
        [field $map FLAGS busy] [field $map FLAGS done] [field $map LEVEL level] \
        [field $map TIMING window] [field $map TIMING hold] [field $map TIMING slope]
} -result {{3:0 RW {port strap_gain} 1} {4 RW {number 0} 1} {7 W0 {} 1} {0 R {} 1} {1 R {number 0} 3} {3:0 RP {number 3} 1} {2:0 RW {number 5} 1} {5:3 RW {number 0} 1} {7:6 RW {number 1} 1}}

test good-scale {a field widened on its way out shows the port's value} -body {
    regexp -inline {\| `window` [^\n]*} [regmap::markdown [map_of [case good.sv]] good.sv]
} -result {{| `window` | 2:0 | 3 | 5 | RW | 1 | cycles a conversion, `window` = 8 x field + 7 |}}

test good-rules {paragraph comments become the rules, section labels do not} -body {
    dict get [map_of [case good.sv]] rules
} -result {{Read data is registered.}}

test shifted-shows {a field moved by one bit in read and write shows at its new bit} -body {
    set map [map_of [mutant shifted]]
    list [field $map CFG fast] [string equal [regmap::markdown $map x] \
                                    [regmap::markdown [map_of [case good.sv]] x]]
} -result {{5 RW {number 0} 1} 0}

# FAILURES
test moved-write {a write moved by one bit off its field fails} -body {
    map_of [mutant moved]
} -returnCodes error -result {line 48: bit 5 of CFG is written to fast_q but reads 0 and is in no field}

test moved-read {a read moved by one bit off its write fails} -body {
    map_of [mutant moved_read]
} -returnCodes error -result {line 48: bit 4 of CFG is written to fast_q but reads 0 and is in no field}

test no-meaning {a field without a comment fails} -body {
    map_of [mutant nomeaning]
} -returnCodes error -result {line 88: field fast has no meaning}

test no-start-meaning {a write-only bit without "name: meaning" fails} -body {
    map_of [mutant nostart]
} -returnCodes error -result {line 49: write-only bit 7 of CFG has no comment "name: meaning"}

test overlap-fields {two fields on one bit of a word fail} -body {
    map_of [mutant overlap]
} -returnCodes error -result {line 91: bit 6 of timing is in both hold and slope}

test overlap-writes {two registers written from one bit fail} -body {
    map_of [mutant overlap_write]
} -returnCodes error -result {line 48: bit 3 of CFG is written to gain_q and fast_q}

test unlisted-bit {a written bit of a word in no field fails} -body {
    map_of [mutant unlisted]
} -returnCodes error -result {line 89: bit 3 of timing is in no field}

test garbled-param {a localparam that is no sized literal fails} -body {
    map_of [mutant garbled_param]
} -returnCodes error -result {line 27: localparam value not understood: {2'd1, 3'd0, 3d5}}

test param-width {a localparam value wider than declared fails} -body {
    map_of [mutant param_width]
} -returnCodes error -result {line 27: localparam value is 9 bits wide, declared 8}

test unread-write {a write decode line not understood fails} -body {
    map_of [mutant unread]
} -returnCodes error -result {line 51: case item not understood: LEVEL:  level_q[3:0] <= reg_wdata[3:0];}

test unread-read {a read decode line not understood fails} -body {
    map_of [mutant unread_read]
} -returnCodes error -result {line 91: read decode line not understood: reg_rdata[7] <= busy;}

test reset-view {a field showing another value in reset than its register fails} -body {
    map_of [mutant reset_view]
} -returnCodes error -result {line 88: gain shows 4'd0 in reset, but gain_q resets to strap_gain}

test address-twice {two registers at one address fail} -body {
    map_of [mutant address_twice]
} -returnCodes error -result {line 91: no single register name for the default address 3}

test empty-source {an empty file fails} -body {
    regmap::parse ""
} -returnCodes error -result {no module header}

test cut-source {a file cut before endmodule fails} -body {
    set text [slurp [case good.sv]]
    regmap::parse [string range $text 0 [string first "// READS" $text]-1]
} -returnCodes error -result {no endmodule}

test missing-source {a missing source exits non-zero} -body {
    list [catch {regmap::main [list [case no_such_regs.sv] [makeFile {} registers_out.md]]} result] \
        [string match {*no such file*} $result]
} -result {1 1}

test states-missing {a sequencer without state codes fails} -body {
    regmap::state_codes [slurp [case good.sv]]
} -returnCodes error -result {no STATE CODES section}

# THE REAL MAP
test real-status {STATUS: lock and ref_missing through two flops, the rest direct} -body {
    set map [map_of [file join $root rtl sairo_regs.sv]]
    list [field $map STATUS lock] [field $map STATUS ref_missing] [field $map STATUS gear] \
        [field $map STATUS n_refused]
} -result {{0 R {number 0} 3} {6 R {number 0} 3} {7 R {} 1} {5 R {wire strap_n_bad {strap_n outside 12..16}} 1}}

test real-fields {a field of each access and reset kind} -body {
    set map [map_of [file join $root rtl sairo_regs.sv]]
    list [field $map CTRL start] [field $map CTRL n] [field $map BAND band] \
        [field $map STEP kp_ceiling] [field $map LOCKCFG lol_run]
} -result {{2 W0 {} 1} {7:3 RW {wire strap_n_legal {strap_n clamped to 12..16}} 1} {5:0 RP {port strap_band} 1} {13:7 RW {number 20} 1} {9:4 RW {number 15} 1}}

test real-doc {doc/registers.md is what the generator makes of the RTL} -body {
    set made [generate -states rtl/sairo_seq.sv rtl/sairo_regs.sv]
    expr {$made eq [slurp [file join $root doc registers.md]] ? "equal" : "doc/registers.md is stale, run make registers"}
} -result equal

test real-doc-moved {a field moved by one bit in the RTL changes the doc} -body {
    set text [slurp [file join $root rtl sairo_regs.sv]]
    set moved [string map {
        {skip_q    <= reg_wdata[8];} {skip_q    <= reg_wdata[9];}
        {reg_rdata <= {7'd0, skip, n, 1'b0, mode};} {reg_rdata <= {6'd0, skip, 1'b0, n, 1'b0, mode};}
    } $text]
    set map [regmap::parse $moved]
    list [expr {$moved ne $text}] [field $map CTRL skip] \
        [string equal [regmap::markdown $map rtl/sairo_regs.sv] \
             [regmap::markdown [regmap::parse $text] rtl/sairo_regs.sv]]
} -result {1 {9 RW {port strap_skip} 1} 0}

cleanupTests
