source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

namespace eval header {
    variable width [floorplan::width]
    variable height 5.42

    # Metal3 lines, bottom to top, as {y1 y2}
    variable vss_low {0.20 0.65}
    variable sleep {0.90 1.20}           ;# SLEEP left of the buffers, SLP right of them
    variable vdd {1.45 2.15}
    variable vddp {2.40 4.40}
    variable vss_high {4.65 5.20}

    # Decoupling row: tie, lower source row, 4 um gate, upper source row
    variable tie {0.20 0.52}
    variable gate {0.88 4.88}
    variable decap_top 5.22
    variable decaps {{0.57 29.97} {42.36 72.96}}

    # HP: 12 fingers of 3.335 um, sources on the even columns
    variable hp_x 33.40
    variable hp_y {0.66 3.995}
    variable hp_fingers 12
    variable hp_pitch 0.64
    variable hp_well {0.31 4.35}

    variable buffer_x 30.62
}

proc header::r {layer x1 y1 x2 y2} {
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

# Via1 with Metal1 and Metal2 pads of the minimum area, endcaps along x
proc header::via1 {x y} {
    r m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    r m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    r via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 up to Metal3 on one spot
proc header::stack12 {x y} {
    via1 $x $y
    r via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc header::via3 {x y} {
    r via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# x range of a Metal4 track in pitch k
proc header::track {net k} {
    lassign [floorplan::track $net] x1 x2
    set base [expr {$k * $floorplan::pitch}]
    return [list [expr {$base + $x1}] [expr {$base + $x2}]]
}

# DECOUPLING

# One segment: a single 4 um gate across the diffusion, contacted from poly columns at both ends,
# with the substrate tie butted under the lower source row.
proc header::decap {xa xb} {
    variable tie
    variable gate
    variable decap_top
    lassign $tie t1 t2
    lassign $gate g1 g2

    r psd $xa $t1 $xb $t2
    r ndiff $xa $t2 $xb $decap_top
    r poly [expr {$xa - 0.37}] $g1 [expr {$xb + 0.37}] $g2
    r psc [expr {$xa + 0.07}] 0.27 [expr {$xb - 0.07}] 0.43
    r ndc [expr {$xa + 0.07}] 0.61 [expr {$xb - 0.07}] 0.77
    r ndc [expr {$xa + 0.07}] 4.99 [expr {$xb - 0.07}] 5.15

    # VSS straps
    r m1 $xa 0.22 $xb 0.82
    r m1 $xa 4.96 $xb 5.18
    for {set x [expr {$xa + 0.5}]} {$x < $xb - 0.4} {set x [expr {$x + 1.8}]} {
        stack12 $x 0.43
        stack12 $x 5.07
    }

    # Gate columns up to the VDDP bus
    foreach x [list [expr {$xa - 0.22}] [expr {$xb + 0.22}]] {
        r pc [expr {$x - 0.08}] 1.05 [expr {$x + 0.08}] 4.71
        r m1 [expr {$x - 0.11}] 1.00 [expr {$x + 0.11}] 4.76
        r m2 [expr {$x - 0.11}] 2.45 [expr {$x + 0.11}] 4.35
        r via1 [expr {$x - 0.1}] 2.50 [expr {$x + 0.1}] 4.30
        r via2 [expr {$x - 0.1}] 2.50 [expr {$x + 0.1}] 4.30
    }
}

# HEADER PMOS

proc header::hp {} {
    variable hp_x
    variable hp_y
    variable hp_fingers
    variable hp_pitch
    variable hp_well
    set x0 $hp_x
    lassign $hp_y y1 y2
    set x1 [expr {$x0 + 0.36 + 0.26 * $hp_fingers + 0.38 * ($hp_fingers - 1) + 0.36}]

    r nwell [expr {$x0 - 0.56}] [lindex $hp_well 0] [expr {$x1 + 0.56}] [lindex $hp_well 1]
    r pdiff $x0 $y1 $x1 $y2

    # NWell ties butted to the outer sources
    r nsd [expr {$x0 - 0.32}] $y1 $x0 $y2
    r nsd $x1 $y1 [expr {$x1 + 0.32}] $y2
    r nsc [expr {$x0 - 0.25}] 0.73 [expr {$x0 - 0.09}] 3.925
    r nsc [expr {$x1 + 0.09}] 0.73 [expr {$x1 + 0.25}] 3.925
    r m1 [expr {$x0 - 0.27}] 0.68 [expr {$x0 + 0.28}] 4.15
    r m1 [expr {$x1 - 0.28}] 0.68 [expr {$x1 + 0.27}] 3.975

    # Fingers and the gate bar under them
    for {set i 0} {$i < $hp_fingers} {incr i} {
        set g [expr {$x0 + 0.36 + $hp_pitch * $i}]
        r poly $g 0.25 [expr {$g + 0.26}] [expr {$y2 + 0.18}]
    }
    set bar_end [expr {$x0 + 0.36 + $hp_pitch * ($hp_fingers - 1) + 0.26}]
    r poly [expr {$x0 + 0.36}] 0.25 $bar_end 0.55
    r pc [expr {$x0 + 0.43}] 0.32 [expr {$bar_end - 0.07}] 0.48
    r m1 [expr {$x0 + 0.38}] 0.32 [expr {$bar_end - 0.02}] 0.48

    # Source and drain columns: drains up to VDDP, sources down to VDD
    for {set c 0} {$c <= $hp_fingers} {incr c} {
        set x [expr {$x0 + 0.17 + $hp_pitch * $c}]
        r pdc [expr {$x - 0.08}] 0.73 [expr {$x + 0.08}] 3.925
        r m1 [expr {$x - 0.11}] 0.68 [expr {$x + 0.11}] 3.975
        if {$c % 2} {
            r m2 [expr {$x - 0.11}] 2.45 [expr {$x + 0.11}] 3.95
            r via1 [expr {$x - 0.1}] 2.50 [expr {$x + 0.1}] 3.90
            r via2 [expr {$x - 0.1}] 2.50 [expr {$x + 0.1}] 3.90
        } else {
            r m2 [expr {$x - 0.11}] 1.44 [expr {$x + 0.11}] 2.16
            r via1 [expr {$x - 0.1}] 1.49 [expr {$x + 0.1}] 2.11
            r via2 [expr {$x - 0.1}] 1.49 [expr {$x + 0.1}] 2.11
        }
    }
}

# ALWAYS-ON BUFFER

# B1 then B2, NMOS below and PMOS above in the HP well. Both gates are contacted in the gap
# between the rows, B1 from SLEEP on Metal2 and B2 from the B1 drain strip.
proc header::buffer {} {
    variable buffer_x
    variable hp_x
    set bx $buffer_x

    # B1, its 0.15 um NMOS with dog-bone contacts
    r ndiff [expr {$bx + 0.00}] 0.75 [expr {$bx + 0.30}] 1.05
    r ndiff [expr {$bx + 0.30}] 0.75 [expr {$bx + 0.59}] 0.90
    r ndiff [expr {$bx + 0.59}] 0.75 [expr {$bx + 0.89}] 1.05
    r ndc [expr {$bx + 0.07}] 0.82 [expr {$bx + 0.23}] 0.98
    r ndc [expr {$bx + 0.66}] 0.82 [expr {$bx + 0.82}] 0.98
    r pdiff [expr {$bx + 0.04}] 2.57 [expr {$bx + 0.85}] 2.87
    r pdc [expr {$bx + 0.11}] 2.64 [expr {$bx + 0.27}] 2.80
    r pdc [expr {$bx + 0.62}] 2.64 [expr {$bx + 0.78}] 2.80
    r poly [expr {$bx + 0.38}] 0.57 [expr {$bx + 0.51}] 3.05
    r poly [expr {$bx + 0.00}] 2.11 [expr {$bx + 0.51}] 2.41
    r pc [expr {$bx + 0.07}] 2.18 [expr {$bx + 0.23}] 2.34

    # B2
    r ndiff [expr {$bx + 1.10}] 0.75 [expr {$bx + 1.91}] 1.95
    r pdiff [expr {$bx + 1.10}] 2.57 [expr {$bx + 1.91}] 3.77
    foreach x {1.17 1.68} {
        r ndc [expr {$bx + $x}] 0.82 [expr {$bx + $x + 0.16}] 1.88
        r pdc [expr {$bx + $x}] 2.64 [expr {$bx + $x + 0.16}] 3.70
    }
    r poly [expr {$bx + 1.44}] 0.57 [expr {$bx + 1.57}] 3.95
    r poly [expr {$bx + 1.13}] 2.11 [expr {$bx + 1.57}] 2.41
    r pc [expr {$bx + 1.20}] 2.18 [expr {$bx + 1.36}] 2.34

    r nwell [expr {$bx - 0.27}] 2.26 [expr {$hp_x - 0.56}] 4.35

    # Sources: VSS through stacks onto the lower VSS line, VDD over a rail to the HP tie
    r m1 [expr {$bx + 0.04}] 0.28 [expr {$bx + 0.26}] 1.03
    r m1 [expr {$bx + 1.14}] 0.28 [expr {$bx + 1.36}] 1.93
    stack12 [expr {$bx + 0.15}] 0.43
    stack12 [expr {$bx + 1.25}] 0.43
    r m1 [expr {$bx + 0.08}] 2.59 [expr {$bx + 0.30}] 4.15
    r m1 [expr {$bx + 1.14}] 2.59 [expr {$bx + 1.36}] 4.15
    r m1 [expr {$bx + 0.08}] 3.95 [expr {$hp_x}] 4.15

    # SLEEP from its Metal3 line up to the B1 gate
    r m1 [expr {$bx + 0.00}] 2.10 [expr {$bx + 0.32}] 2.40
    via1 [expr {$bx + 0.16}] 2.25
    r m2 [expr {$bx + 0.05}] 1.05 [expr {$bx + 0.27}] 2.25
    r m2 [expr {$bx - 0.03}] 0.86 [expr {$bx + 0.35}] 1.24
    r via2 [expr {$bx + 0.06}] 0.95 [expr {$bx + 0.26}] 1.15

    # SLPB from the B1 drains to the B2 gate
    r m1 [expr {$bx + 0.61}] 0.77 [expr {$bx + 0.83}] 2.85
    r m1 [expr {$bx + 0.61}] 2.18 [expr {$bx + 1.41}] 2.34

    # SLP from the B2 drains to the HP gate bar and up to its Metal3 line
    r m1 [expr {$bx + 1.65}] 0.32 [expr {$bx + 1.87}] 3.75
    r m1 [expr {$bx + 1.65}] 0.32 [expr {$hp_x + 0.40}] 0.48
    stack12 [expr {$bx + 1.76}] 1.05
}

# SUPPLY AND SIGNAL LINES

proc header::lines {} {
    variable width
    variable height
    variable vss_low
    variable sleep
    variable vdd
    variable vddp
    variable vss_high
    variable buffer_x
    variable hp_x

    set right [expr {$width - 0.20}]
    set slp [expr {[floorplan::channel_x] + 0.30}]
    r m3 0.20 [lindex $vss_low 0] $right [lindex $vss_low 1]
    r m3 0.20 [lindex $vddp 0] $right [lindex $vddp 1]
    r m3 0.20 [lindex $vss_high 0] $right [lindex $vss_high 1]
    r m3 10.90 [lindex $vdd 0] [expr {$hp_x + 8.10}] [lindex $vdd 1]
    r m3 11.45 [lindex $sleep 0] [expr {$buffer_x + 0.35}] [lindex $sleep 1]
    r m3 [expr {$buffer_x + 1.61}] [lindex $sleep 0] [expr {$slp + 0.30}] [lindex $sleep 1]

    # VSS and VDDP tracks of every pitch
    for {set k 0} {$k < $floorplan::decoder_pitches + $floorplan::columns} {incr k} {
        lassign [track VSS $k] x1 x2
        set x [expr {($x1 + $x2) / 2}]
        r m4 $x1 0 $x2 $height
        via3 $x 0.43
        via3 $x 5.07
        lassign [track VDDP $k] x1 x2
        set x [expr {($x1 + $x2) / 2}]
        r m4 $x1 [lindex $vddp 0] $x2 $height
        r via3 [expr {$x - 0.1}] 2.50 [expr {$x + 0.1}] 4.30
    }

    # VDD straps: the decoder's at x 11.00, two more over HP for the Metal5 stripe
    foreach {x1 x2} [concat {11.00 11.24} [track DQB 9] [track DQB 10]] {
        r m4 $x1 0 $x2 $height
        r via3 [expr {($x1 + $x2) / 2 - 0.1}] 1.49 [expr {($x1 + $x2) / 2 + 0.1}] 2.11
    }

    # SLEEP in from the bottom edge, SLP out at the top edge
    r m4 11.48 0 11.72 1.25
    via3 11.60 1.05
    r m4 $slp 0.85 [expr {$slp + 0.24}] $height
    via3 [expr {$slp + 0.12}] 1.05
}

proc header::build {} {
    variable width
    variable height
    variable decaps
    set slp [expr {[floorplan::channel_x] + 0.30}]
    draw::cell header $width $height {
        foreach segment $decaps {
            header::decap {*}$segment
        }
        header::hp
        header::buffer
        header::lines

        draw::pin SLEEP m4 11.48 0 11.72 0.30
        draw::pin SLP m4 $slp [expr {$height - 0.30}] [expr {$slp + 0.24}] $height
        draw::pin VDD m4 11.00 0 11.24 0.30
        draw::pin VDDP m4 2.00 [expr {$height - 0.30}] 2.38 $height
        draw::pin VSS m4 1.20 0 1.58 0.30
    }
}

draw::workdir header
header::build
gds write [file join $draw::root build layout header.gds]
quit -noprompt
