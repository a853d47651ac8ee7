namespace eval regmap {
    variable access_names {RW RW R R W0 "W, reads 0" RP "R current, W preset"}
}

# SOURCE LINES
# Every line becomes {number code comment}. The RTL has no string literals, so the first
# // starts the comment.
proc regmap::split_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set at [string first // $line]
        if {$at < 0} {
            lappend lines [list $number [string trim $line] {}]
        } else {
            lappend lines [list $number [string trim [string range $line 0 $at-1]] \
                               [string trim [string range $line $at+2 end]]]
        }
    }
    return $lines
}

proc regmap::fail {number message} {
    error "line $number: $message"
}

# EXPRESSIONS
proc regmap::literal {text} {
    if {![regexp {^(\d+)'([dhb])([0-9a-fA-F_]+)$} $text -> width base digits]} { return {} }
    set digits [string map {_ {}} $digits]
    switch $base {
        d { if {![string is digit -strict $digits]} { return {} }
            set value [scan $digits %d] }
        h { if {![string is xdigit -strict $digits]} { return {} }
            set value [expr {"0x$digits" + 0}] }
        b { if {![regexp {^[01]+$} $digits]} { return {} }
            set value [expr {"0b$digits" + 0}] }
    }
    if {$width < 1 || $value >= (1 << $width)} { return {} }
    return [list $width $value]
}

# An expression as {lit W V}, {id NAME}, {slice NAME HI LO}, {cat ITEM...},
# {pick COND A B} or {other TEXT}
proc regmap::parse_expr {text} {
    set text [string trim $text]
    if {[set lit [literal $text]] ne {}} { return [list lit {*}$lit] }
    if {[regexp {^[A-Za-z_]\w*$} $text]} { return [list id $text] }
    if {[regexp {^([A-Za-z_]\w*)\s*\[(\d+):(\d+)\]$} $text -> name hi lo]} {
        if {$hi < $lo} { return [list other $text] }
        return [list slice $name $hi $lo]
    }
    if {[regexp {^([A-Za-z_]\w*)\s*\[(\d+)\]$} $text -> name bit]} {
        return [list slice $name $bit $bit]
    }
    if {[regexp {^\{([^{}]*)\}$} $text -> inner]} {
        set items {}
        foreach part [split $inner ,] {
            set item [parse_expr $part]
            if {[lindex $item 0] ni {lit id slice}} { return [list other $text] }
            lappend items $item
        }
        return [list cat {*}$items]
    }
    if {[regexp {^([A-Za-z_]\w*)\s*\?\s*([A-Za-z_]\w*)\s*:\s*([A-Za-z_]\w*|\d+'[dhb][0-9a-fA-F_]+)$} $text -> cond a b]} {
        return [list pick $cond $a $b]
    }
    return [list other $text]
}

# PARSE
proc regmap::parse {text} {
    variable access_names
    set lines [split_lines $text]
    set map [dict create ports {} widths {} comments {} params {} assigns {} resets {} \
                 runs {} reads {} writes {} pulses {} rules {} module {}]

    # MODULE HEADER AND PORTS
    set index 0
    set count [llength $lines]
    while {$index < $count} {
        lassign [lindex $lines $index] number code comment
        incr index
        if {$code eq {}} continue
        if {![regexp {^module\s+(\w+)\s*\($} $code -> name]} { fail $number "expected the module header" }
        dict set map module $name
        break
    }
    if {[dict get $map module] eq {}} { error "no module header" }
    set closed 0
    while {$index < $count} {
        lassign [lindex $lines $index] number code comment
        incr index
        if {$code eq {}} continue
        if {$code eq ");"} { set closed 1; break }
        if {![regexp {^(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)\s*(,|\);)?$} \
                $code -> direction hi name tail]} {
            fail $number "port not understood: $code"
        }
        declare map $number $name [expr {$hi eq {} ? 1 : $hi + 1}] $comment
        dict set map ports $name $direction
        if {$tail eq ");"} { set closed 1; break }
    }
    if {!$closed} { error "port list not closed" }

    # BODY
    set paragraph {}
    while {$index < $count} {
        lassign [lindex $lines $index] number code comment
        incr index
        if {$code eq {}} {
            if {$comment ne {} && ![regexp {^[A-Z0-9][A-Z0-9 ,/'()-]*$} $comment]} {
                lappend paragraph $comment
            } elseif {[llength $paragraph] > 0} {
                dict lappend map rules [join $paragraph " "]
                set paragraph {}
            }
            continue
        }
        if {[llength $paragraph] > 0} {
            dict lappend map rules [join $paragraph " "]
            set paragraph {}
        }
        if {$code eq "endmodule"} { return [finish $map] }
        if {[string match localparam* $code]} {
            if {![regexp {^localparam\s+logic\s*\[(\d+):0\]\s*(\w+)\s*=\s*(.+);$} $code -> hi name value]} {
                fail $number "localparam not understood: $code"
            }
            dict set map params $name [param_value $number [expr {$hi + 1}] $value]
            continue
        }
        if {[regexp {^logic\s*(?:\[(\d+):0\])?\s*(\w+(?:\s*,\s*\w+)*)\s*;$} $code -> hi names]} {
            foreach name [split $names ,] {
                declare map $number [string trim $name] [expr {$hi eq {} ? 1 : $hi + 1}] $comment
            }
            continue
        }
        if {[string match assign* $code]} {
            set statement $code
            while {![string match *\; $statement]} {
                if {$index >= $count} { fail $number "assign not ended" }
                lassign [lindex $lines $index] more code
                incr index
                append statement " " $code
            }
            if {![regexp {^assign\s+(\w+)\s*=\s*(.+);$} $statement -> name value]} {
                fail $number "assign not understood: $statement"
            }
            dict set map assigns $name [parse_expr $value]
            continue
        }
        if {[regexp {^always_ff\s*@\(posedge clk\)\s*begin$} $code]} {
            set body {}
            set depth 1
            while {$depth > 0} {
                if {$index >= $count} { fail $number "always_ff not ended" }
                set line [lindex $lines $index]
                incr index
                lassign $line -> inner comment
                if {$inner eq {} && $comment ne {} && ![regexp {^[A-Z0-9][A-Z0-9 ,/'()-]*$} $comment]} {
                    lappend paragraph $comment
                } elseif {[llength $paragraph] > 0} {
                    dict lappend map rules [join $paragraph " "]
                    set paragraph {}
                }
                incr depth [regexp -all {\mbegin\M} $inner]
                incr depth -[regexp -all {\mend\M} $inner]
                if {$depth > 0} { lappend body $line }
            }
            set joined [join [lmap line $body {lindex $line 1}] \n]
            if {[string match *reg_rdata* $joined]} {
                read_block map $number $body
            } elseif {[string match *reg_we* $joined]} {
                flop_block map $number $body write
            } else {
                flop_block map $number $body plain
            }
            continue
        }
        fail $number "not understood: $code"
    }
    error "no endmodule"
}

proc regmap::declare {mapName number name width comment} {
    upvar 1 $mapName map
    if {[dict exists $map widths $name]} { fail $number "$name declared twice" }
    dict set map widths $name $width
    dict set map comments $name $comment
}

# A localparam is a sized literal or a concatenation of them, as wide as declared.
proc regmap::param_value {number width text} {
    set expr [parse_expr $text]
    switch [lindex $expr 0] {
        lit {
            lassign $expr -> size value
        }
        cat {
            set size 0
            set value 0
            foreach item [lrange $expr 1 end] {
                if {[lindex $item 0] ne "lit"} { fail $number "localparam part not a sized literal: $text" }
                lassign $item -> part partValue
                set value [expr {($value << $part) | $partValue}]
                incr size $part
            }
        }
        default { fail $number "localparam value not understood: $text" }
    }
    if {$size != $width} { fail $number "localparam value is $size bits wide, declared $width" }
    return $value
}

# RESET AND RUN STATEMENTS
proc regmap::statement {number code} {
    if {![regexp {^(\w+)\s*<=\s*(.+);$} $code -> target value]} {
        fail $number "statement not understood: $code"
    }
    return [list $target [string trim $value]]
}

proc regmap::flop_block {mapName start body kind} {
    upvar 1 $mapName map
    set lines $body
    lassign [lindex $lines 0] number code
    if {$code ne "if (!rst_n) begin"} { fail $number "flop block without a reset branch" }
    set part reset
    set label {}
    set conditions {}
    set inCase 0
    set inWrite 0
    foreach line [lrange $lines 1 end] {
        lassign $line number code comment
        if {$code eq {}} continue
        if {$part eq "reset"} {
            if {$code eq "end else begin"} { set part run; continue }
            lassign [statement $number $code] target value
            dict set map resets $target $value
            continue
        }
        if {$kind eq "write" && $code eq "if (reg_we) begin"} { set inWrite 1; continue }
        if {$inWrite && $code eq "case (reg_addr)"} { set inCase 1; continue }
        if {$inCase} {
            if {$code eq "endcase"} { set inCase 0; set inWrite 0; continue }
            if {[regexp {^default\s*:\s*;$} $code]} { continue }
            if {[regexp {^(\w+)\s*:\s*begin$} $code -> label]} {
                set conditions {}
                continue
            }
            if {[regexp {^(\w+)\s*:\s*(\w+\s*<=.+)$} $code -> label rest]} {
                set conditions {}
                lassign [statement $number $rest] target value
                add_write map $label [list $number $target $value $conditions $comment]
                continue
            }
            if {[regexp {^if\s*\((.+)\)\s*begin$} $code -> condition]} {
                lappend conditions [list if $condition]
                continue
            }
            if {$code eq "end else begin"} {
                if {[llength $conditions] == 0} { fail $number "else without an if" }
                lset conditions end 0 else
                continue
            }
            if {$code eq "end"} {
                if {[llength $conditions] > 0} {
                    set conditions [lrange $conditions 0 end-1]
                } else {
                    set label {}
                }
                continue
            }
            if {[regexp {^\w+\s*:} $code]} { fail $number "case item not understood: $code" }
            if {$label eq {}} { fail $number "statement outside a case item: $code" }
            lassign [statement $number $code] target value
            add_write map $label [list $number $target $value $conditions $comment]
            continue
        }
        if {$code eq "end"} continue
        lassign [statement $number $code] target value
        if {$inWrite} { fail $number "write outside the address decode: $code" }
        if {[dict exists $map runs $target]} { fail $number "$target assigned twice" }
        dict set map runs $target $value
        if {[literal $value] ne {} && [lindex [literal $value] 1] == 0} {
            dict set map pulses $target 1
        }
    }
    if {$part ne "run"} { fail $start "flop block without a run branch" }
}

proc regmap::add_write {mapName label write} {
    upvar 1 $mapName map
    set writes {}
    if {[dict exists $map writes $label]} { set writes [dict get $map writes $label] }
    dict set map writes $label [linsert $writes end $write]
}

proc regmap::read_block {mapName start body} {
    upvar 1 $mapName map
    set inCase 0
    foreach line $body {
        lassign $line number code comment
        if {$code eq {}} continue
        if {!$inCase} {
            if {$code ne "case (reg_addr)"} { fail $number "read block line not understood: $code" }
            set inCase 1
            continue
        }
        if {$code eq "endcase"} { set inCase 0; continue }
        if {![regexp {^(\w+)\s*:\s*reg_rdata\s*<=\s*(.+);$} $code -> label value]} {
            fail $number "read decode line not understood: $code"
        }
        if {[dict exists $map reads $label]} { fail $number "$label read twice" }
        dict set map reads $label [list $number [parse_expr $value]]
    }
    if {[dict size [dict get $map reads]] == 0} { fail $start "read block without a decode" }
}

# FIELDS
# The map after parsing: addresses from the case labels and every read bit traced to a
# field, a register bit or a constant, then checked against the write decode.
proc regmap::finish {map} {
    foreach name {reg_addr reg_rdata reg_wdata} {
        if {![dict exists $map widths $name]} { error "no port $name" }
    }
    if {[dict size [dict get $map reads]] == 0} { error "no read decode" }
    set data_width [dict get $map widths reg_rdata]
    set address_width [dict get $map widths reg_addr]

    # ADDRESSES
    set registers {}
    set used {}
    dict for {label read} [dict get $map reads] {
        if {$label eq "default"} continue
        set number [lindex $read 0]
        if {![dict exists $map params $label]} { fail $number "address $label is no localparam" }
        set address [dict get $map params $label]
        if {$address >= (1 << $address_width)} { fail $number "address $label out of range" }
        if {$address in $used} { fail $number "address $address used twice" }
        lappend used $address
        dict set registers $label $address
    }
    if {[dict exists $map reads default]} {
        set left {}
        for {set address 0} {$address < (1 << $address_width)} {incr address} {
            if {$address ni $used} { lappend left $address }
        }
        set number [lindex [dict get $map reads default] 0]
        if {[llength $left] != 1} { fail $number "default read covers [llength $left] addresses, not one" }
        set names {}
        dict for {name value} [dict get $map params] {
            if {$value == [lindex $left 0] && ![dict exists $registers $name] &&
                [dict exists $map writes $name]} { lappend names $name }
        }
        if {[llength $names] != 1} { fail $number "no single register name for the default address [lindex $left 0]" }
        dict set registers [lindex $names 0] [lindex $left 0]
        dict set map reads [lindex $names 0] [dict get $map reads default]
        dict unset map reads default
    }
    dict for {label items} [dict get $map writes] {
        if {![dict exists $registers $label]} {
            fail [lindex $items 0 0] "write to $label, which is no register of the read decode"
        }
    }
    set registers [lsort -stride 2 -index 1 -integer $registers]
    dict set map registers $registers

    # REGISTERS, FIELD BY FIELD
    set result {}
    dict for {label address} $registers {
        lassign [dict get $map reads $label] number expr
        set bits [read_bits $map $number $expr]
        if {[llength $bits] != $data_width} {
            fail $number "$label reads [llength $bits] bits, not $data_width"
        }
        set writes [write_bits $map $label]
        lappend result $label [list address $address fields [fields $map $label $number $bits $writes]]
    }
    dict set map table $result
    return $map
}

# Read bits LSB first, each {const V}, {field DESCRIPTION BIT}
proc regmap::read_bits {map number expr {depth 0}} {
    if {$depth > 8} { fail $number "read expression nests too deep" }
    switch [lindex $expr 0] {
        lit {
            lassign $expr -> width value
            set bits {}
            for {set bit 0} {$bit < $width} {incr bit} {
                lappend bits [list const [expr {($value >> $bit) & 1}]]
            }
            return $bits
        }
        cat {
            set bits {}
            foreach item [lreverse [lrange $expr 1 end]] {
                lappend bits {*}[read_bits $map $number $item [expr {$depth + 1}]]
            }
            return $bits
        }
        id {
            set name [lindex $expr 1]
            if {![dict exists $map widths $name]} { fail $number "$name is not declared" }
            set parts [word_fields $map $number $name]
            if {[llength $parts] > 0} { return $parts }
            if {[dict exists $map assigns $name] && [lindex [dict get $map assigns $name] 0] eq "cat"} {
                set bits [read_bits $map $number [dict get $map assigns $name] [expr {$depth + 1}]]
                if {[llength $bits] != [dict get $map widths $name]} {
                    fail $number "$name is [dict get $map widths $name] bits wide, its value [llength $bits]"
                }
                return $bits
            }
            set field [trace_field $map $number $name]
            set bits {}
            for {set bit 0} {$bit < [dict get $map widths $name]} {incr bit} {
                lappend bits [list field $field $bit]
            }
            return $bits
        }
        default { fail $number "read value not understood: [lrange $expr 1 end]" }
    }
}

# A word whose fields are sliced off it by assigns, as STEP and LOCKCFG are
proc regmap::word_fields {map number word} {
    set owner {}
    set found {}
    dict for {name expr} [dict get $map assigns] {
        set slice {}
        set low 0
        set offset 0
        switch [lindex $expr 0] {
            slice { if {[lindex $expr 1] eq $word} { set slice $expr } }
            cat {
                set items [lrange $expr 1 end]
                if {[llength $items] == 2 && [lindex $items 0 0] eq "slice" &&
                    [lindex $items 0 1] eq $word && [lindex $items 1 0] eq "lit"} {
                    set slice [lindex $items 0]
                    lassign [lindex $items 1] -> low offset
                } else {
                    foreach item $items {
                        if {[lindex $item 0] eq "slice" && [lindex $item 1] eq $word} {
                            fail $number "$name takes part of $word in a form not understood"
                        }
                    }
                }
            }
        }
        if {$slice eq {}} continue
        lassign $slice -> -> hi lo
        if {[dict get $map comments $name] eq {}} { fail $number "field $name of $word has no meaning" }
        set register [trace_register $map $number $word]
        set field [dict create name $name meaning [dict get $map comments $name] \
                       register [lindex $register 0] offset $lo reset [lindex $register 1] \
                       latency 1 source $name scale [list $low $offset] word $word]
        for {set bit $lo} {$bit <= $hi} {incr bit} {
            if {[dict exists $owner $bit]} {
                fail $number "bit $bit of $word is in both [dict get $owner $bit] and $name"
            }
            dict set owner $bit $name
            dict set found $bit [list field $field [expr {$bit - $lo}]]
        }
    }
    if {[dict size $found] == 0} { return {} }
    set bits {}
    for {set bit 0} {$bit < [dict get $map widths $word]} {incr bit} {
        if {![dict exists $found $bit]} { fail $number "bit $bit of $word is in no field" }
        lappend bits [dict get $found $bit]
    }
    return $bits
}

# A field's register and its reset, through the reset view rst_n ? REG : RESET
proc regmap::trace_register {map number name} {
    if {[dict exists $map assigns $name]} {
        set expr [dict get $map assigns $name]
        if {[lindex $expr 0] ne "pick" || [lindex $expr 1] ne "rst_n"} {
            fail $number "$name is not taken from a register as rst_n ? REGISTER : RESET"
        }
        lassign $expr -> -> register view
        if {![dict exists $map resets $register]} { fail $number "$register of $name has no reset" }
        set reset [dict get $map resets $register]
        if {$reset ne $view} {
            fail $number "$name shows $view in reset, but $register resets to $reset"
        }
        return [list $register $reset]
    }
    if {[dict exists $map resets $name]} { return [list $name [dict get $map resets $name]] }
    fail $number "$name is no register"
}

# A field read straight from a signal: a register, a register behind rst_n, an input, or
# flops on clk in a chain from an input (then named after that input)
proc regmap::trace_field {map number name} {
    set meaning [dict get $map comments $name]
    set field [dict create name $name meaning $meaning register {} offset 0 reset {} latency 1 \
                   source $name scale {0 0} word {}]
    if {[dict exists $map assigns $name]} {
        lassign [trace_register $map $number $name] register reset
        dict set field register $register
        dict set field reset $reset
    } elseif {[dict exists $map ports $name]} {
        if {[dict get $map ports $name] ne "input"} { fail $number "output $name read as a field" }
    } elseif {[dict exists $map resets $name]} {
        dict set field reset [dict get $map resets $name]
        set flop $name
        set stages 0
        while {[dict exists $map runs $flop] && ![dict exists $map ports $flop]} {
            set next [dict get $map runs $flop]
            if {![regexp {^\w+$} $next] || ![dict exists $map widths $next]} break
            incr stages
            set flop $next
        }
        if {$stages > 0 && [dict exists $map ports $flop] && [dict get $map ports $flop] eq "input"} {
            dict set field name $flop
            dict set field source $flop
            dict set field meaning [dict get $map comments $flop]
            dict set field latency [expr {1 + $stages}]
        } else {
            dict set field register $name
        }
    } else {
        fail $number "$name is neither a register nor an input"
    }
    if {[dict get $field meaning] eq {}} { fail $number "field [dict get $field name] has no meaning" }
    return $field
}

# Written bits of one register: bit -> {kind target targetbit number comment}
proc regmap::write_bits {map label} {
    if {![dict exists $map writes $label]} { return {} }
    set bits {}
    set actions {}
    foreach write [dict get $map writes $label] {
        lassign $write number target value conditions comment
        set sources [wdata_refs $map $number $value]
        if {[llength $sources] == 0} continue
        set expr [parse_expr $value]
        set plain [expr {[lindex $expr 0] in {id slice} && [llength $sources] > 0 &&
                         ![dict exists $map pulses $target]}]
        if {$plain} {
            if {![dict exists $map widths $target]} { fail $number "$target is not declared" }
            if {[llength $sources] != [dict get $map widths $target]} {
                fail $number "$target is [dict get $map widths $target] bits wide, written with [llength $sources]"
            }
            set index 0
            foreach bit $sources {
                if {[dict exists $bits $bit]} {
                    set other [dict get $bits $bit]
                    if {[lindex $other 1] ne $target || [lindex $other 2] != $index} {
                        fail $number "bit $bit of $label is written to [lindex $other 1] and $target"
                    }
                }
                dict set bits $bit [list data $target $index $number $comment]
                incr index
            }
        } else {
            lappend actions [list $number $target $sources $comment]
        }
    }
    # An action owns the bits it reads that no plain write takes.
    foreach action $actions {
        lassign $action number target sources comment
        foreach bit $sources {
            if {[dict exists $bits $bit]} continue
            dict set bits $bit [list action $target 0 $number $comment]
        }
    }
    return $bits
}

# reg_wdata bits that a value reads, LSB first, through aliases of reg_wdata slices
proc regmap::wdata_refs {map number value} {
    set width [dict get $map widths reg_wdata]
    set bits {}
    foreach {whole name range} [regexp -all -inline {\m([A-Za-z_]\w*)(\s*\[[^\]]*\])?} $value] {
        if {$name eq "reg_wdata"} {
            set range [string trim $range]
            if {$range eq {}} {
                set lo 0
                set hi [expr {$width - 1}]
            } elseif {[regexp {^\[(\d+):(\d+)\]$} $range -> hi lo]} {
            } elseif {[regexp {^\[(\d+)\]$} $range -> lo]} {
                set hi $lo
            } else {
                fail $number "reg_wdata range not understood: $range"
            }
            if {$hi >= $width || $lo > $hi} { fail $number "reg_wdata range out of order or range: $range" }
            for {set bit $lo} {$bit <= $hi} {incr bit} { lappend bits $bit }
        } elseif {[dict exists $map assigns $name] && $range eq {}} {
            set expr [dict get $map assigns $name]
            if {[lindex $expr 0] eq "slice" && [lindex $expr 1] eq "reg_wdata"} {
                lassign $expr -> -> hi lo
                for {set bit $lo} {$bit <= $hi} {incr bit} { lappend bits $bit }
            }
        }
    }
    return $bits
}

# Read bits grouped into fields and checked against the written bits
proc regmap::fields {map label number bits writes} {
    set fields {}
    set seen {}
    set bit 0
    set width [llength $bits]
    while {$bit < $width} {
        set source [lindex $bits $bit]
        if {[lindex $source 0] eq "const"} {
            if {[lindex $source 1] != 0} { fail $number "bit $bit of $label reads a constant 1" }
            if {![dict exists $writes $bit]} { incr bit; continue }
            lassign [dict get $writes $bit] kind target index at comment
            if {$kind eq "data"} {
                fail $at "bit $bit of $label is written to $target but reads 0 and is in no field"
            }
            if {![regexp {^(\w+):\s*(\S.*)$} $comment -> name meaning]} {
                fail $at "write-only bit $bit of $label has no comment \"name: meaning\""
            }
            set lo $bit
            while {$bit + 1 < $width && [lindex $bits $bit+1 0] eq "const" &&
                   [dict exists $writes [expr {$bit + 1}]] &&
                   [lindex [dict get $writes [expr {$bit + 1}]] 1] eq $target &&
                   [lindex [dict get $writes [expr {$bit + 1}]] 0] eq "action"} {
                incr bit
            }
            lappend fields [dict create name $name lo $lo hi $bit access W0 meaning $meaning \
                                reset {} latency 1 source $target preset {} scale {0 0} \
                                register {} offset 0 word {}]
            incr bit
            continue
        }
        set field [lindex $source 1]
        set name [dict get $field name]
        set lo $bit
        while {$bit + 1 < $width && [lindex $bits $bit+1 0] eq "field" &&
               [dict get [lindex $bits $bit+1 1] name] eq $name} {
            incr bit
        }
        set hi $bit
        incr bit
        if {$name in $seen} { fail $number "field $name of $label is split" }
        lappend seen $name
        if {[lindex $bits $lo 2] != 0} { fail $number "field $name of $label does not start at its bit 0" }

        # ACCESS
        set written {}
        for {set at $lo} {$at <= $hi} {incr at} {
            if {[dict exists $writes $at]} { lappend written $at }
        }
        set register [dict get $field register]
        set preset {}
        if {[llength $written] == 0} {
            set access R
        } elseif {[llength $written] != $hi - $lo + 1} {
            fail $number "field $name of $label has bits $written written and others not"
        } else {
            set targets {}
            for {set at $lo} {$at <= $hi} {incr at} {
                lassign [dict get $writes $at] kind target index line
                if {$kind ne "data"} { fail $line "bit $at of $label is both in $name and written by an action" }
                lappend targets [list $target $index]
            }
            set own {}
            set shifted {}
            for {set at $lo} {$at <= $hi} {incr at} {
                lappend own [list $register [expr {[dict get $field offset] + $at - $lo}]]
                lappend shifted [list [lindex $targets 0 0] [expr {$at - $lo}]]
            }
            if {$register ne {} && $targets eq $own} {
                set access RW
            } elseif {$register eq {} && $targets eq $shifted} {
                set access RP
                set preset [lindex $targets 0 0]
            } else {
                set first [lindex $targets 0]
                fail [lindex [dict get $writes $lo] 3] "field $name of $label (bits $hi:$lo) reads\
                    [expr {$register eq {} ? [dict get $field source] : $register}] but a write\
                    sets [lindex $first 0] bit [lindex $first 1] at bit $lo"
            }
        }
        set reset [dict get $field reset]
        if {$access eq "RP"} {
            if {![dict exists $map resets $preset]} { fail $number "preset $preset of $name has no reset" }
            set reset [dict get $map resets $preset]
        }
        lappend fields [dict create name $name lo $lo hi $hi access $access \
                            meaning [dict get $field meaning] reset $reset \
                            latency [dict get $field latency] source [dict get $field source] \
                            preset $preset scale [dict get $field scale] register $register \
                            offset [dict get $field offset] word [dict get $field word]]
    }
    return $fields
}

# RESET VALUES
# {number V}, {port NAME} or {wire NAME COMMENT}, or {} for a live value
proc regmap::reset_value {map field} {
    set reset [dict get $field reset]
    if {$reset eq {}} { return {} }
    set lo [expr {[dict get $field access] eq "RP" ? 0 : [dict get $field offset]}]
    set width [expr {[dict get $field hi] - [dict get $field lo] + 1}]
    set mask [expr {(1 << $width) - 1}]
    if {[set lit [literal $reset]] ne {}} { return [list number [expr {([lindex $lit 1] >> $lo) & $mask}]] }
    if {[dict exists $map params $reset]} {
        return [list number [expr {([dict get $map params $reset] >> $lo) & $mask}]]
    }
    if {[dict get $field word] ne {}} { error "field [dict get $field name] resets from $reset, not a constant" }
    if {[dict exists $map ports $reset]} { return [list port $reset] }
    if {[dict exists $map widths $reset]} {
        set comment [dict get $map comments $reset]
        if {$comment eq {}} { error "reset value $reset of [dict get $field name] has no meaning" }
        return [list wire $reset $comment]
    }
    error "reset value $reset of [dict get $field name] not understood"
}

# DOCUMENT
proc regmap::cell {text} {
    string map {| \\|} $text
}

# The codes of the state field, from the STATE CODES section of the sequencer
proc regmap::state_codes {text} {
    set codes {}
    set inside 0
    foreach line [split_lines $text] {
        lassign $line number code comment
        if {!$inside} {
            if {$code eq {} && $comment eq "STATE CODES"} { set inside 1 }
            continue
        }
        if {$code eq {}} {
            if {$comment eq {}} break
            fail $number "comment line inside the state codes"
        }
        if {![regexp {^localparam\s+logic\s*\[(\d+):0\]\s*(\w+)\s*=\s*(\S+);$} $code -> hi name value]} {
            fail $number "state code not understood: $code"
        }
        set lit [literal $value]
        if {$lit eq {} || [lindex $lit 0] != $hi + 1} { fail $number "state code value not understood: $value" }
        if {$comment eq {}} { fail $number "state $name has no meaning" }
        lappend codes [list [lindex $lit 1] $name $comment]
    }
    if {[llength $codes] == 0} { error "no STATE CODES section" }
    return $codes
}

proc regmap::markdown {map source {states {}}} {
    variable access_names
    set table [dict get $map table]
    set width [dict get $map widths reg_rdata]
    set out {}
    lappend out "<!-- Generated by rtl/regmap.tcl from $source with make registers. Edit the RTL, not this file. -->"
    set chip [string toupper [lindex [split [dict get $map module] _] 0]]
    lappend out "# $chip registers" ""
    lappend out "The register block `[dict get $map module]` has [dict size $table] registers of $width bits\
        on a port synchronous to `clk`. A write takes `reg_addr` and `reg_wdata` at the edge where\
        `reg_we` is 1. `reg_rdata` is registered, so a read shows after an edge the register\
        addressed at that edge. The latency column counts the edges from a change of a field's\
        source to `reg_rdata`, with the address already set. Unlisted bits read 0 and ignore writes."
    lappend out "" "| register | address | fields |" "|---|---|---|"
    dict for {label register} $table {
        set names [lmap field [dict get $register fields] {string cat "`" [dict get $field name] "`"}]
        lappend out "| $label | [format 0x%X [dict get $register address]] | [join $names {, }] |"
    }
    dict for {label register} $table {
        lappend out "" "## $label ([format 0x%X [dict get $register address]])" ""
        lappend out "| field | bits | width | reset | access | latency | meaning |"
        lappend out "|---|---|---|---|---|---|---|"
        foreach field [lreverse [dict get $register fields]] {
            set lo [dict get $field lo]
            set hi [dict get $field hi]
            set bits [expr {$hi == $lo ? $lo : "$hi:$lo"}]
            set reset [reset_value $map $field]
            switch [lindex $reset 0] {
                number { set shown [lindex $reset 1] }
                port { set shown "`[lindex $reset 1]`" }
                wire { set shown [lindex $reset 2] }
                default { set shown "live" }
            }
            if {[dict get $field access] eq "RP" && $reset ne {}} { append shown " (preset)" }
            if {[dict get $field access] eq "W0"} { set shown "0" }
            set meaning [dict get $field meaning]
            lassign [dict get $field scale] shift offset
            if {$shift > 0} {
                set value "[expr {1 << $shift}] x field"
                if {$offset != 0} { append value " + $offset" }
                append meaning ", `[dict get $field source]` = $value"
            }
            if {[dict get $field latency] > 1} {
                append meaning ", synchronised to `clk` through [expr {[dict get $field latency] - 1}] flops"
            }
            lappend out "| `[dict get $field name]` | $bits | [expr {$hi - $lo + 1}] | [cell $shown] |\
                [dict get $access_names [dict get $field access]] | [dict get $field latency] | [cell $meaning] |"
        }
    }
    if {[llength $states] > 0} {
        set found 0
        dict for {label register} $table {
            foreach field [dict get $register fields] {
                if {[dict get $field name] ne "state"} continue
                set found 1
                set width [expr {[dict get $field hi] - [dict get $field lo] + 1}]
            }
        }
        if {!$found} { error "state codes given, but no field state" }
        lappend out "" "### State codes" "" "| `state` | name | meaning |" "|---|---|---|"
        foreach state $states {
            lassign $state value name comment
            if {$value >= (1 << $width)} { error "state $name does not fit the field" }
            lappend out "| $value | $name | [cell $comment] |"
        }
    }
    lappend out "" "## Rules" ""
    foreach rule [dict get $map rules] { lappend out "- $rule" }
    return [join $out \n]\n
}

# TESTBENCH TABLE
# An include for a testbench that has a signal of the same name for every input, strap and
# reset wire, and the DUT as dut.
proc regmap::svh {map source} {
    set codes {RW 0 R 1 W0 2 RP 3}
    set out {}
    lappend out "// Generated by rtl/regmap.tcl from $source."
    set rows {}
    dict for {label register} [dict get $map table] {
        foreach field [dict get $register fields] {
            lappend rows [list [dict get $register address] $label $field]
        }
    }
    lappend out "localparam int FIELD_COUNT = [llength $rows];"
    lappend out "" "task automatic field_info(input int i, output string name, output logic \[2:0\] address,"
    lappend out "                         output string source, output int hi, output int lo, output int access,"
    lappend out "                         output int latency);"
    lappend out "  case (i)"
    set index 0
    foreach row $rows {
        lassign $row address label field
        lappend out "    $index: begin name = \"$label.[dict get $field name]\"; address = $address;\
            source = \"[dict get $field source]\"; hi = [dict get $field hi]; lo = [dict get $field lo];\
            access = [dict get $codes [dict get $field access]]; latency = [dict get $field latency]; end"
        incr index
    }
    lappend out "    default: \$fatal(1, \"no field %0d\", i);" "  endcase" "endtask"

    lappend out "" "// Value of a field while reset is held, and whether it has one (for a preset, its own)"
    lappend out "function automatic logic \[16:0\] field_reset(input int i);" "  case (i)"
    set index 0
    foreach row $rows {
        set field [lindex $row 2]
        set reset [reset_value $map $field]
        if {[dict get $field access] eq "W0"} { set reset {} }
        switch [lindex $reset 0] {
            number { lappend out "    $index: return {1'b1, 16'd[lindex $reset 1]};" }
            port - wire { lappend out "    $index: return {1'b1, 16'([lindex $reset 1])};" }
        }
        incr index
    }
    lappend out "    default: return 17'd0;" "  endcase" "endfunction"

    lappend out "" "// Source of a read-only field, preset of an R current, W preset field"
    lappend out "function automatic logic \[15:0\] field_live(input int i);" "  case (i)"
    set index 0
    foreach row $rows {
        set field [lindex $row 2]
        if {[dict get $field access] in {R RP} && [dict get $field register] eq {}} {
            lappend out "    $index: return 16'([dict get $field source]);"
        }
        incr index
    }
    lappend out "    default: return 16'hxxxx;" "  endcase" "endfunction"
    lappend out "" "function automatic logic \[15:0\] field_preset(input int i);" "  case (i)"
    set index 0
    foreach row $rows {
        set field [lindex $row 2]
        if {[dict get $field access] eq "RP"} {
            lappend out "    $index: return 16'(dut.[dict get $field preset]);"
        }
        incr index
    }
    lappend out "    default: return 16'hxxxx;" "  endcase" "endfunction"
    return [join $out \n]\n
}

# MAIN
proc regmap::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc regmap::main {argv} {
    set svh {}
    set states {}
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -svh { set svh [lindex $argv 1] }
            -states { set states [lindex $argv 1] }
            default { set argv {} ; break }
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh rtl/regmap.tcl ?-svh INCLUDE? ?-states SEQUENCER? SOURCE DOC"
        return 2
    }
    lassign $argv source doc
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {[catch {parse $text} map]} {
        puts stderr "regmap: $source: $map"
        return 1
    }
    set codes {}
    if {$states ne {}} {
        set channel [open $states]
        set text [read $channel]
        close $channel
        if {[catch {state_codes $text} codes]} {
            puts stderr "regmap: $states: $codes"
            return 1
        }
    }
    if {[catch {markdown $map $source $codes} markdown]} {
        puts stderr "regmap: $source: $markdown"
        return 1
    }
    write_file $doc $markdown
    if {$svh ne {}} { write_file $svh [svh $map $source] }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [regmap::main $argv]
}
