namespace eval rules {
    # SG13G2 layers, GDS layer number with datatype 0
    variable layers {
        Activ 1 Cont 6 Metal1 8 Metal2 10 pSD 14 Metal3 30 NWell 31 Metal4 50 Metal5 67
        TopMetal2 134
    }
}

# GRID

# The union of rectangles on a grid of their own edges: xs and ys are the sorted edge
# coordinates, and row j of cover holds one 0 or 1 for each cell between xs(i) and xs(i+1).
proc rules::Grid {xs ys rectangles} {
    set width [expr {[llength $xs] - 1}]
    set rows {}
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        lappend rows [lrepeat $width 0]
    }
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        set i1 [lsearch -sorted -real -exact $xs $x1]
        set i2 [lsearch -sorted -real -exact $xs $x2]
        set j1 [lsearch -sorted -real -exact $ys $y1]
        set j2 [lsearch -sorted -real -exact $ys $y2]
        for {set j $j1} {$j < $j2} {incr j} {
            set row [lindex $rows $j]
            for {set i $i1} {$i < $i2} {incr i} {
                lset row $i 1
            }
            lset rows $j $row
        }
    }
    return $rows
}

proc rules::Edges {args} {
    set xs {}
    set ys {}
    foreach rectangles $args {
        foreach rectangle $rectangles {
            lassign $rectangle x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    return [list [lsort -real -unique $xs] [lsort -real -unique $ys]]
}

# Covered cells as rectangles of cell indices {i1 i2 j1 j2} (inclusive), runs of a row
# merged with equal runs of the rows above.
proc rules::Strips {rows} {
    set open [dict create]
    set strips {}
    set j 0
    foreach row [concat $rows [list [lrepeat [llength [lindex $rows 0]] 0]]] {
        set runs {}
        set start -1
        set i 0
        foreach value [concat $row 0] {
            if {$value && $start < 0} {
                set start $i
            } elseif {!$value && $start >= 0} {
                lappend runs [list $start [expr {$i - 1}]]
                set start -1
            }
            incr i
        }
        set next [dict create]
        foreach run $runs {
            if {[dict exists $open $run]} {
                dict set next $run [dict get $open $run]
                dict unset open $run
            } else {
                dict set next $run $j
            }
        }
        dict for {run first} $open {
            lassign $run i1 i2
            lappend strips [list $i1 $i2 $first [expr {$j - 1}]]
        }
        set open $next
        incr j
    }
    return $strips
}

proc rules::Coordinates {xs ys strip} {
    lassign $strip i1 i2 j1 j2
    return [list [lindex $xs $i1] [lindex $ys $j1] [lindex $xs [expr {$i2 + 1}]] \
                [lindex $ys [expr {$j2 + 1}]]]
}

# Groups strips that share an edge or a part of one; returns a list of groups of strips.
proc rules::Connected {strips} {
    set count [llength $strips]
    set parent {}
    for {set k 0} {$k < $count} {incr k} { lappend parent $k }
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $strips $a] ai1 ai2 aj1 aj2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $strips $b] bi1 bi2 bj1 bj2
            set touchX [expr {$ai1 <= $bi2 + 1 && $bi1 <= $ai2 + 1}]
            set touchY [expr {$aj1 <= $bj2 + 1 && $bj1 <= $aj2 + 1}]
            set overlapX [expr {$ai1 <= $bi2 && $bi1 <= $ai2}]
            set overlapY [expr {$aj1 <= $bj2 && $bj1 <= $aj2}]
            if {($overlapX && $touchY) || ($overlapY && $touchX)} {
                set ra [Root $parent $a]
                set rb [Root $parent $b]
                if {$ra != $rb} { lset parent $ra $rb }
            }
        }
    }
    set groups [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend groups [Root $parent $k] [lindex $strips $k]
    }
    return [dict values $groups]
}

proc rules::Root {parent k} {
    while {[lindex $parent $k] != $k} { set k [lindex $parent $k] }
    return $k
}

# LATCH-UP, LU.b

# Every part of an N+ area outside an NWell must lie within DISTANCE um of a substrate tie, a
# P+ area outside an NWell that holds a contact. Returns {count places}: the N+ areas with a
# part farther away, and one such point of each.
proc rules::latchup {library top {distance 20.0}} {
    variable layers
    foreach name {Activ pSD NWell Cont} {
        set shapes($name) [gds::rectangles $library $top [dict get $layers $name]]
    }
    if {[llength $shapes(Activ)] == 0} {
        error "rules: no Activ in $top, so there is nothing to judge"
    }
    lassign [Edges $shapes(Activ) $shapes(pSD) $shapes(NWell) $shapes(Cont)] xs ys
    foreach name {Activ pSD NWell Cont} {
        set grid($name) [Grid $xs $ys $shapes($name)]
    }

    set nplus {}
    set pplus {}
    set contacted {}
    foreach active $grid(Activ) select $grid(pSD) well $grid(NWell) contact $grid(Cont) {
        set nrow {}
        set prow {}
        set crow {}
        foreach a $active p $select w $well c $contact {
            lappend nrow [expr {$a && !$p && !$w}]
            lappend prow [expr {$a && $p && !$w}]
            lappend crow [expr {$a && $p && !$w && $c}]
        }
        lappend nplus $nrow
        lappend pplus $prow
        lappend contacted $crow
    }

    set ties {}
    foreach group [Connected [Strips $pplus]] {
        set touches 0
        foreach strip $group {
            lassign $strip i1 i2 j1 j2
            for {set j $j1} {$j <= $j2 && !$touches} {incr j} {
                if {1 in [lrange [lindex $contacted $j] $i1 $i2]} { set touches 1 }
            }
        }
        if {$touches} {
            foreach strip $group { lappend ties [Coordinates $xs $ys $strip] }
        }
    }

    set count 0
    set places {}
    foreach group [Connected [Strips $nplus]] {
        foreach strip $group {
            set far [FarPoint [Coordinates $xs $ys $strip] $ties $distance]
            if {$far ne ""} {
                incr count
                lappend places $far
                break
            }
        }
    }
    return [list $count $places]
}

proc rules::Distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

# A point of the rectangle farther than DISTANCE from every tie, or "" if there is none. The
# rectangle is quartered until each part is decided; parts under the 5 nm grid count as near.
proc rules::FarPoint {rectangle ties distance} {
    lassign $rectangle x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    set reach [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]
    set nearest Inf
    foreach tie $ties {
        set nearest [expr {min($nearest, [Distance $x $y $tie])}]
    }
    if {$nearest > $distance} {
        return [list $x $y]
    }
    if {$nearest + $reach <= $distance || $reach < 0.0025} {
        return ""
    }
    foreach part [list [list $x1 $y1 $x $y] [list $x $y1 $x2 $y] [list $x1 $y $x $y2] \
                      [list $x $y $x2 $y2]] {
        set far [FarPoint $part $ties $distance]
        if {$far ne ""} { return $far }
    }
    return ""
}

# WIDE-METAL SPACING

# Space beside a line wider than WIDTH over a parallel run longer than RUN must be at least
# SPACE. A line is a largest rectangle inside the layer's merged shapes; the run counts only
# where the gap between the two lines is free of metal across its whole width. Returns
# {count places}, one place per gap, as {x1 y1 x2 y2}.
proc rules::wideSpace {library top layer width run space} {
    variable layers
    set shapes [gds::rectangles $library $top [dict get $layers $layer]]
    if {[llength $shapes] == 0} {
        return [list 0 {}]
    }
    lassign [Edges $shapes] xs ys
    set rows [Grid $xs $ys $shapes]
    set lines [Lines $rows]

    set gaps [dict create]
    foreach line $lines {
        lassign [Coordinates $xs $ys $line] x1 y1 x2 y2
        if {!($x2 - $x1 > $width && $y2 - $y1 > $width)} continue
        foreach other $lines {
            foreach gap [Gaps $rows $xs $ys $line $other $run $space] {
                dict set gaps $gap 1
            }
        }
    }
    return [list [dict size $gaps] [dict keys $gaps]]
}

# Largest rectangles of the merged shapes: each strip grown upright first, and sideways first.
proc rules::Lines {rows} {
    set lines [dict create]
    foreach strip [Strips $rows] {
        dict set lines [Grow $rows $strip {vertical horizontal}] 1
        dict set lines [Grow $rows $strip {horizontal vertical}] 1
    }
    return [dict keys $lines]
}

proc rules::Grow {rows strip order} {
    lassign $strip i1 i2 j1 j2
    set height [llength $rows]
    set width [llength [lindex $rows 0]]
    foreach direction $order {
        if {$direction eq "vertical"} {
            while {$j1 > 0 && [Full $rows $i1 $i2 [expr {$j1 - 1}] [expr {$j1 - 1}]]} { incr j1 -1 }
            while {$j2 < $height - 1 && [Full $rows $i1 $i2 [expr {$j2 + 1}] [expr {$j2 + 1}]]} { incr j2 }
        } else {
            while {$i1 > 0 && [Full $rows [expr {$i1 - 1}] [expr {$i1 - 1}] $j1 $j2]} { incr i1 -1 }
            while {$i2 < $width - 1 && [Full $rows [expr {$i2 + 1}] [expr {$i2 + 1}] $j1 $j2]} { incr i2 }
        }
    }
    return [list $i1 $i2 $j1 $j2]
}

proc rules::Full {rows i1 i2 j1 j2} {
    for {set j $j1} {$j <= $j2} {incr j} {
        if {0 in [lrange [lindex $rows $j] $i1 $i2]} { return 0 }
    }
    return 1
}

proc rules::Empty {rows i1 i2 j1 j2} {
    for {set j $j1} {$j <= $j2} {incr j} {
        if {1 in [lrange [lindex $rows $j] $i1 $i2]} { return 0 }
    }
    return 1
}

# Gaps narrower than SPACE between LINE and OTHER on each of LINE's four sides, each with a
# metal-free run longer than RUN.
proc rules::Gaps {rows xs ys line other run space} {
    lassign $line i1 i2 j1 j2
    lassign $other k1 k2 l1 l2
    set gaps {}

    # Sideways: OTHER to the right or to the left, rows in common
    foreach {from to} [list [expr {$i2 + 1}] [expr {$k1 - 1}] [expr {$k2 + 1}] [expr {$i1 - 1}]] {
        if {$from > $to} continue
        set d [expr {[lindex $xs [expr {$to + 1}]] - [lindex $xs $from]}]
        if {$d >= $space - 1e-9} continue
        set low [expr {max($j1, $l1)}]
        set high [expr {min($j2, $l2)}]
        set length 0.0
        set start -1
        for {set j $low} {$j <= $high + 1} {incr j} {
            if {$j <= $high && [Empty $rows $from $to $j $j]} {
                if {$start < 0} { set start $j }
                continue
            }
            if {$start >= 0} {
                set length [expr {[lindex $ys $j] - [lindex $ys $start]}]
                if {$length > $run + 1e-9} {
                    lappend gaps [list [lindex $xs $from] [lindex $ys $start] \
                                      [lindex $xs [expr {$to + 1}]] [lindex $ys $j]]
                }
                set start -1
            }
        }
    }

    # Upright: OTHER above or below, columns in common
    foreach {from to} [list [expr {$j2 + 1}] [expr {$l1 - 1}] [expr {$l2 + 1}] [expr {$j1 - 1}]] {
        if {$from > $to} continue
        set d [expr {[lindex $ys [expr {$to + 1}]] - [lindex $ys $from]}]
        if {$d >= $space - 1e-9} continue
        set low [expr {max($i1, $k1)}]
        set high [expr {min($i2, $k2)}]
        set start -1
        for {set i $low} {$i <= $high + 1} {incr i} {
            if {$i <= $high && [Empty $rows $i $i $from $to]} {
                if {$start < 0} { set start $i }
                continue
            }
            if {$start >= 0} {
                set length [expr {[lindex $xs $i] - [lindex $xs $start]}]
                if {$length > $run + 1e-9} {
                    lappend gaps [list [lindex $xs $start] [lindex $ys $from] \
                                      [lindex $xs $i] [lindex $ys [expr {$to + 1}]]]
                }
                set start -1
            }
        }
    }
    return $gaps
}
