namespace eval gds {
    # Record types that the reader acts on; every other known type up to 0x3B is skipped.
    variable names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME
        0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0A SREF 0x0B AREF 0x0C TEXT 0x0D LAYER
        0x0E DATATYPE 0x0F WIDTH 0x10 XY 0x11 ENDEL 0x12 SNAME 0x13 COLROW 0x15 NODE
        0x1A STRANS 0x1B MAG 0x1C ANGLE 0x21 PATHTYPE 0x2D BOX
    }
    variable lastType 0x3B
}

# READING

# A GDS stream becomes a dict: unit (um per database unit), cells (name -> list of elements).
# An element is {boundary LAYER DATATYPE XY}, {path LAYER DATATYPE WIDTH PATHTYPE XY} or
# {ref NAME REFLECT ANGLE MAGNIFICATION COLUMNS ROWS XY}. Text, nodes and boxes are dropped.
proc gds::read {path} {
    variable names
    variable lastType
    if {![file isfile $path]} {
        error "gds: $path: no such file"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        error "gds: $path: empty file"
    }

    set offset 0
    set cells [dict create]
    set unit ""
    set cell ""
    set element {}
    set ended 0
    set first 1
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "gds: $path: file ends inside a record header at byte $offset (truncated file?)"
        }
        binary scan $data @${offset}Sucuc length type kind
        if {$length < 4 || $length % 2} {
            error "gds: $path: record of length $length at byte $offset (garbled file?)"
        }
        if {$offset + $length > $size} {
            error "gds: $path: file ends inside a record at byte $offset (truncated file?)"
        }
        if {$type > $lastType || $kind > 6} {
            error "gds: $path: unknown record type $type or data type $kind at byte $offset\
                   (garbled file?)"
        }
        set name [expr {[dict exists $names [format 0x%02X $type]]
                        ? [dict get $names [format 0x%02X $type]] : "OTHER"}]
        if {$first && $name ne "HEADER"} {
            error "gds: $path: does not start with a HEADER record (not a GDS file?)"
        }
        set first 0
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set count [expr {$length - 4}]
        incr offset $length

        switch -- $name {
            UNITS {
                set user [Real8 [string range $body 0 7]]
                set meters [Real8 [string range $body 8 15]]
                if {!($meters > 0)} {
                    error "gds: $path: database unit of $meters m"
                }
                set unit [expr {$meters * 1e6}]
            }
            BGNSTR {
                set cell ""
            }
            STRNAME {
                set cell [String $body]
                if {[dict exists $cells $cell]} {
                    error "gds: $path: cell $cell is defined twice"
                }
                dict set cells $cell {}
            }
            ENDSTR {
                set cell ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq ""} {
                    error "gds: $path: $name outside a cell at byte $offset"
                }
                set element [dict create kind $name layer 0 datatype 0 width 0 pathtype 0 \
                                 reflect 0 angle 0.0 magnification 1.0 columns 1 rows 1 xy {}]
            }
            LAYER - DATATYPE - PATHTYPE {
                binary scan $body S value
                dict set element [string tolower $name] $value
            }
            WIDTH {
                binary scan $body I value
                dict set element width $value
            }
            XY {
                if {$kind != 3} {
                    error "gds: $path: XY record of data type $kind (garbled file?)"
                }
                binary scan $body I[expr {$count / 4}] values
                dict set element xy $values
            }
            SNAME {
                dict set element name [String $body]
            }
            STRANS {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            MAG {
                dict set element magnification [Real8 $body]
            }
            ANGLE {
                dict set element angle [Real8 $body]
            }
            COLROW {
                binary scan $body SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            ENDEL {
                if {$element eq ""} {
                    error "gds: $path: ENDEL without an element"
                }
                set kind [dict get $element kind]
                switch -- $kind {
                    BOUNDARY {
                        dict lappend cells $cell [list boundary [dict get $element layer] \
                            [dict get $element datatype] [dict get $element xy]]
                    }
                    PATH {
                        dict lappend cells $cell [list path [dict get $element layer] \
                            [dict get $element datatype] [dict get $element width] \
                            [dict get $element pathtype] [dict get $element xy]]
                    }
                    SREF - AREF {
                        if {![dict exists $element name]} {
                            error "gds: $path: reference without a cell name"
                        }
                        dict lappend cells $cell [list ref [dict get $element name] \
                            [dict get $element reflect] [dict get $element angle] \
                            [dict get $element magnification] [dict get $element columns] \
                            [dict get $element rows] [dict get $element xy]]
                    }
                }
                set element {}
            }
            ENDLIB {
                set ended 1
                break
            }
        }
    }
    if {!$ended} {
        error "gds: $path: no ENDLIB record (truncated file?)"
    }
    if {$unit eq ""} {
        error "gds: $path: no UNITS record"
    }
    return [dict create unit $unit cells $cells]
}

proc gds::String {body} {
    return [string trimright $body \0]
}

# Excess-64, base-16 real of the stream format
proc gds::Real8 {bytes} {
    if {[string length $bytes] < 8} {
        error "gds: short real"
    }
    binary scan $bytes Wu word
    set sign [expr {($word >> 63) & 1}]
    set exponent [expr {(($word >> 56) & 0x7F) - 64}]
    set mantissa [expr {$word & 0x00FFFFFFFFFFFFFF}]
    set value [expr {$mantissa / pow(2, 56) * pow(16, $exponent)}]
    return [expr {$sign ? -$value : $value}]
}

# FLATTENING

# Rectangles of one layer and datatype, in um, from TOP and every cell below it. Each is
# {x1 y1 x2 y2} with x1 < x2 and y1 < y2; they may overlap.
proc gds::rectangles {library top layer {datatype 0}} {
    set cells [dict get $library cells]
    if {![dict exists $cells $top]} {
        error "gds: no cell $top (cells: [lsort [dict keys $cells]])"
    }
    # Database units per um, so that a coordinate on the grid converts without rounding noise
    set perUm [expr {1.0 / [dict get $library unit]}]
    set result {}
    Collect $cells $top [list 1 0 0 1 0 0] $layer $datatype result {}
    set scaled {}
    foreach rectangle $result {
        set corners {}
        foreach value $rectangle {
            lappend corners [expr {round($value) / $perUm}]
        }
        lappend scaled $corners
    }
    return $scaled
}

# The transform {a b c d e f} maps (x, y) to (a x + b y + e, c x + d y + f).
proc gds::Collect {cells name transform layer datatype resultName trail} {
    upvar 1 $resultName result
    if {$name in $trail} {
        error "gds: cell $name contains itself"
    }
    lappend trail $name
    foreach element [dict get $cells $name] {
        switch -- [lindex $element 0] {
            boundary {
                lassign $element - elementLayer elementType xy
                if {$elementLayer != $layer || $elementType != $datatype} continue
                foreach rectangle [Polygon [Apply $transform $xy]] {
                    lappend result $rectangle
                }
            }
            path {
                lassign $element - elementLayer elementType width pathtype xy
                if {$elementLayer != $layer || $elementType != $datatype} continue
                foreach rectangle [Path [Apply $transform $xy] \
                                       [expr {abs($width * [Scale $transform])}] $pathtype] {
                    lappend result $rectangle
                }
            }
            ref {
                lassign $element - child reflect angle magnification columns rows xy
                if {![dict exists $cells $child]} {
                    error "gds: cell $name refers to $child, which is not in the file"
                }
                set local [Placement $reflect $angle $magnification]
                lassign $xy x0 y0 xc yc xr yr
                set columnStep [list 0 0]
                set rowStep [list 0 0]
                if {$columns > 1 || $rows > 1 || [llength $xy] == 6} {
                    set columnStep [list [expr {($xc - $x0) / double($columns)}] \
                                         [expr {($yc - $y0) / double($columns)}]]
                    set rowStep [list [expr {($xr - $x0) / double($rows)}] \
                                      [expr {($yr - $y0) / double($rows)}]]
                }
                for {set column 0} {$column < $columns} {incr column} {
                    for {set row 0} {$row < $rows} {incr row} {
                        set dx [expr {$x0 + $column * [lindex $columnStep 0] + $row * [lindex $rowStep 0]}]
                        set dy [expr {$y0 + $column * [lindex $columnStep 1] + $row * [lindex $rowStep 1]}]
                        set placed [Compose $transform [concat [lrange $local 0 3] $dx $dy]]
                        Collect $cells $child $placed $layer $datatype result $trail
                    }
                }
            }
        }
    }
}

# Only Manhattan placements: the angle must be a multiple of 90 degrees.
proc gds::Placement {reflect angle magnification} {
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "gds: a reference at $angle degrees is not Manhattan"
    }
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    set flip [expr {$reflect ? -1 : 1}]
    set m $magnification
    return [list [expr {$m * $cosine}] [expr {-$m * $sine * $flip}] \
                 [expr {$m * $sine}] [expr {$m * $cosine * $flip}] 0 0]
}

proc gds::Compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
                 [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}] \
                 [expr {$a * $t + $b * $u + $e}] [expr {$c * $t + $d * $u + $f}]]
}

proc gds::Scale {transform} {
    lassign $transform a b c d
    return [expr {sqrt(abs($a * $d - $b * $c))}]
}

proc gds::Apply {transform xy} {
    lassign $transform a b c d e f
    set points {}
    foreach {x y} $xy {
        lappend points [expr {$a * $x + $b * $y + $e}] [expr {$c * $x + $d * $y + $f}]
    }
    return $points
}

# A Manhattan polygon cut into horizontal bands, each band into the spans that lie inside.
proc gds::Polygon {points} {
    if {[llength $points] < 8} {
        error "gds: a boundary with fewer than four points"
    }
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        set x1 [lindex $points [expr {2 * $i}]]
        set y1 [lindex $points [expr {2 * $i + 1}]]
        set x2 [lindex $points [expr {2 * $j}]]
        set y2 [lindex $points [expr {2 * $j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            error "gds: a boundary with an edge that is not Manhattan at ($x1, $y1)"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rectangles {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys [expr {$k + 1}]]
        set middle [expr {($bottom + $top) / 2.0}]
        set crossings {}
        foreach edge $edges {
            lassign $edge x low high
            if {$low < $middle && $middle < $high} {
                lappend crossings $x
            }
        }
        set crossings [lsort -real $crossings]
        foreach {left right} $crossings {
            if {$right ne "" && $left < $right} {
                lappend rectangles [list $left $bottom $right $top]
            }
        }
    }
    return $rectangles
}

# Path types 0 (flush) and 2 (extended by half the width) only.
proc gds::Path {points width pathtype} {
    if {$pathtype ni {0 2}} {
        error "gds: path type $pathtype is not read"
    }
    set half [expr {$width / 2.0}]
    set extension [expr {$pathtype == 2 ? $half : 0}]
    set rectangles {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        if {$x1 == $x2} {
            lappend rectangles [list [expr {$x1 - $half}] [expr {min($y1, $y2) - $extension}] \
                                     [expr {$x1 + $half}] [expr {max($y1, $y2) + $extension}]]
        } elseif {$y1 == $y2} {
            lappend rectangles [list [expr {min($x1, $x2) - $extension}] [expr {$y1 - $half}] \
                                     [expr {max($x1, $x2) + $extension}] [expr {$y1 + $half}]]
        } else {
            error "gds: a path segment that is not Manhattan at ($x1, $y1)"
        }
    }
    return $rectangles
}

# WRITING

# Writes cells of rectangles at 1 nm database units. CELLS maps a name to its items, each
# {LAYER DATATYPE x1 y1 x2 y2} in um or {ref NAME x y ANGLE REFLECT}.
proc gds::write {path cells} {
    set out [Record 0x00 2 [binary format S 600]]
    append out [Record 0x01 2 [binary format S12 [lrepeat 12 0]]]
    append out [Record 0x02 6 [Text lib]]
    append out [Record 0x03 5 [Real8Bytes 1e-3][Real8Bytes 1e-9]]
    dict for {cell items} $cells {
        append out [Record 0x05 2 [binary format S12 [lrepeat 12 0]]]
        append out [Record 0x06 6 [Text $cell]]
        foreach item $items {
            if {[lindex $item 0] eq "ref"} {
                lassign $item - name x y angle reflect
                append out [Record 0x0A 0 ""] [Record 0x12 6 [Text $name]] \
                    [Record 0x1A 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]] \
                    [Record 0x1C 5 [Real8Bytes $angle]] \
                    [Record 0x10 3 [binary format II [expr {round($x * 1000)}] [expr {round($y * 1000)}]]] \
                    [Record 0x11 0 ""]
                continue
            }
            lassign $item layer datatype x1 y1 x2 y2
            set xy {}
            foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
            }
            append out [Record 0x08 0 ""] [Record 0x0D 2 [binary format S $layer]] \
                [Record 0x0E 2 [binary format S $datatype]] [Record 0x10 3 [binary format I* $xy]] \
                [Record 0x11 0 ""]
        }
        append out [Record 0x07 0 ""]
    }
    append out [Record 0x04 0 ""]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

proc gds::Record {type kind body} {
    return [binary format SccA* [expr {4 + [string length $body]}] $type $kind $body]
}

proc gds::Text {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc gds::Real8Bytes {value} {
    if {$value == 0} {
        return [binary format Wu 0]
    }
    set sign [expr {$value < 0}]
    set value [expr {abs($value)}]
    set exponent 0
    while {$value >= 1} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 1.0 / 16} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    set word [expr {($sign << 63) | (($exponent + 64) << 56) | $mantissa}]
    return [binary format Wu $word]
}
