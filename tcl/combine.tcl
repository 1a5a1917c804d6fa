namespace eval combine {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable figures {access_ns energy_pj leakage_na}
}

# MACRO FIGURES

# Bottom-up combination of a bitcell front with a sense-amplifier front through equations,
# as in "Artificial Neural Network-Powered Analog/RF Circuit Design Automation", Section 6.

proc combine::Values {point what keys} {
    set values {}
    foreach key $keys {
        if {[catch {dict exists $point $key} present] || !$present} {
            error "combine: $what has no $key"
        }
        set value [dict get $point $key]
        if {![string is double -strict $value] || !($value == $value) || abs($value) == Inf} {
            error "combine: $what has $key = '$value', not a finite number"
        }
        lappend values $value
    }
    return $values
}

proc combine::point {cell sa constants} {
    lassign [Values $cell "cell point" {i_read_ua c_cell_ff leak_na}] iRead cCell leakCell
    lassign [Values $sa "sense-amplifier point" {sigma_mv t_sa_ns e_sa_fj}] sigma tSa eSa
    lassign [Values $constants constants {t_clk_wl_ns t_q_ns c_wire_ff cells columns words
                                          vdd e_dec_pj leak_periph_na}] \
        tClkWl tQ cWire cells columns words vdd eDec leakPeriph
    if {$iRead <= 0} {
        error "combine: cell point has i_read_ua = $iRead, which must be positive"
    }

    # fF * mV / uA is ps, fF * V^2 is fJ
    set cBitline [expr {$cWire + $cells * $cCell}]
    set access [expr {$tClkWl + $cBitline * 6.0 * $sigma / $iRead / 1000.0 + $tSa + $tQ}]
    set energy [expr {$columns * ($cBitline * $vdd * $vdd + $eSa) / 1000.0 + $eDec}]
    set leakage [expr {$words * $columns * $leakCell + $leakPeriph}]
    return [dict create access_ns $access energy_pj $energy leakage_na $leakage]
}

# FRONTS

proc combine::Dominates {a b} {
    variable figures
    set better 0
    foreach key $figures {
        set valueA [dict get $a $key]
        set valueB [dict get $b $key]
        if {$valueA > $valueB} {
            return 0
        }
        if {$valueA < $valueB} {
            set better 1
        }
    }
    return $better
}

proc combine::Flags {points} {
    variable figures
    foreach point $points {
        Values $point "macro point" $figures
    }
    set flags {}
    foreach point $points {
        set dominated 0
        foreach other $points {
            if {[Dominates $other $point]} {
                set dominated 1
                break
            }
        }
        lappend flags $dominated
    }
    return $flags
}

proc combine::cross {cells sas constants} {
    set points {}
    set cellIndex 0
    foreach cell $cells {
        set saIndex 0
        foreach sa $sas {
            set point [dict create cell $cellIndex sa $saIndex]
            lappend points [dict merge $point [point $cell $sa $constants]]
            incr saIndex
        }
        incr cellIndex
    }
    set marked {}
    foreach point $points dominated [Flags $points] {
        dict set point dominated $dominated
        lappend marked $point
    }
    return $marked
}

proc combine::front {points} {
    set kept {}
    foreach point $points dominated [Flags $points] {
        if {!$dominated} {
            lappend kept $point
        }
    }
    return $kept
}

# CSV FILES

# No quoting is supported, so a field may not hold a comma, a quote or a line break.
proc combine::csv_write {path header rows firstline} {
    if {[string index $firstline 0] ne "#" || [string first \n $firstline] >= 0} {
        error "combine: the first line of $path must be a single comment line starting with #"
    }
    if {[llength $header] == 0} {
        error "combine: no header for $path"
    }
    set lines [list $firstline]
    foreach row [concat [list $header] $rows] {
        if {[llength $row] != [llength $header]} {
            error "combine: row '$row' for $path has [llength $row] fields where the header\
                   has [llength $header]"
        }
        foreach field $row {
            if {[regexp {[,"\n\r]} $field] || $field eq ""} {
                error "combine: field '$field' for $path is empty or holds a comma, quote or\
                       line break"
            }
        }
        lappend lines [join $row ,]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Returns one dict a row, keyed by the header. Fields of the columns named in text are kept
# as strings, and every other field must be a finite number.
proc combine::csv_read {path {text {}}} {
    variable number
    if {![file isfile $path]} {
        error "combine: $path: no such file"
    }
    set channel [open $path r]
    set lines [split [string map [list \r ""] [read $channel]] \n]
    close $channel

    set header {}
    set rows {}
    set lineNumber 0
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        set fields {}
        foreach field [split $line ,] {
            lappend fields [string trim $field]
        }
        if {[llength $header] == 0} {
            foreach name $fields {
                if {$name eq "" || [regexp {\s} $name]} {
                    error "combine: $path:$lineNumber: column name '$name' is empty or holds a\
                           space"
                }
                if {$name in $header} {
                    error "combine: $path:$lineNumber: column $name is named twice"
                }
                lappend header $name
            }
            foreach name $text {
                if {$name ni $header} {
                    error "combine: $path: no text column $name"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "combine: $path:$lineNumber: [llength $fields] fields where the header has\
                   [llength $header]"
        }
        set row {}
        foreach name $header field $fields {
            if {$name ni $text} {
                if {![regexp $number $field] || abs(double($field)) == Inf} {
                    error "combine: $path:$lineNumber: column $name holds '$field', not a number"
                }
            }
            dict set row $name $field
        }
        lappend rows $row
    }
    if {[llength $header] == 0} {
        error "combine: $path: no header line"
    }
    return $rows
}
