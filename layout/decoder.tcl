source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]
source [file join [file dirname [file normalize [info script]]] gates.tcl]

namespace eval decoder {
    variable width [expr {5 * $floorplan::pitch}]  ;# five pitches: the gate tiles need the fifth
    variable column_y [expr {[floorplan::column_y] - [floorplan::decoder_y]}]
    variable height [expr {$column_y + $floorplan::column_height}]
    variable pitch 1.63                 ;# bitcell row
    variable rows 16
    variable array_y [expr {$column_y + 22.50}]    ;# first bitcell edge, 0.70 above the array base

    # Word line row, x of its columns. The NMOS strip holds the clamp, the driver and the NAND3
    # stack (VSS | clamp | WL | driver | VSS | C | B | A | Y) with a substrate tie butted to its
    # left end, the PMOS strip the three NAND3 devices and the driver's two fingers
    # (Y | A | VDDP | B | Y | C | VDDP | g | WL | g | VDDP).
    variable tie {10.42 10.80}
    variable nstrip {10.80 11.15 11.42 13.36}   ;# source pad, clamp neck, main strip
    variable pstrip {13.98 16.86}
    variable step 15.54                 ;# the PMOS strip widens here to the driver's 0.8 um
    variable well {13.67 17.17}
    variable ncuts {tie 10.60 vss0 11.00 wl 11.57 vss 12.08 y 13.21}
    variable ngates {clamp 11.285 drv 11.825 c 12.335 b 12.645 a 12.955}
    variable pcuts {y0 14.13 vddp1 14.64 y2 15.15 vddp3 15.66 wl 16.17 vddp5 16.71}
    variable pgates {a 14.385 b 14.895 c 15.405 g1 15.915 g2 16.425}
    variable tie_line 10.80             ;# Metal2 VSS line of the ties and clamp sources
    variable wlg_x 17.17                ;# WLG drops from Metal4 right of the strips
    variable vddp_rail {12.84 16.81}    ;# Metal3 VDDP on the bitcell edges, from the pitch 3 strap

    # Row heights, from the row's bitcell edge (VDDA side in the array) toward its VSS edge
    variable ndiff_y {0.56 1.16}
    variable neck_y {0.785 0.935}
    variable pnand_y {0.66 1.06}
    variable pdrv_y {0.56 1.36}
    variable cut_y 0.86
    variable y_wire {0.26 0.42}         ;# row_b under the strips
    variable pad_y 0.34                 ;# driver gate contacts on row_b
    variable c_y 1.39                   ;# C input track and its gate contacts
    variable wl_y {0.55 0.85}

    # Predecode bus on Metal2, x centres
    variable bus {pa0 7.445 pa1 7.865 pa2 8.285 pa3 8.705 pb0 9.125 pb1 9.545 pb2 9.965
                  pb3 10.385}
    variable drawn                      ;# Metal2 and Metal3 shapes, for the supply jumpers
    array set drawn {m2 {} m3 {}}
}

# PRIMITIVES

proc decoder::r {layer x1 y1 x2 y2} {
    variable drawn
    foreach v {x1 y1 x2 y2} {
        set $v [expr {floor([set $v] / 0.005 + 0.5) * 0.005}]
    }
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    if {$layer in {m2 m3}} {
        lappend drawn($layer) [list $x1 $y1 $x2 $y2]
    }
}

# Via centres sit on the 5 nm grid, so that their cuts land on the output grid
proc decoder::snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc decoder::cut {layer x y} {
    r $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc decoder::via {layer x y} {
    set x [snap $x]
    set y [snap $y]
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 from a small contact onto a vertical Metal2 line, with a Metal1 pad of the minimum area
proc decoder::via1 {x y} {
    set x [snap $x]
    set y [snap $y]
    r m1 [expr {$x - 0.105}] [expr {$y - 0.215}] [expr {$x + 0.105}] [expr {$y + 0.215}]
    via via1 $x $y
}

# Wires are 0.21 um wide, centred on the given line, as wide as the via pads across them.
proc decoder::hwire {layer y x1 x2} {
    r $layer [expr {min($x1, $x2) - 0.105}] [expr {$y - 0.105}] [expr {max($x1, $x2) + 0.105}] \
        [expr {$y + 0.105}]
}

proc decoder::vwire {layer x y1 y2} {
    r $layer [expr {$x - 0.105}] [expr {min($y1, $y2) - 0.105}] [expr {$x + 0.105}] \
        [expr {max($y1, $y2) + 0.105}]
}

# Via1 and Via2 on one spot, from a Metal1 pin up to Metal3, with a Metal2 pad of the minimum
# area
proc decoder::up2 {x y} {
    set x [snap $x]
    set y [snap $y]
    r m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    r m3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    via via1 $x $y
    via via2 $x $y
}

# Via1 from a Metal1 pin onto a Metal2 wire, its pad along the wire (v or h). The pins and
# rails enclose the cut themselves.
proc decoder::v1 {x y {dir v}} {
    set x [snap $x]
    set y [snap $y]
    if {$dir eq "v"} {
        r m2 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        r m2 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    via via1 $x $y
}

# Via2 between a Metal2 and a Metal3 wire
proc decoder::v2 {x y} {
    set x [snap $x]
    set y [snap $y]
    r m2 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    r m3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    via via2 $x $y
}

# Via3 between a Metal3 and a Metal4 wire
proc decoder::v3 {x y} {
    set x [snap $x]
    set y [snap $y]
    if {$x < 0.4} {
        # upright pad, clear of the strip's left edge
        r m3 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    } else {
        r m3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
    r m4 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]
    via via3 $x $y
}

# Via1 to Via3 on one spot, from a Metal1 pin up to Metal4
proc decoder::up3 {x y} {
    up2 $x $y
    r m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    v3 $x $y
}

# Via1 and Via2 with a Metal2 pad stretched along x, for a pin with neighbours above and below
proc decoder::up2h {x y} {
    set x [snap $x]
    set y [snap $y]
    r m2 [expr {$x - 0.30}] [expr {$y - 0.12}] [expr {$x + 0.30}] [expr {$y + 0.12}]
    r m3 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    via via1 $x $y
    via via2 $x $y
}

# ROW GEOMETRY
# Rows 2k and 2k+1 mirror about their shared VSS edge as the bitcells do, so every row is drawn
# in its own frame: y from its bitcell edge toward the VSS edge.

proc decoder::edge {row} {
    return [edge_y [expr {$row / 2}]]
}

# Bitcell edge k, between row pairs k - 1 and k
proc decoder::edge_y {k} {
    variable array_y
    variable pitch
    return [expr {$array_y + 2 * $pitch * $k}]
}

proc decoder::abs_y {row y} {
    variable pitch
    set e [edge $row]
    if {$row % 2 == 0} {
        return [expr {$e + $y}]
    }
    return [expr {$e + 2 * $pitch - $y}]
}

proc decoder::rr {row layer x1 y1 x2 y2} {
    set a [abs_y $row $y1]
    set b [abs_y $row $y2]
    r $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

proc decoder::rcut {row layer x y} {
    rr $row $layer [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc decoder::rvia1 {row x y} {
    via1 $x [abs_y $row $y]
}

# Metal1 up to Metal4 on one spot, with pads of the minimum area
proc decoder::stack {x y} {
    r m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    foreach layer {m2 m3} {
        r $layer [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    }
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
}

# WORD LINE ROW
proc decoder::row {row} {
    variable tie
    variable nstrip
    variable pstrip
    variable step
    variable ncuts
    variable ngates
    variable pcuts
    variable pgates
    variable tie_line
    variable ndiff_y
    variable neck_y
    variable pnand_y
    variable pdrv_y
    variable cut_y
    variable y_wire
    variable pad_y
    variable c_y
    variable wl_y
    variable width
    variable pitch
    lassign $y_wire w1 w2
    lassign $wl_y l1 l2
    lassign $ndiff_y n1 n2
    set wl_mid [expr {($l1 + $l2) / 2}]

    # NMOS strip with the clamp's source pad and neck at its left end, and the tie
    lassign $nstrip s1 s2 s3 s4
    rr $row psd [lindex $tie 0] $n1 [lindex $tie 1] $n2
    rr $row ndiff $s1 [expr {$cut_y - 0.15}] $s2 [expr {$cut_y + 0.15}]
    rr $row ndiff $s2 [lindex $neck_y 0] $s3 [lindex $neck_y 1]
    rr $row ndiff $s3 $n1 $s4 $n2
    rcut $row psc [dict get $ncuts tie] $cut_y
    foreach net {vss0 wl vss y} {
        rcut $row ndc [dict get $ncuts $net] $cut_y
    }
    set g [dict get $ngates drv]
    rr $row poly [expr {$g - 0.065}] [expr {$pad_y - 0.15}] [expr {$g + 0.065}] [expr {$n2 + 0.18}]
    rr $row poly [expr {$g - 0.15}] [expr {$pad_y - 0.15}] [expr {$g + 0.15}] [expr {$pad_y + 0.15}]
    rcut $row pc $g $pad_y
    # C reaches its contact over the strip; the pad sits left of the B line
    set g [dict get $ngates c]
    rr $row poly [expr {$g - 0.065}] [expr {$n1 - 0.18}] [expr {$g + 0.065}] [expr {$c_y + 0.15}]
    rr $row poly [expr {$g - 0.235}] [expr {$c_y - 0.15}] [expr {$g + 0.065}] [expr {$c_y + 0.15}]
    rcut $row pc [expr {$g - 0.085}] $c_y

    # PMOS strip, NAND3 part then the wider driver part
    lassign $pstrip p1 p2
    rr $row pdiff $p1 [lindex $pnand_y 0] $step [lindex $pnand_y 1]
    rr $row pdiff $step [lindex $pdrv_y 0] $p2 [lindex $pdrv_y 1]
    foreach net {y0 vddp1 y2 vddp3} {
        rcut $row pdc [dict get $pcuts $net] $cut_y
    }
    foreach net {wl vddp5} {
        rcut $row pdc [dict get $pcuts $net] 0.78
        rcut $row pdc [dict get $pcuts $net] 1.12
    }
    set g [dict get $pgates c]
    rr $row poly [expr {$g - 0.065}] [expr {[lindex $pnand_y 0] - 0.18}] [expr {$g + 0.065}] \
        [expr {$c_y + 0.15}]
    rr $row poly [expr {$g - 0.235}] [expr {$c_y - 0.15}] [expr {$g + 0.065}] [expr {$c_y + 0.15}]
    rcut $row pc [expr {$g - 0.085}] $c_y
    foreach name {g1 g2} {
        set g [dict get $pgates $name]
        rr $row poly [expr {$g - 0.065}] [expr {$pad_y - 0.15}] [expr {$g + 0.065}] \
            [expr {[lindex $pdrv_y 1] + 0.18}]
        rr $row poly [expr {$g - 0.15}] [expr {$pad_y - 0.15}] [expr {$g + 0.15}] \
            [expr {$pad_y + 0.15}]
        rcut $row pc $g $pad_y
    }

    # row_b under both strips, up into the NAND3 drains
    rr $row m1 [expr {[dict get $ngates drv] - 0.13}] $w1 [expr {[dict get $pgates g2] + 0.13}] $w2
    foreach x [list [dict get $ncuts y] [dict get $pcuts y0] [dict get $pcuts y2]] {
        rr $row m1 [expr {$x - 0.08}] $w1 [expr {$x + 0.08}] [expr {$cut_y + 0.13}]
    }

    # Supply drains onto the Metal2 lines
    rr $row m1 [expr {[dict get $ncuts tie] - 0.13}] [expr {$cut_y - 0.08}] \
        [expr {[dict get $ncuts vss0] + 0.13}] [expr {$cut_y + 0.08}]
    rvia1 $row $tie_line $cut_y
    rvia1 $row [dict get $ncuts vss] $cut_y
    foreach net {vddp1 vddp3} {
        rvia1 $row [dict get $pcuts $net] $cut_y
    }
    set x [dict get $pcuts vddp5]
    rr $row m1 [expr {$x - 0.105}] 0.65 [expr {$x + 0.105}] $pitch
    rvia1 $row $x 0.95

    # WL: both drains up to the Metal3 line, which runs out to the array
    set x [dict get $ncuts wl]
    rvia1 $row $x $cut_y
    rr $row m2 [expr {$x - 0.15}] 0.46 [expr {$x + 0.15}] 0.96
    v2 $x [abs_y $row $wl_mid]
    set x [dict get $pcuts wl]
    rr $row m1 [expr {$x - 0.105}] 0.65 [expr {$x + 0.105}] 1.25
    rr $row via1 [expr {$x - 0.1}] 0.85 [expr {$x + 0.1}] 1.05
    rr $row m2 [expr {$x - 0.15}] 0.46 [expr {$x + 0.15}] 1.10
    v2 $x [abs_y $row $wl_mid]
    rr $row m3 [expr {[dict get $ncuts wl] - 0.15}] $l1 $width $l2
}

# WORD LINE ARRAY
# Every row's NAND3 takes A (WLG) and B (its pb line) from poly lines that run through the
# rows: A through all sixteen, B through the four rows of its group. They are contacted on the
# bitcell edges between row pairs, WLG on the even edges and pb on the odd ones, so each row
# needs a contact of its own for C only. The clamp gates are one poly line as well.

proc decoder::bus_x {net} {
    variable bus
    return [dict get $bus $net]
}

# bottoms: the y where each bus line starts, as a dict
proc decoder::rows {bottoms} {
    variable rows
    variable pitch
    variable width
    variable ngates
    variable pgates
    variable ncuts
    variable pcuts
    variable well
    variable c_y
    variable tie_line
    variable wlg_x
    variable vddp_rail
    variable bus
    variable column_y
    set top [edge_y [expr {$rows / 2}]]
    lassign [floorplan::track VSS] s1 s2
    lassign [floorplan::track VDDP] p1 p2
    set vss_strap [expr {3 * $floorplan::pitch + ($s1 + $s2) / 2}]
    set vddp_strap [expr {3 * $floorplan::pitch + ($p1 + $p2) / 2}]

    for {set row 0} {$row < $rows} {incr row} {
        row $row
    }

    # Input lines
    foreach gates [list $ngates $pgates] {
        set g [dict get $gates a]
        r poly [expr {$g - 0.065}] [expr {[edge_y 0] - 0.15}] [expr {$g + 0.065}] [expr {$top - 0.38}]
        set g [dict get $gates b]
        for {set group 0} {$group < $rows / 4} {incr group} {
            r poly [expr {$g - 0.065}] [expr {[edge_y [expr {2 * $group}]] + 0.38}] \
                [expr {$g + 0.065}] [expr {[edge_y [expr {2 * $group + 2}]] - 0.38}]
        }
    }
    # clamp gate line, contacted under row 0
    set g [dict get $ngates clamp]
    set y [expr {[edge_y 0] - 0.55}]
    r poly [expr {$g - 0.065}] [expr {$y - 0.15}] [expr {$g + 0.065}] [expr {$top - 0.40}]
    r poly [expr {$g - 0.15}] [expr {$y - 0.15}] [expr {$g + 0.15}] [expr {$y + 0.15}]
    cut pc $g $y
    r m1 [expr {$g - 0.45}] [expr {$y - 0.105}] [expr {$g + 0.13}] [expr {$y + 0.105}]

    # Edge contacts. The NMOS B contact sits left of its line, clear of the A line beside it.
    for {set k 0} {$k < $rows / 2} {incr k} {
        set y [edge_y $k]
        if {$k % 2 == 0} {
            set n [dict get $ngates a]
            set p [dict get $pgates a]
            set nc $n
            r poly [expr {$n - 0.15}] [expr {$y - 0.15}] [expr {$n + 0.15}] [expr {$y + 0.15}]
            stack $wlg_x $y
            set start [expr {$n - 0.13}]
            set end [expr {$wlg_x + 0.145}]
        } else {
            set n [dict get $ngates b]
            set p [dict get $pgates b]
            set nc [expr {$n - 0.1}]
            r poly [expr {$n - 0.25}] [expr {$y - 0.15}] [expr {$n + 0.05}] [expr {$y + 0.15}]
            set x [bus_x pb[expr {($k - 1) / 2}]]
            r m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
            via via1 $x $y
            set start [expr {$x - 0.145}]
            set end [expr {$p + 0.13}]
        }
        r poly [expr {$p - 0.15}] [expr {$y - 0.15}] [expr {$p + 0.15}] [expr {$y + 0.15}]
        cut pc $nc $y
        cut pc $p $y
        r m1 $start [expr {$y - 0.08}] $end [expr {$y + 0.08}]
    }

    # C of each row from its pa line
    for {set row 0} {$row < $rows} {incr row} {
        set x [bus_x pa[expr {$row % 4}]]
        set y [abs_y $row $c_y]
        r m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        via via1 $x $y
        r m1 [expr {$x - 0.145}] [expr {$y - 0.08}] [expr {[dict get $pgates c] + 0.045}] \
            [expr {$y + 0.08}]
    }

    # Bus lines, from their predecoder outputs over all their contacts
    foreach {net x} $bus {
        set i [string index $net end]
        switch -glob $net {
            pb* { set ends [list [edge_y [expr {2 * $i + 1}]]] }
            pa* { set ends [list [abs_y $i $c_y] [abs_y [expr {$rows - 4 + $i}] $c_y]] }
        }
        lappend ends [dict get $bottoms $net]
        r m2 [expr {$x - 0.105}] [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] \
            [expr {$x + 0.105}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
    }

    # NWell, with a tie under row 0 and one over row 15
    lassign $well w1 w2
    set x [dict get $pcuts vddp1]
    set low [expr {[edge_y 0] - 0.55}]
    set high $top
    r nwell $w1 [expr {$low - 0.39}] $w2 [expr {$high + 0.39}]
    foreach y [list $low $high] {
        r nsd [expr {$x - 0.21}] [expr {$y - 0.15}] [expr {$x + 0.21}] [expr {$y + 0.15}]
        cut nsc $x $y
    }
    via1 $x $low
    r m1 [expr {$x - 0.19}] [expr {$high - 0.08}] [expr {$x + 0.19}] [expr {$high + 0.185}]
    via via1 $x [expr {$high + 0.08}]

    # Supply lines on Metal2
    set end [expr {[abs_y [expr {$rows - 1}] 0.86] + 0.3}]
    foreach x [list $tie_line [dict get $ncuts vss]] {
        r m2 [expr {$x - 0.1}] [expr {[abs_y 0 0.86] - 0.3}] [expr {$x + 0.1}] $end
    }
    foreach net {vddp1 vddp3 vddp5} {
        set x [dict get $pcuts $net]
        set y [expr {$net eq "vddp1" ? $low - 0.3 : [edge_y 0] - 0.15}]
        r m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$top + 0.25}]
    }

    # Metal3 rails on the row edges: VDDP on the bitcell edges, left of the WLG drops, and VSS
    # on the shared edges, where they meet the array's VSS stripes. Metal4 straps tie them to
    # the control block's.
    for {set k 0} {$k <= $rows / 2} {incr k} {
        set y [edge_y $k]
        r m3 [lindex $vddp_rail 0] [expr {$y - 0.25}] [lindex $vddp_rail 1] [expr {$y + 0.25}]
        foreach net {vddp1 vddp3 vddp5} {
            via via2 [dict get $pcuts $net] $y
        }
        via via3 $vddp_strap $y
        if {$k < $rows / 2} {
            set y [expr {$y + $pitch}]
            r m3 [expr {$tie_line - 0.15}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
            via via2 $tie_line $y
            via via2 [dict get $ncuts vss] $y
            via via3 $vss_strap $y
        }
    }

    # WLG on Metal4, from its turn over the PRE_B stripe
    r m4 [expr {$wlg_x - 0.1}] [expr {$column_y + 20.10}] [expr {$wlg_x + 0.1}] \
        [expr {[edge_y [expr {$rows / 2 - 2}]] + 0.24}]
}

# LINE DRIVERS
# Wide inverters in the gates' tile style, so they stack with the gate tiles: NMOS left, PMOS
# right in the NWell, rails over the source contacts, poly fingers across both halves joined by
# a bar in the middle. Each device is split into fingers narrow enough for its half.

proc decoder::driver {wn wp fingers} {
    set name [format decoder_drv_%d_%d_%d [expr {round($wn * 1000)}] [expr {round($wp * 1000)}] \
                  $fingers]
    if {[info exists gates::made($name)]} {
        return $name
    }
    set fn [expr {$wn / $fingers}]
    set fp [expr {$wp / $fingers}]
    set rn [dict get $gates::column n]
    set rp [dict get $gates::column p]
    set in [dict get $gates::inner n]
    set ip [dict get $gates::inner p]
    set l 0.13

    # Rows from the bottom: tie, source, then a drain or source above every finger
    set tie_y 0.24
    set butt [expr {$tie_y + 0.35}]
    set reach_s(n) [gates::reach n $fn $rn 0.65]
    set reach_s(p) [gates::reach p $fp $rp]
    set reach_d(n) [gates::reach n $fn $in]
    set reach_d(p) [gates::reach p $fp $ip]
    set gap_s [expr {max([gates::gap $fn $reach_s(n)], [gates::gap $fp $reach_s(p)])}]
    set gap_d [expr {max([gates::gap $fn $reach_d(n)], [gates::gap $fp $reach_d(p)])}]
    set cy [expr {$butt + 0.17}]
    set regions [list [list s $butt $cy]]
    set gates {}
    set gb [expr {max($butt + 0.30, $cy + 0.08 + $gap_s)}]
    for {set f 0} {$f < $fingers} {incr f} {
        set gt [expr {$gb + $l}]
        lappend gates [list $gb $gt]
        set kind [expr {$f % 2 == 0 ? "d" : "s"}]
        set gap [expr {$kind eq "d" ? $gap_d : $gap_s}]
        set cy [expr {$gt + $gap + 0.08}]
        lappend regions [list $kind $gt $cy]
        set gb [expr {$cy + 0.08 + $gap}]
    }
    set top [expr {$cy + 0.15}]
    set height [gates::up [expr {$top + 0.31}]]
    set first [lindex $gates 0 0]
    set drains {}
    foreach region $regions {
        if {[lindex $region 0] eq "d"} {
            lappend drains [lindex $region 2]
        }
    }
    set pins [list A [list m1 1.55 [expr {$first - 0.29}] 1.85 [expr {$first + 0.01}]] \
                  Y [list m1 1.10 [expr {[lindex $drains 0] - 0.13}] 1.36 \
                         [expr {[lindex $drains end] + 0.13}]]]

    gates::tile $name $height $pins {
        foreach side {n p} w [list $fn $fp] {
            gates::tie $side $tie_y $butt [expr {$tie_y + 0.15}] $reach_s($side)
        }
        set below 0
        set count [llength $regions]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $regions $i] kind y1 cy
            if {$i + 1 < $count} {
                set y2 [lindex $gates $i 0]
            } else {
                set y2 $top
            }
            foreach side {n p} w [list $fn $fp] {
                set cx [dict get [expr {$kind eq "s" ? $gates::column : $gates::inner}] $side]
                set above [expr {$i + 1 < $count ? $w : 0}]
                set lo [expr {$i > 0 ? $w : 0}]
                gates::region $side $y1 $y2 $lo $above [list [list $cx $cy]] \
                    [expr {$kind eq "s" ? $reach_s($side) : 0}]
                if {$i + 1 < $count} {
                    gates::channel $side $y2 [lindex $gates $i 1] $w
                }
            }
            if {$kind eq "d"} {
                gates::rect m1 [expr {$in - 0.08}] [expr {$cy - 0.13}] [expr {$ip + 0.08}] \
                    [expr {$cy + 0.13}]
            }
        }
        foreach gate $gates {
            gates::poly {*}$gate $fn $fp
        }
        gates::rect poly 1.55 [lindex $gates 0 0] 1.85 [lindex $gates end 1]
        gates::poly_contact 1.70 [expr {$first - 0.07}]
        dict for {net shape} $pins {
            gates::rect {*}$shape
        }
    }
}

# DUMMY LINE LOADS
# The eight access-device loads of the small dummy line: four narrow diffusion columns, each
# crossed by the same two poly lines, with sources, drains and body on VSS. The tile has no
# NWell, so the tiles above and below keep wells of their own.
proc decoder::loads {} {
    set name decoder_loads
    if {[info exists gates::made($name)]} {
        return $name
    }
    set columns {0.53 1.04 1.55 2.06}
    set w 0.19
    set tie_y 0.24
    set bar {0.59 0.91}                 ;# shared VSS foot over the tie
    set rows {0.76 1.34 1.92}           ;# contact rows, VSS
    set gates {{0.98 1.12} {1.56 1.70}}
    set top [expr {[lindex $rows end] + 0.15}]
    set height [gates::up [expr {$top + 0.31}]]
    set pins [list A [list m1 2.32 1.10 2.56 1.58]]

    set caller [cellname list self]
    load $name -force
    # the foot reaches past the last column, so that its pSD overlaps that of a PMOS drain
    # in the tile below by more than the pSD width instead of joining it in a sliver
    gates::rect psd 0.38 $tie_y 2.50 [lindex $bar 0]
    gates::rect ndiff 0.38 [lindex $bar 0] 2.50 [lindex $bar 1]
    foreach x $columns {
        gates::rect psc [expr {$x - 0.08}] 0.31 [expr {$x + 0.08}] 0.47
        set x1 [expr {$x - 0.15}]
        set x2 [expr {$x + 0.15}]
        set n1 [expr {$x - $w / 2}]
        set n2 [expr {$x + $w / 2}]
        # narrow necks through the gates between the contact pads
        gates::rect ndiff $n1 [lindex $bar 1] $n2 [expr {[lindex $rows 1] - 0.15}]
        gates::rect ndiff $x1 [expr {[lindex $rows 1] - 0.15}] $x2 [expr {[lindex $rows 1] + 0.15}]
        gates::rect ndiff $n1 [expr {[lindex $rows 1] + 0.15}] $n2 [expr {[lindex $rows 2] - 0.15}]
        gates::rect ndiff $x1 [expr {[lindex $rows 2] - 0.15}] $x2 $top
        foreach y $rows {
            gates::rect ndc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
        }
    }
    gates::rect m1 0.40 0.26 2.19 [expr {[lindex $rows 0] + 0.08}]
    gates::rect m1 0.40 [expr {[lindex $rows 1] - 0.13}] 2.14 [expr {[lindex $rows 1] + 0.13}]
    gates::rect m1 0.40 [expr {[lindex $rows 2] - 0.08}] 2.19 [expr {[lindex $rows 2] + 0.08}]
    foreach gate $gates {
        gates::rect poly 0.20 [lindex $gate 0] 2.59 [lindex $gate 1]
    }
    gates::rect poly 2.29 [lindex $gates 0 0] 2.59 [lindex $gates 1 1]
    gates::rect pc 2.36 1.26 2.52 1.42
    gates::rect m1 {*}[lrange [dict get $pins A] 1 end]
    foreach {side net} {n VSS p VDD} {
        lassign [dict get $gates::rail $side] x1 x2
        gates::rect m1 $x1 0 $x2 $height
        gates::pin $net m1 $x1 0 $x2 $height
    }
    gates::pin A m1 {*}[lrange [dict get $pins A] 1 end]
    property FIXED_BBOX [list 0 0 $gates::width [format %.3f $height]]
    save $name
    if {$caller ne "" && $caller ne "(UNNAMED)" && $caller ne $name} {
        load $caller
    }
    set gates::made($name) [list $height $pins]
    return $name
}

# CONTROL BLOCK
# Gate tiles in five tile columns, one per pitch, stacked from the bottom. Columns 0 and 1 hold
# the address registers with their predecoders above, beside the rows, column 2 the CE and WE
# registers; column 3 the clock buffer and the WL clock replica over the clamp driver, which
# has a well of its own on VDD; column 4 the CKR driver, the PRE_B control, the write enable
# and the WL gate.

namespace eval decoder {
    variable at                         ;# instance -> {cell x y}
    array set at {}
    variable tile_y 0.9                 ;# VDDP wells keep 0.9 from the header's VDD wells
    variable clamp_y 0.31
}

proc decoder::tile {name cell column y} {
    variable at
    variable drawn
    set x [expr {$column * $floorplan::pitch}]
    set y [expr {round($y * 1000) / 1000.0}]
    draw::place $cell x$name $x $y
    set at($name) [list $cell $x $y]
    # pins on Metal2 keep the supply jumpers away
    foreach {net shape} [gates::pins $cell] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "m2"} {
            lappend drawn(m2) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] \
                                   [expr {$y + $y2}]]
        }
    }
    return [expr {$y + [gates::height $cell]}]
}

# Places a stack of {name cell} bottom up and returns its top
proc decoder::stack_tiles {column y tiles} {
    foreach {name cell} $tiles {
        set y [tile $name $cell $column $y]
    }
    return $y
}

# A pin of a placed tile as {x1 y1 x2 y2}
proc decoder::pin {name net} {
    variable at
    lassign $at($name) cell x y
    lassign [dict get [gates::pins $cell] $net] layer x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc decoder::place_tiles {} {
    variable tile_y
    variable clamp_y
    set delay [gates::inv 0.15 0.2 0.6]
    set small [gates::inv 0.15 0.2]
    set half [gates::inv 0.3 0.45]
    set line [gates::inv 0.4 0.6]
    set dff [gates::dff]
    set nand [gates::nand2 0.4 0.4]
    # Each input's delay pair sits in the rows of the clear chain's 0.6 um gates, with its own
    # gate length (cells/decoder.sp)
    set chain {}
    foreach input {ce we a0 a1 a2 a3} length {0.35 0.4 0.4 0.4 0.4 0.4} {
        set pair [gates::inv 0.15 0.2 $length 0.6]
        dict set chain $input [list ${input}_d1 $pair ${input}_d2 $pair ${input}_reg $dff]
    }
    set tops {}

    # Address registers with their predecoders above, beside the rows
    set y [stack_tiles 0 $tile_y [concat [dict get $chain a0] [dict get $chain a1]]]
    set tiles {}
    foreach i {0 1 2 3} {
        lappend tiles pa${i}n $nand pa${i}i $line
    }
    lappend tops [stack_tiles 0 $y $tiles]
    set y [stack_tiles 1 $tile_y [concat [dict get $chain a2] [dict get $chain a3]]]
    set tiles [list en1 $small en2 $half]
    foreach i {0 1 2 3} {
        lappend tiles pb${i}n $nand pb${i}i $line
    }
    lappend tops [stack_tiles 1 $y $tiles]

    # CE and WE sit 0.5 um higher than their neighbours, so that their inputs cross the
    # address registers' input rows in between.
    set y [stack_tiles 2 [expr {$tile_y + 0.5}] [concat [dict get $chain we] [dict get $chain ce]]]
    lappend tops [stack_tiles 2 $y [list pre [gates::nor2 0.3 0.9]]]

    # Clock, replica and WL clock over the clamp driver
    tile clampdrv $half 3 $clamp_y
    set y [expr {$clamp_y + [gates::height $half] + 1.8}]
    lappend tops [stack_tiles 3 $y [list ck1 [driver 1.0 1.5 2] ck2 [driver 1.6 2.4 4] \
        rc1 $small rc2 $delay rc3 $delay rc4 $delay rcn [gates::nand2 0.3 0.3] rep $dff \
        rnand $nand rinv $line]]

    # CKR driver by its bar, PRE_B control, write enable, WL gate
    lappend tops [stack_tiles 4 $tile_y [list ck3 [driver 2.4 3.6 4] dnand [gates::nand3 0.6 0.4] \
        dwl [gates::inv 0.15 0.4] loads [loads] dd1 $small dd2 $small \
        hold [gates::nor2 0.3 0.9] wnand [gates::nand2 0.6 0.6] wen [driver 1.2 1.8 2] \
        pri $half predrv [driver 1.2 1.8 2] gate [driver 1.6 2.4 4] \
        gnand [gates::nand3 1.2 0.8]]]
    return $tops
}

proc decoder::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Metal1 from the output of one tile to the input pin of the tile stacked on it, straight up
# where they overlap, else up at x (or the output's own x) and across into the pad
proc decoder::link {lower out upper in {x ""}} {
    lassign [pin $lower $out] x1 y1 x2 y2
    lassign [pin $upper $in] a1 b1 a2 b2
    if {$x ne ""} {
        set c [expr {($y1 + $y2) / 2}]
        r m1 [expr {$x - 0.1}] [expr {$c - 0.13}] [expr {$x + 0.1}] $b2
        r m1 [expr {$x - 0.1}] $b1 $a1 $b2
        return
    }
    set left [expr {max($x1, $a1)}]
    set right [expr {min($x2, $a2)}]
    if {$right - $left >= 0.2} {
        set x [expr {($left + $right) / 2}]
        r m1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $b2
        return
    }
    # Driver outputs run up at their own x and turn into the pad
    r m1 $x1 $y1 $x2 $b2
    r m1 $x1 $b1 $a1 $b2
}

# PINS
# Metal4 pieces on the bottom edge at the assembly's pin tracks, each up to its first gate

namespace eval decoder {
    variable pins {CLK 0.20 CE 0.68 WE 2.66 A0 3.80 A1 4.28 A2 6.26 A3 7.40 PRE 7.88 WL_EN 9.86}
}

proc decoder::pin_x {net} {
    variable pins
    return [expr {[dict get $pins $net] + 0.12}]
}

# A Metal4 pin line from the bottom edge up to y, labelled at the edge
proc decoder::pin_line {net y} {
    set x [pin_x $net]
    r m4 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] [expr {$y + 0.145}]
    draw::pin $net m4 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] 0.30
    return $x
}

# Metal4 down onto a tile pin: Via3 on the line, Metal3 across, Via2 and Via1 on the pin
proc decoder::drop {x name net {pad v}} {
    branch $x $name $net $pad
}

proc decoder::pc {name net} {
    return [centre [pin $name $net]]
}

# An L of Metal2 from a pin (Via1) to another pin (Via1), vertical first at x
proc decoder::m2path {x1 y1 x y2 x2} {
    v1 $x1 $y1 [expr {abs($x1 - $x) < 0.01 ? "v" : "h"}]
    hwire m2 $y1 $x1 $x
    vwire m2 $x $y1 $y2
    hwire m2 $y2 $x $x2
    v1 $x2 $y2 [expr {abs($x2 - $x) < 0.01 ? "v" : "h"}]
}

# Metal3 track from a Metal4 line (Via3) to a pin (Via2 and Via1), the Metal2 pad upright or
# flat (h)
proc decoder::branch {x name net {pad v}} {
    lassign [pc $name $net] cx cy
    v3 $x $cy
    hwire m3 $cy $x $cx
    if {$pad eq "h"} {
        up2h $cx $cy
    } else {
        up2 $cx $cy
    }
}

# CONTROL WIRING
# Metal4 lines run on the pitch tracks that the pins leave free, Metal3 crosses the tile
# columns, Metal2 makes the short jogs inside a column. Track x from the pin tracks:
#   column 0: a0_q 0.32, a1_qb 0.80, a1_q 2.78, a0_qb 3.21
#   column 1: a2_q 3.92, a3_q 4.40, a2_qb 6.38, a3_qb 6.81
#   column 2: enable 10.42
#   column 3: clamp 11.12, clock 11.60, pre_b_early 13.58, hold_b 14.01
#   column 4: WEN 14.72, WLG 15.20, PRE_B 17.10

proc decoder::wire_inputs {} {
    # pins to their first gates
    foreach {net name} {A0 a0_d1 A1 a1_d1 A2 a2_d1 A3 a3_d1 WE we_d1 CE ce_d1} {
        pin_line $net [lindex [pc $name A] 1]
        drop [pin_x $net] $name A
    }
    set x [pin_line CLK [lindex [pc ck1 A] 1]]
    drop $x ck1 A h
    set x [pin_line PRE [lindex [pc pre A] 1]]
    drop $x pre A

    # WL_EN to the clamp driver at the bottom and to the wake gate at the top
    set x [pin_x WL_EN]
    set y [expr {[lindex [pc en1 A] 1] - 0.33}]
    pin_line WL_EN $y
    drop $x clampdrv A h
    lassign [pc en1 A] ex ey
    v3 $x $y
    hwire m3 $y $x $ex
    r m2 [expr {$ex - 0.145}] [expr {$y - 0.105}] [expr {$ex + 0.145}] [expr {$ey + 0.145}]
    r m3 [expr {$ex - 0.145}] [expr {$y - 0.105}] [expr {$ex + 0.145}] [expr {$y + 0.105}]
    via via2 $ex $y
    via via1 $ex $ey

    # delay pairs into their flops
    foreach input {ce we a0 a1 a2 a3} {
        link ${input}_d1 Y ${input}_d2 A
        link ${input}_d2 Y ${input}_reg D
    }
    link en1 Y en2 A

    # address flops: RB on VDDP
    foreach input {a0 a1 a2 a3} {
        lassign [pc ${input}_reg RB] x y
        set rail [expr {[lindex [pin ${input}_reg VDD] 0] + 0.11}]
        v1 $x $y
        hwire m2 $y $x $rail
        v1 $rail $y
    }
}

proc decoder::wire_address {} {
    variable bus
    set lines {a0_q 0.32 a0_qb 3.21 a1_q 2.78 a1_qb 0.80 a2_q 3.92 a2_qb 6.38 a3_q 4.40 a3_qb 6.81}

    # predecoder inputs: pa_i = a1 and a0 decoded, pb_i = a3 and a2
    set top {}
    foreach {nand a b} {pa0n a1_qb a0_qb pa1n a1_qb a0_q pa2n a1_q a0_qb pa3n a1_q a0_q
                        pb0n a3_qb a2_qb pb1n a3_qb a2_q pb2n a3_q a2_qb pb3n a3_q a2_q} {
        foreach net [list $a $b] pin {A B} {
            branch [dict get $lines $net] $nand $pin
            set y [lindex [pc $nand $pin] 1]
            if {![dict exists $top $net] || [dict get $top $net] < $y} {
                dict set top $net $y
            }
        }
    }

    # register outputs onto their Metal4 lines
    foreach {name net tap} {a0_reg Q 1.3 a0_reg QB 2.3 a1_reg Q 2.3 a1_reg QB 1.3
                           a2_reg Q 4.9 a2_reg QB 5.9 a3_reg Q 4.9 a3_reg QB 5.9} {
        set line [string index $name 1]
        set signal a${line}_[string tolower [string map {QB qb Q q} $net]]
        set x [dict get $lines $signal]
        set cy [lindex [pc $name $net] 1]
        up2 $tap $cy
        hwire m3 $cy $tap $x
        v3 $x $cy
        vwire m4 $x $cy [dict get $top $signal]
    }

    # predecoder outputs onto the bus lines
    foreach i {0 1 2 3} {
        foreach group {pa pb} {
            set nand $group${i}n
            set inv $group${i}i
            lassign [pin $nand Y] x1
            link $nand Y $inv A [expr {$x1 + 0.19}]
            lassign [pc $inv Y] cx cy
            set x [expr {[lindex [pin $inv Y] 2] - 0.25}]
            set line [dict get $bus $group$i]
            up2 $x $cy
            hwire m3 $cy $x $line
            r m3 [expr {$line - 0.145}] [expr {$cy - 0.105}] [expr {$line + 0.145}] \
                [expr {$cy + 0.105}]
            via via2 $line $cy
        }
    }
}

proc decoder::wire_clock {} {
    # clock_b to both buffers: the second stage is stacked on the first, the CKR stage sits in
    # column 4 and is reached down the column edge
    link ck1 Y ck2 A
    lassign [pc ck1 Y] x y
    lassign [pc ck3 A] ax ay
    set edge [expr {4 * $floorplan::pitch}]
    up2h $x $y
    hwire m3 $y $x $edge
    v2 $edge $y
    vwire m2 $edge $y $ay
    hwire m2 $ay $edge $ax
    v1 $ax $ay

    # clock: a Metal3 track through the lower flops, a Metal4 line up column 3 and a track
    # through the upper flops. The CE and WE flops sit 0.5 higher and take a Metal2 jog.
    set trunk 11.60
    lassign [pin ck2 Y] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set low [lindex [pc a0_reg CK] 1]
    v1 $x [expr {$y1 + 0.13}]
    vwire m2 $x [expr {$y1 + 0.13}] $low
    v2 $x $low
    set high [lindex [pc a1_reg CK] 1]
    foreach {y flops end} [list $low {a0_reg a2_reg we_reg} $x $high {a1_reg a3_reg ce_reg} $trunk] {
        hwire m3 $y [lindex [pc a0_reg CK] 0] $end
        foreach flop $flops {
            lassign [pc $flop CK] cx cy
            if {abs($cy - $y) < 0.01} {
                up2 $cx $cy
            } else {
                v2 $cx $y
                vwire m2 $cx $y $cy
                v1 $cx $cy
            }
        }
        v3 $trunk $y
    }
    lassign [pc rnand A] ax top
    vwire m4 $trunk $low $top
    foreach {name net} {rep CK hold A rnand A} {
        branch $trunk $name $net
    }
    link ck2 Y rc1 A

    # CKR onto its bar
    lassign [pin ck3 Y] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 - 0.13}]
    set stack 16.65
    v1 $x $y
    hwire m2 $y $x $stack
    r m2 [expr {$stack - 0.145}] [expr {$y - 0.105}] [expr {$stack + 0.145}] [expr {$y + 0.105}]
    r m3 [expr {$stack - 0.14}] [expr {$y - 0.26}] [expr {$stack + 0.14}] [expr {$y + 0.26}]
    via via2 $stack $y
    v3 $stack $y
    hwire m4 $y $stack 17.66
}

proc decoder::wire_replica {} {
    # clear pulse: clock, three long stages, the NAND of clear_1 and clear_4
    link rc1 Y rc2 A
    link rc2 Y rc3 A
    link rc3 Y rc4 A
    set right 13.20                     ;# Metal2 lanes over column 3
    set left 12.00
    lassign [pc rc1 Y] x y
    lassign [pc rcn A] ax ay
    m2path $right $y $right $ay $ax
    lassign [pc rc4 Y] x y
    lassign [pc rcn B] bx by
    m2path $left $y $left $by $bx

    # replica flop: D on VDDP, cleared by the pulse, Q into the predecode copy
    lassign [pin rep D] x1 y1 x2 y2
    r m1 $x2 $y1 [lindex [pin rep VDD] 0] $y2
    lassign [pc rcn Y] x y
    lassign [pc rep RB] rx ry
    m2path $right $y $right $ry $rx
    lassign [pc rep Q] x y
    lassign [pc rnand B] bx by
    m2path $right $y $right $by $bx
    link rnand Y rinv A $left

    # wl_clock down the column edge into the WL gate's A pad
    lassign [pc rinv Y] x y
    lassign [pc gnand A] ax ay
    set edge [expr {4 * $floorplan::pitch - 0.20}]
    v1 $right $y
    hwire m2 $y $right $edge
    vwire m2 $edge $y $ay
    hwire m2 $ay $edge $ax
}

proc decoder::wire_gate {} {
    variable column_y
    set wlg 15.20

    # WL gate: wl_clock, ce_q and enable into the NAND3, its output up to the driver
    lassign [pc gnand Y] x y
    lassign [pc gate A] ax ay
    set right 16.70                     ;# Metal2 lane over column 4
    m2path $right $y $right $ay $ax
    lassign [pin gate Y] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {$y2 - 0.13}]
    up2 $x $y
    hwire m3 $y $x $wlg
    v3 $wlg $y
    lassign [pc ce_reg Q] qx qy
    lassign [pc gnand B] bx by
    set y [expr {$by + 0.07}]
    set x [expr {[lindex [pin ce_reg Q] 2] - 0.16}]
    v1 $x $qy
    vwire m2 $x $qy $y
    v2 $x $y
    hwire m3 $y $x $bx
    v2 $bx $y

    # enable from the wake gate to the CE and WE clears and the WL gate
    lassign [pc en2 Y] x y
    set line 10.42
    set up 16.50
    up2 [expr {$x + 0.6}] $y
    hwire m3 $y [expr {$x + 0.6}] $up
    v3 $line $y
    foreach flop {we_reg ce_reg} {
        branch $line $flop RB
    }
    vwire m4 $line [lindex [pc we_reg RB] 1] $y
    lassign [pc gnand C] cx cy
    v2 $up $y
    vwire m2 $up $y $cy
    hwire m2 $cy $up $cx
    v1 $cx $cy h

    # WLG: down column 4 to its bar, up to the rows, into the write and dummy NAND3s. The
    # turn into the bar runs between the WEQB and CKR bars, 0.2 um wide with 0.21 either side.
    r m4 [expr {$wlg - 0.105}] 2.49 17.78 2.69
    r m4 17.54 2.30 17.78 2.69
    set jog [expr {$column_y + 20.20}]
    vwire m4 $wlg 2.60 $jog
    hwire m4 $jog $wlg 17.17
    branch $wlg wnand A
    branch $wlg dnand A h
}

proc decoder::wire_write {} {
    variable column_y
    # we_q to the write NAND, wen_b into the driver, WEN out on its stripe
    lassign [pin we_reg Q] x1 y1 x2 y2
    set qy [expr {($y1 + $y2) / 2}]
    set x 8.50
    set y [expr {$qy + 0.77}]
    set lane 15.50
    v1 $x $qy
    vwire m2 $x $qy $y
    v2 $x $y
    hwire m3 $y $x $lane
    v2 $lane $y
    lassign [pc wnand B] bx by
    vwire m2 $lane $y $by
    hwire m2 $by $lane $bx
    v1 $bx $by h
    link wnand Y wen A 15.55
    stripe_out wen 14.72 [expr {$column_y + 17.18}]

    # WEQB down the column 2 edge and across under the CKR feed to its bar
    lassign [pc we_reg QB] x y
    set x [expr {[lindex [pin we_reg QB] 2] - 0.16}]
    set edge 10.50
    set drop 16.55
    set feed 16.65
    v1 $x $y
    hwire m2 $y $x $edge
    vwire m2 $edge $y 2.75
    v2 $edge 2.75
    hwire m3 2.75 $edge $drop
    v2 $drop 2.75
    vwire m2 $drop 2.75 1.30
    v2 $drop 1.30
    r m3 16.40 1.05 16.79 1.55
    v3 $feed 1.30
    hwire m4 1.30 $feed 17.18
}

# A line driver's output onto its Metal3 stripe at the right edge, through a Metal4 line at x
proc decoder::stripe_out {name x bottom} {
    variable width
    lassign [pc $name Y] cx cy
    up2 $cx $cy
    hwire m3 $cy $cx $x
    v3 $x $cy
    set y [expr {$bottom + 0.15}]
    vwire m4 $x $cy $y
    v3 $x $y
    r m3 [expr {$x - 0.145}] $bottom $width [expr {$bottom + 0.30}]
}

proc decoder::wire_precharge {} {
    variable column_y
    # dummy line: a quarter-scale WL driver into eight access loads
    foreach {pin} {B C} {
        lassign [pc dnand $pin] x y
        set rail [expr {[lindex [pin dnand VDD] 0] + 0.11}]
        v1 $x $y
        hwire m2 $y $x $rail
        v1 $rail $y
    }
    set left 15.56                      ;# Metal2 lanes over column 4
    set right 16.70
    lassign [pc dnand Y] x y
    lassign [pc dwl A] ax ay
    m2path $left $y $left $ay $ax
    lassign [pc dwl Y] x y
    lassign [pc loads A] lx ly
    lassign [pc dd1 A] dx dy
    v1 $right $y
    vwire m2 $right $y $dy
    v1 $lx $ly
    hwire m2 $dy $right $dx
    v1 $dx $dy h
    link dd1 Y dd2 A
    lassign [pc dd2 Y] x y
    lassign [pc hold B] bx by
    m2path $right $y $right $by $bx

    # hold_b up column 3 to the PRE gate, pre_b_early back down to the inverter
    lassign [pin hold Y] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    set x [expr {$x1 + 0.15}]
    set hold_b 14.01
    set early 13.58
    lassign [pc pre B] bx by
    up2 $x $y
    hwire m3 $y $x $hold_b
    v3 $hold_b $y
    vwire m4 $hold_b $y $by
    branch $hold_b pre B
    lassign [pc pre Y] x y
    set x [expr {[lindex [pin pre Y] 2] - 0.16}]
    up2 $x $y
    hwire m3 $y $x $early
    v3 $early $y
    lassign [pc pri A] ax ay
    vwire m4 $early $ay $y
    branch $early pri A
    link pri Y predrv A
    stripe_out predrv 17.10 [expr {$column_y + 19.24}]
}

proc decoder::wire_clamp {} {
    variable array_y
    # VDD from the bottom edge to the clamp driver's rail, the clamp line above it on the same
    # track
    set x 11.12
    set rail [expr {[lindex [pin clampdrv VDD] 0] + 0.11}]
    r m4 [expr {$x - 0.12}] 0 [expr {$x + 0.12}] 0.62
    v3 $x 0.31
    hwire m3 0.31 $x $rail
    r m2 [expr {$rail - 0.145}] 0.205 [expr {$rail + 0.145}] 0.705
    r m3 [expr {$rail - 0.145}] 0.205 [expr {$rail + 0.145}] 0.415
    via via2 $rail 0.31
    via via1 $rail 0.50

    # clamp up to the rows' clamp gate line
    lassign [pin clampdrv Y] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2}]
    up2h 12.90 $y
    hwire m3 $y 12.90 $x
    v3 $x $y
    set top [expr {$array_y - 0.55}]
    vwire m4 $x $y $top
    up3 $x $top
}

# SUPPLIES
# Metal4 VSS and VDDP straps on every pitch's tracks from the bottom edge, where the header's
# stubs meet them. Short Metal3 jumpers tie each strap to the tile rails beside it wherever
# Metal2 and Metal3 are free, and Metal3 lines across the strip join the straps of each net.
# Pitch 4 keeps its tracks free below the CKR bar for the bar feeds and WLG, so its straps
# start above them, and short stubs take the header's feed at the edge.

proc decoder::free {layer x1 y1 x2 y2} {
    variable drawn
    foreach box $drawn($layer) {
        lassign $box a1 b1 a2 b2
        if {$a1 < $x2 + 0.25 && $a2 > $x1 - 0.25 && $b1 < $y2 + 0.25 && $b2 > $y1 - 0.25} {
            return 0
        }
    }
    return 1
}

# A jumper from a strap at sx to the rail at rx, if its Metal2 and Metal3 are free
proc decoder::jumper {sx rx y} {
    set x1 [expr {min($sx, $rx) - 0.145}]
    set x2 [expr {max($sx, $rx) + 0.145}]
    if {![free m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]]} { return 0 }
    if {![free m2 [expr {$rx - 0.11}] [expr {$y - 0.33}] [expr {$rx + 0.11}] [expr {$y + 0.33}]]} {
        return 0
    }
    r m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    r m2 [expr {$rx - 0.11}] [expr {$y - 0.33}] [expr {$rx + 0.11}] [expr {$y + 0.33}]
    via via1 $rx $y
    via via2 $rx $y
    v3 $sx $y
    return 1
}

# Jumpers up a tile column, one in every window of about four microns
proc decoder::jumpers {sx rx y1 y2} {
    set y $y1
    while {$y < $y2} {
        set placed 0
        for {set t $y} {$t < min($y + 4.0, $y2)} {set t [expr {$t + 0.05}]} {
            if {[jumper $sx $rx $t]} {
                set placed 1
                break
            }
        }
        set y [expr {$placed ? $t + 3.0 : $y + 4.0}]
    }
}

# A Metal3 line through straps at xs, at the first free y between y1 and y2
proc decoder::cross {xs y1 y2} {
    set x1 [expr {[lindex $xs 0] - 0.145}]
    set x2 [expr {[lindex $xs end] + 0.145}]
    for {set y $y1} {$y < $y2} {set y [expr {$y + 0.05}]} {
        if {[free m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]]} {
            r m3 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
            foreach x $xs {
                v3 $x $y
            }
            return
        }
    }
    error "no free Metal3 across x $x1 to $x2 between y $y1 and $y2"
}

proc decoder::supplies {tops} {
    variable column_y
    variable tile_y
    set pitch $floorplan::pitch
    lassign [floorplan::track VSS] s1 s2
    lassign [floorplan::track VDDP] p1 p2
    set vss [expr {($s1 + $s2) / 2}]
    set vddp [expr {($p1 + $p2) / 2}]
    set rows_top [expr {[edge_y 8] + 0.30}]
    set ends [list [lindex $tops 0] [lindex $tops 1] 36.85 $rows_top]

    # straps of pitches 0 to 3
    for {set k 0} {$k < 4} {incr k} {
        set x0 [expr {$k * $pitch}]
        r m4 [expr {$x0 + $s1}] 0 [expr {$x0 + $s2}] [lindex $ends $k]
        r m4 [expr {$x0 + $p1}] 0 [expr {$x0 + $p2}] [lindex $ends $k]
    }

    # pitch 4: stubs at the edge, and the straps above the bar feeds
    set x0 [expr {4 * $pitch}]
    r m4 [expr {$x0 + $s1}] 0 [expr {$x0 + $s2}] 2.25
    r m4 [expr {$x0 + $p1}] 0 [expr {$x0 + $p2}] 0.90
    r m4 [expr {$x0 + $s1}] 2.91 [expr {$x0 + $s2}] 36.85
    r m4 [expr {$x0 + $p1}] 3.73 [expr {$x0 + $p2}] 36.85
    # VDDP along the bottom edge through every VDDP strap
    hwire m3 0.73 $vddp [expr {$x0 + $vddp}]
    for {set k 0} {$k <= 4} {incr k} {
        v3 [expr {$k * $pitch + $vddp}] 0.73
    }
    # VSS to the clamp driver and the pitch 4 stub, beside the clamp driver
    set s3 [expr {3 * $pitch + $vss}]
    set s4 [expr {$x0 + $vss}]
    set rail [expr {[lindex [pin clampdrv VSS] 0] + 0.11}]
    hwire m3 2.07 $rail $s4
    r m2 [expr {$rail - 0.145}] 1.80 [expr {$rail + 0.145}] 2.30
    r m3 [expr {$rail - 0.145}] 1.965 [expr {$rail + 0.145}] 2.175
    via via2 $rail 2.07
    via via1 $rail 1.95
    v3 $s3 2.07
    v3 $s4 2.07

    # VSS across every VSS strap, and VDDP once more, where Metal3 is free
    set straps {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend straps [expr {$k * $pitch + $vss}]
    }
    cross $straps 3.0 8.0
    cross $straps 20.0 26.0
    set straps {}
    for {set k 0} {$k <= 4} {incr k} {
        lappend straps [expr {$k * $pitch + $vddp}]
    }
    cross $straps 10.0 16.0
    cross $straps 26.0 32.0

    # jumpers to the tile rails
    set bottoms [list $tile_y $tile_y [expr {$tile_y + 0.5}] 3.9 $tile_y]
    for {set k 0} {$k < 5} {incr k} {
        set x0 [expr {$k * $pitch}]
        set nrail [expr {$x0 + [lindex [dict get $gates::rail n] 0] + 0.11}]
        set prail [expr {$x0 + [lindex [dict get $gates::rail p] 0] + 0.11}]
        set y1 [expr {[lindex $bottoms $k] + 0.5}]
        set y2 [expr {[lindex $tops $k] - 0.4}]
        if {$k == 4} {
            jumpers [expr {$x0 + $vss}] $nrail 3.20 [expr {min($y2, 36.5)}]
            jumpers [expr {$x0 + $vddp}] $prail [expr {$column_y + 0.2}] [expr {min($y2, 36.5)}]
        } else {
            jumpers [expr {$x0 + $vss}] $nrail $y1 [expr {min($y2, [lindex $ends $k] - 0.3)}]
            jumpers [expr {$x0 + $vddp}] $prail $y1 [expr {min($y2, [lindex $ends $k] - 0.3)}]
        }
    }
}

# PORTS AND BARS
proc decoder::ports {} {
    variable width
    variable column_y
    variable rows
    # CKR, WLG and WEQB bars, which the assembly joins to the rows on the right
    r m4 17.54 2.90 17.78 [expr {$column_y - 0.30}]
    draw::pin CKR m4 17.54 2.90 17.78 [expr {$column_y - 0.30}]
    r m4 17.54 0.30 17.78 2.30
    draw::pin WLG m4 17.54 0.30 17.78 2.30
    r m4 17.06 0.30 17.30 2.28
    draw::pin WEQB m4 17.06 0.30 17.30 2.28

    # supplies at the bottom edge
    draw::pin VDD m4 11.00 0 11.24 0.30
    lassign [floorplan::track VSS] x1 x2
    draw::pin VSS m4 $x1 0 $x2 0.30
    lassign [floorplan::track VDDP] x1 x2
    draw::pin VDDP m4 $x1 0 $x2 0.30

    # lines to the array, labelled where they meet its stripes
    for {set row 0} {$row < $rows} {incr row} {
        set y1 [abs_y $row 0.55]
        set y2 [abs_y $row 0.85]
        draw::pin WL$row m3 [expr {$width - 0.30}] [expr {min($y1, $y2)}] $width \
            [expr {max($y1, $y2)}]
    }
    foreach {net y} [list WEN 17.18 PRE_B 19.24] {
        set y [expr {$column_y + $y}]
        draw::pin $net m3 [expr {$width - 0.30}] $y $width [expr {$y + 0.30}]
    }
}

proc decoder::build {} {
    variable width
    variable height
    load decoder -force
    set tops [place_tiles]
    set bottoms {}
    foreach i {0 1 2 3} {
        dict set bottoms pa$i [lindex [pc pa${i}i Y] 1]
        dict set bottoms pb$i [lindex [pc pb${i}i Y] 1]
    }
    rows $bottoms
    wire_inputs
    wire_address
    wire_clock
    wire_replica
    wire_gate
    wire_write
    wire_precharge
    wire_clamp
    supplies $tops
    ports
    property FIXED_BBOX [list 0 0 $width [format %.3f $height]]
    set tops [lmap y $tops {format %.2f $y}]
    puts "decoder: $width x [format %.2f $height] um, tile columns up to $tops"
}

# MAIN

draw::workdir decoder
decoder::build
gds write [file join $draw::root build layout decoder.gds]
quit -noprompt
