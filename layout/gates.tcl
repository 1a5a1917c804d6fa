# GATE TILES

namespace eval gates {
    variable width 3.6
    variable edge {n 0.58 p 2.98}           ;# outer active edge of each half
    variable rail {n {0.61 0.83} p {2.74 2.96}}
    variable column {n 0.73 p 2.83}         ;# contact centres under the rails
    variable inner {n 1.09 p 2.48}          ;# contact centres of the inner nodes
    variable track {a 1.09 b 1.46 c 1.80 d 2.14 e 2.48}
    variable outer {l 0.35 r 3.25}          ;# poly contacts beyond the rails
    variable well {1.70 3.29}
    variable made                           ;# cell -> {height pins}
    array set made {}
}

proc gates::rect {layer x1 y1 x2 y2} {
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc gates::pin {name layer x1 y1 x2 y2} {
    draw::pin $name $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc gates::size {value} {
    return [expr {round(1000 * $value)}]
}

proc gates::up {value} {
    return [expr {ceil($value * 100 - 1e-6) / 100.0}]
}

# QUERIES

proc gates::height {cell} {
    variable made
    return [lindex $made($cell) 0]
}

proc gates::pins {cell} {
    variable made
    return [lindex $made($cell) 1]
}

# DEVICE PRIMITIVES
# Sides are n and p. A width w spans x from the side's outer edge inward.

proc gates::span {side w} {
    variable edge
    set x0 [dict get $edge $side]
    if {$side eq "n"} {
        return [list $x0 [expr {$x0 + $w}]]
    }
    return [list [expr {$x0 - $w}] $x0]
}

# Extent of a source or drain from the side's outer edge: its gates' widths, 0.15 past each
# contact centre, and at least the given width.
proc gates::reach {side widths centres {least 0}} {
    variable edge
    set x0 [dict get $edge $side]
    set reach $least
    foreach w $widths {
        set reach [expr {max($reach, $w)}]
    }
    foreach cx $centres {
        set reach [expr {max($reach, abs($cx - $x0) + 0.15)}]
    }
    return $reach
}

# Contact to gate distance: 0.11 where the source or drain is no wider than the channel, 0.14
# where it widens, because the widened part keeps 0.07 from the poly end cap.
proc gates::gap {w reach} {
    if {$w >= $reach - 1e-6} {
        return 0.11
    }
    return 0.14
}

proc gates::diff {side} {
    return [dict get {n ndiff p pdiff} $side]
}

proc gates::channel {side y1 y2 w} {
    lassign [span $side $w] x1 x2
    rect [diff $side] $x1 $y1 $x2 $y2
}

# Source or drain between a gate of width wlo below and whi above (0 where the active ends),
# with contacts at {cx cy} centres
proc gates::region {side y1 y2 wlo whi contacts {least 0}} {
    set centres {}
    foreach contact $contacts {
        lappend centres [lindex $contact 0]
    }
    set reach [reach $side [list $wlo $whi] $centres $least]
    set bottom $y1
    set top $y2
    if {$wlo > 0 && $reach > $wlo + 1e-6} {
        channel $side $y1 [expr {$y1 + 0.07}] $wlo
        set bottom [expr {$y1 + 0.07}]
    }
    if {$whi > 0 && $reach > $whi + 1e-6} {
        channel $side [expr {$y2 - 0.07}] $y2 $whi
        set top [expr {$y2 - 0.07}]
    }
    channel $side $bottom $top $reach
    set cut [dict get {n ndc p pdc} $side]
    foreach contact $contacts {
        lassign $contact cx cy
        rect $cut [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    }
    return $reach
}

# Well or substrate tie butted to a supply source of the same width. The substrate tie alone
# makes its pSD, so its source is widened to 0.65 for the 0.25 um2 of pSD.k.
proc gates::tie {side y1 y2 cy w} {
    variable column
    set cx [dict get $column $side]
    lassign [span $side $w] x1 x2
    rect [dict get {n psd p nsd} $side] $x1 $y1 $x2 $y2
    rect [dict get {n psc p nsc} $side] [expr {$cx - 0.08}] [expr {$cy - 0.08}] \
        [expr {$cx + 0.08}] [expr {$cy + 0.08}]
}

# Gate poly across both halves, from end cap to end cap
proc gates::poly {y1 y2 wn wp} {
    set x1 [expr {[lindex [span n $wn] 0] - 0.18}]
    set x2 [expr {[lindex [span p $wp] 1] + 0.18}]
    rect poly $x1 $y1 $x2 $y2
}

# Poly contact on its 0.3 um pad
proc gates::poly_contact {cx cy} {
    rect poly [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
}

# Vertical Metal1 line centred on x
proc gates::line {x y1 y2} {
    rect m1 [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
}

# Poly contact with its pad, the pad shifted by dy from the contact
proc gates::tap {cx cy {dy 0}} {
    set y [expr {$cy + $dy}]
    rect poly [expr {$cx - 0.15}] [expr {$y - 0.15}] [expr {$cx + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
    rect m1 [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
}

# NMOS sit on the left under the VSS rail, PMOS on the right under the VDD rail. Rails and NWell
# run over the full height, so that tiles abut top to bottom in either orientation.
proc gates::frame {height} {
    variable rail
    variable well
    lassign $well x1 x2
    rect nwell $x1 0 $x2 $height
    foreach {side net} {n VSS p VDD} {
        lassign [dict get $rail $side] x1 x2
        rect m1 $x1 0 $x2 $height
    }
}

# Draws a tile in a cell of its own and keeps the cell that was being edited
proc gates::tile {name height pins body} {
    variable width
    variable rail
    variable made
    set caller [cellname list self]
    load $name -force
    uplevel 1 $body
    frame $height
    set rounded {}
    foreach {net side} {VSS n VDD p} {
        lassign [dict get $rail $side] x1 x2
        lappend pins $net [list m1 $x1 0 $x2 $height]
    }
    foreach {net shape} $pins {
        pin $net {*}$shape
        set numbers {}
        foreach value [lrange $shape 1 end] {
            lappend numbers [expr {round($value * 1000) / 1000.0}]
        }
        lappend rounded $net [list [lindex $shape 0] {*}$numbers]
    }
    property FIXED_BBOX [list 0 0 $width [format %.3f $height]]
    save $name
    if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne $name} {
        load $caller
    }
    set made($name) [list $height $rounded]
    return $name
}

# INVERTER
# One finger per side, or two fingers around a shared output where a device is too wide for
# its half. Ties at the bottom, the input contact in the middle under the gate, the output
# strap above it.
# A single-finger inverter can take its gate length l in the rows of a longer gate, slot: the
# tile, its pins and its height are those of the gate of length slot, and the drain is longer.
proc gates::inv {wn wp {l 0.13} {slot 0}} {
    variable made
    variable column
    variable inner
    set name [format inv_%d_%d_%d [size $wn] [size $wp] [size $l]]
    if {$slot > $l} {
        append name [format _in_%d [size $slot]]
    }
    if {[info exists made($name)]} {
        return $name
    }
    set fingers [expr {($wn > 1.0 || $wp > 0.96) ? 2 : 1}]
    set fn [expr {$wn / $fingers}]
    set fp [expr {$wp / $fingers}]
    set rn [dict get $column n]
    set rp [dict get $column p]
    set in [dict get $inner n]
    set ip [dict get $inner p]

    # rows from the bottom
    set tie_y 0.24
    set tie_cy [expr {$tie_y + 0.15}]
    set butt [expr {$tie_y + 0.35}]
    set supply_cy [expr {$butt + 0.17}]
    set supply_n [reach n $fn $rn 0.65]
    set supply_p [reach p $fp $rp]
    set supply_gap [expr {max([gap $fn $supply_n], [gap $fp $supply_p])}]
    set gb [expr {max($butt + 0.30, $supply_cy + 0.08 + $supply_gap)}]
    set gt [expr {$gb + $l}]
    set out_gap [expr {max([gap $fn [reach n $fn $in]], [gap $fp [reach p $fp $ip]])}]
    set out_cy [expr {$gb + max($l, $slot) + $out_gap + 0.08}]
    if {$fingers == 2 && $slot > $l} {
        error "gates::inv: a gate slot needs a single finger"
    }
    if {$fingers == 1} {
        set top [expr {$out_cy + 0.15}]
    } else {
        set gb2 [expr {$out_cy + 0.08 + $out_gap}]
        set gt2 [expr {$gb2 + $l}]
        set top_cy [expr {$gt2 + $supply_gap + 0.08}]
        set top [expr {$top_cy + 0.15}]
    }
    set height [up [expr {$top + 0.31}]]
    set pins [list A [list m1 1.55 [expr {$gb - 0.29}] 1.85 [expr {$gb + 0.01}]] \
                  Y [list m1 [expr {$in - 0.08}] [expr {$out_cy - 0.13}] [expr {$ip + 0.08}] \
                         [expr {$out_cy + 0.13}]]]

    tile $name $height $pins {
        foreach side {n p} w [list $fn $fp] c [list $rn $rp] i [list $in $ip] \
            least [list $supply_n $supply_p] {
            region $side $butt $gb 0 $w [list [list $c $supply_cy]] $least
            tie $side $tie_y $butt $tie_cy $least
            channel $side $gb $gt $w
            if {$fingers == 1} {
                region $side $gt $top $w 0 [list [list $i $out_cy]]
            } else {
                region $side $gt $gb2 $w $w [list [list $i $out_cy]]
                channel $side $gb2 $gt2 $w
                region $side $gt2 $top $w 0 [list [list $c $top_cy]]
            }
        }
        poly $gb $gt $fn $fp
        poly_contact 1.70 [expr {$gb - 0.07}]
        if {$fingers == 2} {
            poly $gb2 $gt2 $fn $fp
            rect poly 1.55 $gb 1.85 $gt2
        }
        dict for {net shape} $pins {
            rect {*}$shape
        }
    }
}

# TWO-INPUT GATES
# Rows A then B. The series pair sits on one side with its shared node uncontacted; on the
# other side the two parallel devices share the output between the rows. The output strap
# crosses there, A's contact hangs below its row and B's above, so neither meets the strap.
# Ties at the top.
proc gates::gate2 {kind wn wp} {
    variable made
    variable column
    variable inner
    set name [format %s_%d_%d $kind [size $wn] [size $wp]]
    if {[info exists made($name)]} {
        return $name
    }
    set rn [dict get $column n]
    set rp [dict get $column p]
    set in [dict get $inner n]
    set ip [dict get $inner p]
    set x 1.80
    # outputs: at the bottom on the series side, between the rows on the parallel side
    if {$kind eq "nand2"} {
        set bottom [dict create n $in p $rp]
        set series n
    } else {
        set bottom [dict create n $rn p $ip]
        set series p
    }
    set parallel [dict get {n p p n} $series]
    set w [dict create n $wn p $wp]

    # rows from the bottom
    set yb 0.46
    set gb 0
    foreach side {n p} {
        set gb [expr {max($gb, [gap [dict get $w $side] \
                                    [reach $side [dict get $w $side] [dict get $bottom $side]]])}]
    }
    set ga [expr {$yb + 0.08 + $gb}]
    set wm [dict get $w $parallel]
    set gm [expr {max(0.14, [gap $wm [reach $parallel $wm [dict get $inner $parallel]]])}]
    set ym [expr {$ga + 0.13 + $gm + 0.08}]
    set gbb [expr {$ym + 0.08 + $gm}]
    set supply_n [reach n $wn $rn 0.65]
    set supply_p [reach p $wp $rp]
    set gt [expr {max([gap $wn $supply_n], [gap $wp $supply_p])}]
    set yt [expr {$gbb + 0.13 + $gt + 0.08}]
    set butt [expr {max($yt + 0.17, $gbb + 0.43)}]
    set height [up [expr {$butt + 0.35 + 0.24}]]

    set pins [list \
        A [list m1 [expr {$x - 0.15}] [expr {$ga - 0.26}] [expr {$x + 0.15}] [expr {$ga + 0.04}]] \
        B [list m1 [expr {$x - 0.15}] [expr {$gbb + 0.09}] [expr {$x + 0.15}] \
               [expr {$gbb + 0.39}]] \
        Y [list m1 [expr {$in - 0.08}] [expr {$ym - 0.13}] [expr {$ip + 0.08}] [expr {$ym + 0.13}]]]

    tile $name $height $pins {
        foreach side {n p} least [list $supply_n $supply_p] r [list $rn $rp] {
            set ws [dict get $w $side]
            set inside [expr {$side eq $parallel ? [list [list [dict get $inner $side] $ym]] : {}}]
            region $side 0.31 $ga 0 $ws [list [list [dict get $bottom $side] $yb]]
            channel $side $ga [expr {$ga + 0.13}] $ws
            region $side [expr {$ga + 0.13}] $gbb $ws $ws $inside
            channel $side $gbb [expr {$gbb + 0.13}] $ws
            region $side [expr {$gbb + 0.13}] $butt $ws 0 [list [list $r $yt]] $least
            tie $side $butt [expr {$butt + 0.35}] [expr {$butt + 0.17}] $least
        }
        rect poly 0.40 $ga 3.16 [expr {$ga + 0.13}]
        rect poly 0.40 $gbb 3.16 [expr {$gbb + 0.13}]
        tap $x [expr {$ga - 0.04}]
        tap $x [expr {$gbb + 0.17}]
        dict for {net shape} $pins {
            rect {*}$shape
        }
        # output from the series side's bottom contact up to the strap
        line [dict get $inner $series] [expr {$yb - 0.13}] [expr {$ym + 0.13}]
    }
}

proc gates::nand2 {wn wp} {
    return [gate2 nand2 $wn $wp]
}

proc gates::nor2 {wn wp} {
    return [gate2 nor2 $wn $wp]
}

# THREE-INPUT NAND
# Rows A, B, C with the NMOS stack on one finger: the output on both sides at the bottom, a
# second PMOS output between B and C, every input contact hanging above its row. An NMOS too
# wide for its half folds into two stacks mirrored about a tie slice (rows A B C | C' B' A'),
# with both inner nodes linked on Metal1 so that the fingers merge in LVS. There A and B reach
# their rows on the outer tracks and come up to Metal2 pads, C on a poly bar in the slice.
proc gates::nand3 {wn wp} {
    variable made
    variable column
    variable inner
    variable track
    variable outer
    set name [format nand3_%d_%d [size $wn] [size $wp]]
    if {[info exists made($name)]} {
        return $name
    }
    set rn [dict get $column n]
    set rp [dict get $column p]
    set a [dict get $inner n]
    set e [dict get $inner p]
    set b [dict get $track b]
    set x 1.80
    if {$wn <= 0.81 && $wp <= 0.97} {
        return [nand3_single $name $wn $wp]
    }
    set fn [expr {$wn / 2}]
    set fp [expr {$wp / 2}]
    set lx [dict get $outer l]
    set rx [dict get $outer r]

    # rows from the bottom: A B C, tie slice, C' B' A'
    set gn [gap $fn [reach n $fn $a]]
    set gp [gap $fp [reach p $fp $e]]
    set gi [expr {max($gn, $gp)}]
    set gs [expr {max([gap $fn [reach n $fn $rn]], [gap $fp [reach p $fp $rp]])}]
    set y0 0.46
    set r1 [expr {$y0 + 0.08 + $gi}]
    set y1 [expr {$r1 + 0.13 + $gi + 0.08}]
    set r2 [expr {$y1 + 0.08 + $gi}]
    set y2 [expr {$r2 + 0.13 + $gi + 0.08}]
    set r3 [expr {$y2 + 0.08 + $gi}]
    set ys1 [expr {$r3 + 0.13 + $gs + 0.08}]
    set butt1 [expr {max($ys1 + 0.17, $r3 + 0.43)}]
    set butt2 [expr {$butt1 + 0.40}]
    set ys2 [expr {$butt2 + 0.17}]
    set r4 [expr {max($ys2 + 0.08 + $gs, $butt2 + 0.30)}]
    set y4 [expr {$r4 + 0.13 + $gi + 0.08}]
    set r5 [expr {$y4 + 0.08 + $gi}]
    set y5 [expr {$r5 + 0.13 + $gi + 0.08}]
    set r6 [expr {$y5 + 0.08 + $gi}]
    set y6 [expr {$r6 + 0.13 + $gi + 0.08}]
    set height [up [expr {$y6 + 0.15 + 0.31}]]
    set yc [expr {($butt1 + $butt2) / 2}]
    set ya [expr {round(100 * $yc) / 100.0}]

    set pins [list \
        A [list m2 0.20 [expr {$ya - 0.19}] 0.58 [expr {$ya + 0.19}]] \
        B [list m2 3.02 [expr {$ya - 0.19}] 3.40 [expr {$ya + 0.19}]] \
        C [list m1 [expr {$x - 0.08}] [expr {$yc - 0.15}] [expr {$x + 0.22}] [expr {$yc + 0.15}]] \
        Y [list m1 [expr {$a - 0.08}] [expr {$y0 - 0.13}] [expr {$e + 0.08}] [expr {$y0 + 0.13}]]]

    tile $name $height $pins {
        foreach side {n p} w [list $fn $fp] i [list $a $e] r [list $rn $rp] \
            inside [list [list $a $a $a $a] [list $rp $e $e $rp]] {
            region $side 0.31 $r1 0 $w [list [list $i $y0]]
            foreach row [list $r1 $r2 $r3 $r4 $r5 $r6] {
                channel $side $row [expr {$row + 0.13}] $w
            }
            lassign $inside i1 i2 i4 i5
            region $side [expr {$r1 + 0.13}] $r2 $w $w [list [list $i1 $y1]]
            region $side [expr {$r2 + 0.13}] $r3 $w $w [list [list $i2 $y2]]
            region $side [expr {$r3 + 0.13}] $butt1 $w 0 [list [list $r $ys1]]
            lassign [span $side $w] sx1 sx2
            rect [dict get {n psd p nsd} $side] $sx1 $butt1 $sx2 $butt2
            rect [dict get {n psc p nsc} $side] [expr {$r - 0.08}] [expr {$yc - 0.08}] \
                [expr {$r + 0.08}] [expr {$yc + 0.08}]
            region $side $butt2 $r4 0 $w [list [list $r $ys2]]
            region $side [expr {$r4 + 0.13}] $r5 $w $w [list [list $i4 $y4]]
            region $side [expr {$r5 + 0.13}] $r6 $w $w [list [list $i5 $y5]]
            region $side [expr {$r6 + 0.13}] [expr {$y6 + 0.15}] $w 0 [list [list $i $y6]]
        }

        # GATES
        # A on L, B on R, C joined across the slice with its contact there
        foreach row [list $r1 $r6] {
            rect poly 0.20 $row 3.16 [expr {$row + 0.13}]
            tap $lx [expr {$row + 0.065}]
        }
        foreach row [list $r2 $r5] {
            rect poly 0.40 $row 3.40 [expr {$row + 0.13}]
            tap $rx [expr {$row + 0.065}]
        }
        foreach row [list $r3 $r4] {
            rect poly 0.40 $row 3.16 [expr {$row + 0.13}]
        }
        rect poly [expr {$x - 0.065}] $r3 [expr {$x + 0.065}] [expr {$r4 + 0.13}]
        tap [expr {$x + 0.07}] $yc
        rect m1 {*}[lrange [dict get $pins C] 1 end]
        rect m1 0.20 [expr {$r1 - 0.065}] 0.43 [expr {$r6 + 0.195}]
        rect m1 3.14 [expr {$r2 - 0.065}] 3.36 [expr {$r5 + 0.195}]
        foreach {net xv} {A 0.315 B 3.25} {
            rect via1 [expr {$xv - 0.1}] [expr {$ya - 0.1}] [expr {$xv + 0.1}] [expr {$ya + 0.1}]
            rect {*}[dict get $pins $net]
        }

        # OUTPUT AND INNER NODES
        # Y strapped at both ends and joined on e; l linked on a, u around it on b
        rect m1 {*}[lrange [dict get $pins Y] 1 end]
        rect m1 [expr {$a - 0.08}] [expr {$y6 - 0.13}] [expr {$e + 0.08}] [expr {$y6 + 0.13}]
        line $e [expr {$y0 - 0.13}] [expr {$y6 + 0.13}]
        line $a [expr {$y2 - 0.13}] [expr {$y4 + 0.13}]
        foreach y [list $y1 $y5] {
            rect m1 [expr {$a - 0.08}] [expr {$y - 0.13}] [expr {$b + 0.08}] [expr {$y + 0.13}]
        }
        line $b [expr {$y1 - 0.13}] [expr {$y5 + 0.13}]
    }
}

proc gates::nand3_single {name wn wp} {
    variable column
    variable inner
    set rn [dict get $column n]
    set rp [dict get $column p]
    set a [dict get $inner n]
    set e [dict get $inner p]
    set x 1.80

    # rows from the bottom
    set gb [expr {max([gap $wn [reach n $wn $a]], [gap $wp [reach p $wp $e]])}]
    set y0 0.46
    set ra [expr {$y0 + 0.08 + $gb}]
    set gv [gap $wp [reach p $wp $rp]]
    set rb [expr {$ra + 0.13 + max(0.37, 2 * $gv + 0.16)}]
    set yv [expr {($ra + 0.13 + $rb) / 2}]
    set gy [gap $wp [reach p $wp $e]]
    set yy [expr {$rb + 0.13 + $gy + 0.08}]
    set rc [expr {$yy + 0.08 + $gy}]
    set supply_n [reach n $wn $rn 0.65]
    set supply_p [reach p $wp $rp]
    set gt [expr {max([gap $wn $supply_n], [gap $wp $supply_p])}]
    set yt [expr {$rc + 0.13 + $gt + 0.08}]
    set butt [expr {max($yt + 0.17, $rc + 0.43)}]
    set height [up [expr {$butt + 0.35 + 0.24}]]

    set pins [list \
        A [list m1 [expr {$x - 0.15}] [expr {$ra + 0.09}] [expr {$x + 0.15}] [expr {$ra + 0.39}]] \
        B [list m1 [expr {$x - 0.15}] [expr {$rb + 0.07}] [expr {$x + 0.15}] [expr {$rb + 0.37}]] \
        C [list m1 [expr {$x - 0.15}] [expr {$rc + 0.07}] [expr {$x + 0.15}] [expr {$rc + 0.37}]] \
        Y [list m1 [expr {$a - 0.08}] [expr {$y0 - 0.13}] [expr {$e + 0.08}] [expr {$y0 + 0.13}]]]

    tile $name $height $pins {
        foreach side {n p} w [list $wn $wp] i [list $a $e] r [list $rn $rp] \
            least [list $supply_n $supply_p] {
            region $side 0.31 $ra 0 $w [list [list $i $y0]]
            foreach row [list $ra $rb $rc] {
                channel $side $row [expr {$row + 0.13}] $w
            }
            if {$side eq "n"} {
                region n [expr {$ra + 0.13}] $rb $w $w {}
                region n [expr {$rb + 0.13}] $rc $w $w {}
            } else {
                region p [expr {$ra + 0.13}] $rb $w $w [list [list $r $yv]]
                region p [expr {$rb + 0.13}] $rc $w $w [list [list $e $yy]]
            }
            region $side [expr {$rc + 0.13}] $butt $w 0 [list [list $r $yt]] $least
            tie $side $butt [expr {$butt + 0.35}] [expr {$butt + 0.17}] $least
        }
        foreach row [list $ra $rb $rc] {
            rect poly 0.40 $row 3.16 [expr {$row + 0.13}]
        }
        tap $x [expr {$ra + 0.17}]
        tap $x [expr {$rb + 0.15}]
        tap $x [expr {$rc + 0.15}]
        dict for {net shape} $pins {
            rect {*}$shape
        }
        line $e [expr {$y0 - 0.13}] [expr {$yy + 0.13}]
    }
}

# FLIP-FLOP
# One diffusion chain per side, bottom to top: master (D, transmission gate, keeper, NAND),
# clock and clear inverters, slave (keeper, clocked inverter), outputs. Each transmission gate
# and clocked inverter pairs an NMOS and a PMOS on opposite clocks, so those rows are split in
# the middle: one clock crosses between the two rows on a poly jog under the strap, ckb reaches
# the other halves on the outer tracks L and R. Outputs that only drive gates join their NMOS
# and PMOS through poly (their gate row or a crossing in a diffusion break), which leaves the
# middle free for the vertical Metal1 of CK, RB, m, mb and sb. sb joins its drains on a Metal1
# strap instead, well below the Q strap, since it also runs down to the keeper.
# ckb, s and sb carry most of the flop's wire load, so their tracks are minimum width and kept
# away from the rails and from each other wherever the rows allow.
proc gates::dff {} {
    variable made
    variable track
    variable column
    variable outer
    set name dff
    if {[info exists made($name)]} {
        return $name
    }
    foreach net {a b c d e} {
        set $net [dict get $track $net]
    }
    set rn [dict get $column n]
    set rp [dict get $column p]
    set lx [dict get $outer l]
    set rx [dict get $outer r]

    # ROWS FROM THE BOTTOM
    # master
    set y0 0.31
    set yd [expr {$y0 + 0.15}]
    set j [expr {$yd + 0.22}]
    set ym [expr {$j + 0.13 + 0.22}]
    set j1 [expr {$ym + 0.22}]
    set ck_pad [expr {$j1 + 0.17}]                          ;# CK contact, its pad hangs up
    set j2 [expr {$ck_pad + 0.15 + 0.18}]
    set yv1 [expr {$j2 + 0.13 + 0.22}]
    set j3 [expr {$yv1 + 0.22}]
    set ymb [expr {$j3 + 0.13 + 0.22}]
    set j4 [expr {$ymb + 0.22}]
    set ymn [expr {$j4 + 0.13 + 0.22}]
    set yvd [expr {$j4 + 0.13 + 0.19}]
    set butt [expr {max($yvd + 0.17, $j4 + 0.43)}]
    set top_n [expr {$ymn + 0.15}]
    # break with the substrate tie and the ckb crossing
    set psd [expr {$top_n + 0.21}]
    set x1 [expr {max($psd + 0.35, $butt + 0.35) + 0.22}]
    # clock and clear inverters
    set yck [expr {$x1 + 0.22 + 0.15}]
    set ci [expr {$yck + 0.22}]
    set yv2 [expr {$ci + 0.13 + 0.19}]
    set ri [expr {$yv2 + 0.22}]
    set yrb [expr {$ri + 0.13 + 0.22}]
    set x2 [expr {$yrb + 0.15 + 0.22}]
    # slave
    set ysk1p [expr {$x2 + 0.44}]
    set rr [expr {$ysk1p + 0.22}]
    set yv3 [expr {$rr + 0.13 + 0.22}]
    set rs [expr {$yv3 + 0.22}]
    set ysk1 [expr {$rs + 0.13 + 0.22}]
    set k [expr {$ysk1 + 0.22}]
    set ys [expr {$k + 0.13 + 0.22}]
    set k1 [expr {$ys + 0.22}]
    set rm [expr {$k1 + 0.13 + 0.30}]                      ;# 0.23 of PSI2's extra width past its gate
    set yv4 [expr {$rm + 0.13 + 0.19}]
    set o1 [expr {$yv4 + 0.27}]
    # outputs
    set ysb [expr {$o1 + 0.13 + 0.22}]
    set yq [expr {$ysb + 0.65}]                             ;# sb strap and NQ/PQ jog tap between
    set o2 [expr {$yq + 0.22}]
    set yv5 [expr {$o2 + 0.13 + 0.19}]
    set o3 [expr {$yv5 + 0.19}]
    set yqb [expr {$o3 + 0.13 + 0.22}]
    set height [up [expr {$yqb + 0.15 + 0.31}]]

    set pins [list \
        D [list m1 [expr {$a - 0.08}] [expr {$yd - 0.13}] [expr {$e + 0.08}] [expr {$yd + 0.13}]] \
        CK [list m1 [expr {$c - 0.08}] [expr {$ck_pad - 0.08}] [expr {$c + 0.22}] \
                [expr {$ck_pad + 0.135}]] \
        RB [list m1 [expr {$d - 0.08}] [expr {$j4 + 0.35}] [expr {$d + 0.22}] [expr {$j4 + 0.56}]] \
        Q [list m1 [expr {$a - 0.08}] [expr {$yq - 0.13}] [expr {$e + 0.08}] [expr {$yq + 0.13}]] \
        QB [list m1 [expr {$a - 0.08}] [expr {$yqb - 0.13}] [expr {$e + 0.08}] \
                [expr {$yqb + 0.13}]]]

    tile $name $height $pins {
        # MASTER
        # D, TMN/TMP, m, NMK1/PMK1, mk, NMK2/PMK2, supply, NMB/PMB, mn and mb, NMA/PMA
        region n $y0 $j 0 0.45 [list [list $a $yd]]
        region p $y0 $j 0 0.45 [list [list $e $yd]]
        channel n $j [expr {$j + 0.13}] 0.45
        channel p $j [expr {$j + 0.13}] 0.45
        region n [expr {$j + 0.13}] $j1 0.45 0.15 [list [list $a $ym]]
        region p [expr {$j + 0.13}] $j1 0.45 0.15 [list [list $e $ym]]
        channel n $j1 [expr {$j1 + 0.13}] 0.15
        channel p $j1 [expr {$j1 + 0.13}] 0.15
        region n [expr {$j1 + 0.13}] $j2 0.15 0.15 {}
        region p [expr {$j1 + 0.13}] $j2 0.15 0.15 {}
        channel n $j2 [expr {$j2 + 0.13}] 0.15
        channel p $j2 [expr {$j2 + 0.13}] 0.15
        region n [expr {$j2 + 0.13}] $j3 0.15 0.8 [list [list $rn $yv1]]
        region p [expr {$j2 + 0.13}] $j3 0.15 0.15 [list [list $rp $yv1]]
        channel n $j3 [expr {$j3 + 0.13}] 0.8
        channel p $j3 [expr {$j3 + 0.13}] 0.15
        region n [expr {$j3 + 0.13}] $j4 0.8 0.5 {}
        region p [expr {$j3 + 0.13}] $j4 0.15 0.45 [list [list $e $ymb]]
        channel n $j4 [expr {$j4 + 0.13}] 0.5
        channel p $j4 [expr {$j4 + 0.13}] 0.45
        region n [expr {$j4 + 0.13}] $top_n 0.5 0 [list [list $a $ymn]]
        region p [expr {$j4 + 0.13}] $butt 0.45 0 [list [list $rp $yvd]]
        tie p $butt [expr {$butt + 0.35}] [expr {$butt + 0.17}] 0.45
        tie n $psd [expr {$psd + 0.35}] [expr {$psd + 0.15}] 0.65

        # master gates: TMN on L (ckb), TMP jogs up to NMK1 (CK), PMK1 on R (ckb)
        set jog 1.87
        rect poly 0.20 $j [expr {$jog - 0.18}] [expr {$j + 0.13}]
        rect poly $jog $j 3.16 [expr {$j + 0.13}]
        rect poly $jog $j [expr {$jog + 0.13}] [expr {$j1 + 0.13}]
        rect poly 0.40 $j1 [expr {$jog + 0.13}] [expr {$j1 + 0.13}]
        rect poly [expr {$jog + 0.31}] $j1 3.40 [expr {$j1 + 0.13}]
        tap $lx [expr {$j + 0.065}]
        tap $rx [expr {$j1 + 0.065}]
        tap 1.85 $ck_pad
        rect poly 0.40 $j2 3.16 [expr {$j2 + 0.13}]
        tap $a [expr {$j2 - 0.02}] -0.02
        tap 2.46 [expr {$j2 + 0.065}]
        rect poly 0.40 $j3 3.16 [expr {$j3 + 0.13}]
        tap $d [expr {$j3 - 0.025}]
        rect poly 0.40 $j4 3.16 [expr {$j4 + 0.13}]
        tap $b [expr {$j4 + 0.15}] 0

        # ckb crossing from L to R through the break, joined to the inverter output above
        rect poly 0.20 [expr {$x1 - 0.065}] 3.40 [expr {$x1 + 0.065}]
        foreach x [list $lx $a $e $rx] {
            tap $x $x1
        }

        # CLOCK AND CLEAR INVERTERS
        region n [expr {$x1 + 0.22}] $ci 0 0.8 [list [list $a $yck]]
        region p [expr {$x1 + 0.22}] $ci 0 0.45 [list [list $e $yck]]
        channel n $ci [expr {$ci + 0.13}] 0.8
        channel p $ci [expr {$ci + 0.13}] 0.45
        region n [expr {$ci + 0.13}] $ri 0.8 0.15 [list [list $rn $yv2]]
        region p [expr {$ci + 0.13}] $ri 0.45 0.15 [list [list $rp $yv2]]
        channel n $ri [expr {$ri + 0.13}] 0.15
        channel p $ri [expr {$ri + 0.13}] 0.15
        region n [expr {$ri + 0.13}] [expr {$yrb + 0.15}] 0.15 0 [list [list $a $yrb]]
        region p [expr {$ri + 0.13}] [expr {$yrb + 0.15}] 0.15 0 [list [list $e $yrb]]
        rect poly 0.40 $ci 3.16 [expr {$ci + 0.13}]
        tap $c [expr {$ci - 0.02}]
        rect poly 0.40 $ri 3.16 [expr {$ri + 0.13}]
        tap $d [expr {$ri - 0.025}] -0.05

        # rbb crossing, jogged up into the reset row of the slave keeper
        rect poly 0.94 [expr {$x2 - 0.065}] 2.63 [expr {$x2 + 0.065}]
        tap $a $x2
        tap $e $x2
        rect poly 1.935 $x2 2.065 [expr {$rr + 0.13}]

        # SLAVE
        # sk1', NSK3/PSK3, supply, NSK2/PSK2, sk1, NSK1/PSK1, s, NSI2/PSI2, si, NSI1/PSI1
        region n [expr {$x2 + 0.22}] $rr 0 0.15 [list [list $a $ysk1p]]
        region p [expr {$x2 + 0.22}] $rr 0 0.15 [list [list $rp $ysk1p]]
        channel n $rr [expr {$rr + 0.13}] 0.15
        channel p $rr [expr {$rr + 0.13}] 0.15
        region n [expr {$rr + 0.13}] $rs 0.15 0.15 [list [list $rn $yv3]]
        region p [expr {$rr + 0.13}] $rs 0.15 0.15 {}
        channel n $rs [expr {$rs + 0.13}] 0.15
        channel p $rs [expr {$rs + 0.13}] 0.15
        region n [expr {$rs + 0.13}] $k 0.15 0.15 [list [list $a $ysk1]]
        region p [expr {$rs + 0.13}] $k 0.15 0.15 {}
        channel n $k [expr {$k + 0.13}] 0.15
        channel p $k [expr {$k + 0.13}] 0.15
        region n [expr {$k + 0.13}] $k1 0.15 0.5 [list [list $a $ys]]
        region p [expr {$k + 0.13}] $k1 0.15 0.8 [list [list 2.33 $ys]]
        channel n $k1 [expr {$k1 + 0.13}] 0.5
        channel p $k1 [expr {$k1 + 0.13}] 0.8
        region n [expr {$k1 + 0.13}] $rm 0.5 0.5 {}
        region p [expr {$k1 + 0.13}] $rm 0.8 0.6 {}
        channel n $rm [expr {$rm + 0.13}] 0.5
        channel p $rm [expr {$rm + 0.13}] 0.6
        region n [expr {$rm + 0.13}] $o1 0.5 0.4 [list [list $rn $yv4]]
        region p [expr {$rm + 0.13}] $o1 0.6 0.6 [list [list $rp $yv4]]

        # slave gates: NSK1 on L (ckb), PSK1 jogs up to NSI2 (CK), PSI2 on R (ckb)
        rect poly 0.40 $rr 3.16 [expr {$rr + 0.13}]
        rect poly 0.40 $rs 3.16 [expr {$rs + 0.13}]
        tap 1.85 [expr {$rs + 0.065}]
        set jog 1.50
        rect poly 0.20 $k [expr {$jog - 0.18}] [expr {$k + 0.13}]
        rect poly $jog $k 3.16 [expr {$k + 0.13}]
        rect poly $jog $k [expr {$jog + 0.13}] [expr {$k1 + 0.13}]
        rect poly 0.40 $k1 [expr {$jog + 0.13}] [expr {$k1 + 0.13}]
        rect poly [expr {$jog + 0.31}] $k1 3.40 [expr {$k1 + 0.13}]
        tap $lx [expr {$k + 0.065}]
        tap $e [expr {$k - 0.10}]
        tap $rx [expr {$k1 - 0.05}]
        rect poly 0.40 $rm 3.16 [expr {$rm + 0.13}]
        tap $b [expr {$rm + 0.065}]

        # OUTPUTS
        # NSF/PSF, sb, jog tap, Q, NQ/PQ, supply, NQB/PQB, QB
        channel n $o1 [expr {$o1 + 0.13}] 0.4
        channel p $o1 [expr {$o1 + 0.13}] 0.6
        region n [expr {$o1 + 0.13}] [expr {$ysb + 0.15}] 0.4 0 [list [list $a $ysb]]
        region p [expr {$o1 + 0.13}] [expr {$ysb + 0.15}] 0.6 0 [list [list 2.43 $ysb]]
        rect poly 0.20 $o1 3.16 [expr {$o1 + 0.13}]
        tap $lx [expr {$o1 + 0.065}]
        tap $b [expr {$o1 - 0.045}]
        tap 2.16 [expr {$o1 - 0.07}]

        tap 2.0 [expr {$ysb + 0.11}]
        rect poly 1.935 [expr {$ysb + 0.11}] 2.065 [expr {$o2 + 0.13}]

        region n [expr {$yq - 0.15}] $o2 0 0.4 [list [list $a $yq]]
        region p [expr {$yq - 0.15}] $o2 0 0.6 [list [list $e $yq]]
        channel n $o2 [expr {$o2 + 0.13}] 0.4
        channel p $o2 [expr {$o2 + 0.13}] 0.6
        region n [expr {$o2 + 0.13}] $o3 0.4 0.4 [list [list $rn $yv5]]
        region p [expr {$o2 + 0.13}] $o3 0.6 0.6 [list [list $rp $yv5]]
        channel n $o3 [expr {$o3 + 0.13}] 0.4
        channel p $o3 [expr {$o3 + 0.13}] 0.6
        region n [expr {$o3 + 0.13}] [expr {$yqb + 0.15}] 0.4 0 [list [list $a $yqb]]
        region p [expr {$o3 + 0.13}] [expr {$yqb + 0.15}] 0.6 0 [list [list $e $yqb]]
        rect poly 0.40 $o2 3.16 [expr {$o2 + 0.13}]
        rect poly 0.20 $o3 3.16 [expr {$o3 + 0.13}]
        tap $lx [expr {$o3 + 0.065}]

        # METAL1
        # outer tracks: ckb on L and R up to the slave, s on L over the outputs, each at the tile
        # edge and widened only to cover its contacts
        rect m1 0.20 [expr {$j - 0.065}] 0.36 [expr {$k + 0.195}]
        rect m1 3.20 [expr {$j1 - 0.065}] 3.36 [expr {$k1 + 0.08}]
        rect m1 0.20 [expr {$o1 - 0.065}] 0.36 [expr {$o3 + 0.195}]
        foreach {x y} [list $lx [expr {$j + 0.065}] $rx [expr {$j1 + 0.065}] $lx $x1 $rx $x1 \
                           $lx [expr {$k + 0.065}] $rx [expr {$k1 - 0.05}] \
                           $lx [expr {$o1 + 0.065}] $lx [expr {$o3 + 0.065}]] {
            rect m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
        }
        # m: strap, then up on b to its gate
        rect m1 [expr {$a - 0.08}] [expr {$ym - 0.13}] [expr {$e + 0.08}] [expr {$ym + 0.13}]
        line $b [expr {$ym - 0.13}] [expr {$j4 + 0.28}]
        # mb: both drains down to their gate row on a and e, then up on b to the slave
        line $a [expr {$j2 - 0.15}] [expr {$ymn + 0.32}]
        rect m1 [expr {$a - 0.08}] [expr {$ymn + 0.16}] [expr {$b + 0.08}] [expr {$ymn + 0.32}]
        line $b [expr {$ymn + 0.16}] [expr {$rm + 0.195}]
        line $e [expr {$j2 - 0.065}] [expr {$ymb + 0.13}]
        rect m1 2.38 [expr {$j2 - 0.065}] [expr {$e + 0.08}] [expr {$j2 + 0.195}]
        # CK: the master pin and the clock inverter on c, then over d to the slave jog on e
        line $c [expr {$ck_pad - 0.08}] [expr {$yrb + 0.10}]
        rect m1 [expr {$c - 0.08}] [expr {$yrb - 0.06}] [expr {$d + 0.08}] [expr {$yrb + 0.10}]
        line $d [expr {$yrb - 0.06}] [expr {$ysk1p + 0.03}]
        rect m1 [expr {$d - 0.08}] [expr {$ysk1p - 0.13}] [expr {$e + 0.08}] [expr {$ysk1p + 0.03}]
        line $e [expr {$ysk1p - 0.13}] [expr {$k + 0.03}]
        rect m1 {*}[lrange [dict get $pins CK] 1 end]
        # RB from the master NAND to the clear inverter on d
        line $d [expr {$j3 - 0.155}] [expr {$ri + 0.105}]
        # ckb and rbb from their contacts to the crossings
        foreach x [list $a $e] {
            line $x [expr {$x1 - 0.13}] [expr {$yck + 0.13}]
            line $x [expr {$yrb - 0.13}] [expr {$x2 + 0.13}]
        }
        # s from both drains to the NSF/PSF row, the PMOS side clear of the rail
        line $a [expr {$ys - 0.13}] [expr {$o1 + 0.035}]
        rect m1 [expr {$a - 0.08}] [expr {$o1 - 0.125}] [expr {$b + 0.08}] [expr {$o1 + 0.035}]
        line $b [expr {$o1 - 0.175}] [expr {$o1 + 0.085}]
        line 2.33 [expr {$ys - 0.13}] [expr {$o1 + 0.06}]
        rect m1 2.08 [expr {$o1 - 0.20}] 2.41 [expr {$o1 + 0.06}]
        # sb: a strap over both drains with the NQ/PQ jog on it, then down to the keeper, 0.23
        # from mb until it passes between the s taps on c
        line $a [expr {$ysb - 0.13}] [expr {$ysb + 0.13}]
        rect m1 [expr {$a - 0.08}] [expr {$ysb - 0.08}] [expr {$e + 0.08}] [expr {$ysb + 0.08}]
        rect m1 1.92 [expr {$ysb - 0.08}] 2.08 [expr {$ysb + 0.24}]
        line 1.85 [expr {$rs - 0.065}] [expr {$o1 - 0.38}]
        line $c [expr {$o1 - 0.54}] [expr {$ysb + 0.08}]
        # sk1 links the keeper nodes above NSK2 and below NSK3
        line $a [expr {$ysk1p - 0.13}] [expr {$ysk1 + 0.13}]
        # straps and pin pads
        foreach net {D Q QB RB} {
            rect m1 {*}[lrange [dict get $pins $net] 1 end]
        }
    }
}
