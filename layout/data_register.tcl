source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]
source [file join [file dirname [file normalize [info script]]] gates.tcl]

# DATA REGISTER
# The delay pair below the flip-flop tile, D in on Metal4 at the bottom, DQ and DQB out at the
# top, CKR across on Metal3.

namespace eval register {
    variable width 3.6
    variable margin 0.31            ;# NWell to the top and bottom edges
    variable pair_length 0.4       ;# gate length of the delay pair, as in cells/data_register.sp
}

proc register::rect {layer x1 y1 x2 y2} {
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

# Via from metal n to n+1 without pads, centred on x y. The centre is snapped to 5 nm, because
# Magic writes no cut for a via area that its grid has shrunk below 0.2 um.
proc register::cut {layer x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via1 and Via2 stacked on a Metal1 shape, with a Metal2 pad of the minimum area
proc register::up_to_m3 {x y} {
    cut via1 $x $y
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    cut via2 $x $y
}

# Metal3 jumper from x1 to x2 centred on y
proc register::jumper {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] \
        [expr {$y + 0.15}]
}

proc register::draw {} {
    variable width
    variable margin
    variable pair_length
    set dff [gates::dff]
    set pins [gates::pins $dff]
    set tracks [dict create]
    foreach net {D DQ VSS VDDP DQB} {
        dict set tracks $net [floorplan::track $net]
    }
    set a [dict get $gates::track a]
    set c [dict get $gates::track c]
    set e [dict get $gates::track e]
    set rn [dict get $gates::column n]
    set rp [dict get $gates::column p]

    load data_register -force

    # DELAY PAIR
    # data_n at the bottom, XD1 (gate D), supply, XD2 (gate data_n), data_late at the top. The
    # rows keep the pitch of a 0.6 um gate, so a shorter gate leaves longer sources and drains
    # and moves no wire. Both gates are contacted on the centre track, clear of the active.
    set y0 [expr {2 * $margin}]
    set yn [expr {$y0 + 0.15}]
    set g1 [expr {$yn + 0.22}]
    set g1t [expr {$g1 + $pair_length}]
    set ys [expr {$g1 + 0.82}]
    set g2 [expr {$ys + 0.22}]
    set g2t [expr {$g2 + $pair_length}]
    set yl [expr {$g2 + 0.82}]
    # data_late is the flip-flop's D node, so the tile sits where its D contacts fall on the
    # pair's last ones and the two diffusions merge
    lassign [lrange [dict get $pins D] 1 end] x1 y1 x2 y2
    set pair_top [expr {$yl - ($y1 + $y2) / 2}]
    set height [expr {round(100 * ($pair_top + [gates::height $dff] + $margin)) / 100.0}]
    foreach side {n p} w {0.15 0.2} i [list $a $e] r [list $rn $rp] {
        gates::region $side $y0 $g1 0 $w [list [list $i $yn]]
        gates::channel $side $g1 $g1t $w
        gates::region $side $g1t $g2 $w $w [list [list $r $ys]]
        gates::channel $side $g2 $g2t $w
        gates::region $side $g2t [expr {$yl + 0.15}] $w 0 [list [list $i $yl]]
    }
    rect poly 0.40 $g1 3.16 $g1t
    rect poly 0.40 $g2 3.16 $g2t
    set yd [expr {($g1 + $g1t) / 2}]
    set ydn [expr {($g2 + $g2t) / 2}]
    foreach y [list $yd $ydn] {
        rect poly [expr {$c - 0.15}] [expr {$y - 0.15}] [expr {$c + 0.15}] [expr {$y + 0.15}]
        rect pc [expr {$c - 0.08}] [expr {$y - 0.08}] [expr {$c + 0.08}] [expr {$y + 0.08}]
    }
    lassign $gates::well x1 x2
    rect nwell $x1 $margin $x2 $pair_top
    lassign [dict get $gates::rail n] x1 x2
    rect m1 $x1 $margin $x2 $pair_top
    lassign [dict get $gates::rail p] x1 x2
    rect m1 $x1 $margin $x2 $pair_top

    # data_n from both drains up to the XD2 gate
    foreach x [list $a $e] {
        gates::line $x [expr {$yn - 0.13}] [expr {$ydn + 0.13}]
    }
    rect m1 [expr {$a - 0.08}] [expr {$ydn - 0.13}] [expr {$e + 0.08}] [expr {$ydn + 0.13}]
    rect m1 [expr {$c - 0.15}] [expr {$yd - 0.15}] [expr {$c + 0.15}] [expr {$yd + 0.15}]

    # FLIP-FLOP
    draw::place $dff xreg 0 $pair_top
    # RB tied to VDDP across to the rail
    lassign [lrange [dict get $pins RB] 1 end] x1 y1 x2 y2
    set rail [lindex [dict get $gates::rail p] 1]
    rect m1 $x1 [expr {$pair_top + $y1}] $rail [expr {$pair_top + $y2}]

    # D IN
    # Metal4 from the bottom edge, over on Metal3 to the XD1 gate
    lassign [dict get $tracks D] x1 x2
    set xd [expr {($x1 + $x2) / 2}]
    rect m4 $x1 0 $x2 [expr {$yd + 0.15}]
    cut via3 $xd $yd
    jumper $xd $c $yd
    up_to_m3 $c $yd
    draw::pin D m4 $x1 0 $x2 0.3

    # CKR
    # One stripe across the full width at the clock pin
    lassign [lrange [dict get $pins CK] 1 end] x1 y1 x2 y2
    set xck [expr {($x1 + $x2) / 2}]
    set yck [expr {round(100 * ($pair_top + ($y1 + $y2) / 2)) / 100.0}]
    rect m3 0 [expr {$yck - 0.15}] $width [expr {$yck + 0.15}]
    up_to_m3 $xck $yck
    draw::pin CKR m3 0 [expr {$yck - 0.15}] 0.3 [expr {$yck + 0.15}]

    # DQ AND DQB OUT
    # From each strap over on Metal3 to its Metal4 track, which runs up to the top edge
    foreach {net pin xv} [list DQ Q 1.20 DQB QB 2.40] {
        lassign [lrange [dict get $pins $pin] 1 end] x1 y1 x2 y2
        set y [expr {$pair_top + ($y1 + $y2) / 2}]
        lassign [dict get $tracks $net] t1 t2
        set xt [expr {($t1 + $t2) / 2}]
        up_to_m3 $xv $y
        jumper $xv $xt $y
        cut via3 $xt $y
        rect m4 $t1 [expr {$y - 0.15}] $t2 $height
        draw::pin $net m4 $t1 [expr {$height - 0.3}] $t2 $height
    }

    # SUPPLY TRACKS
    # Metal4 over the full height, tapped to the rails through Metal3 at four heights
    foreach {net side} {VSS n VDDP p} {
        lassign [dict get $tracks $net] t1 t2
        set xt [expr {($t1 + $t2) / 2}]
        set xr [expr {[tcl::mathop::+ {*}[dict get $gates::rail $side]] / 2}]
        rect m4 $t1 0 $t2 $height
        draw::pin $net m4 $t1 0 $t2 $height
        foreach y [list $ys [expr {$pair_top + 5.5}] [expr {$pair_top + 8.0}] \
                       [expr {$pair_top + 9.8}]] {
            up_to_m3 $xr $y
            jumper $xr $xt $y
            cut via3 $xt $y
        }
    }

    property FIXED_BBOX [list 0 0 $width $height]
    save data_register
    return $height
}

# MAIN

draw::workdir data_register
set height [register::draw]
gds write [file join $draw::root build layout data_register.gds]
puts "data_register: $register::width x $height um"
quit -noprompt
