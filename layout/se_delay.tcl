source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

namespace eval se_delay {
    variable width 60.0
    variable height 3.0

    # Metal3 lines of the row, as {y1 y2}
    variable vss_pads {0.20 0.44}
    variable wl {0.65 0.95}
    variable wlg {1.17 1.47}
    variable weqb {1.68 1.98}
    variable vddp_pads {2.50 2.80}

    # Metal1 rails
    variable vss_rail {0.20 0.44}
    variable vddp_rail {2.41 2.80}

    variable well {1.36 2.58}               ;# the left block's PMOS

    # Channel: every device has its width along x from x 58.22, gate contacts on the right
    variable pad {59.53 59.80}              ;# Metal1 of the right gate contacts
    variable left {57.81 58.05}             ;# Metal1 joins on the left
    variable vss_track {57.81 58.02}        ;# Metal2
    variable vddp_track {58.29 58.49}       ;# Metal2
    variable tracks {58.825 59.245 59.665}  ;# Metal3 signal tracks, centres, 0.21 wide
    variable channel_well {57.91 59.60}
}

proc se_delay::r {layer x1 y1 x2 y2} {
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc se_delay::cut {layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc se_delay::track {n} {
    variable tracks
    return [lindex $tracks $n]
}

# Metal3 track n over a y range
proc se_delay::vtrack {n y1 y2} {
    set x [track $n]
    r m3 [expr {$x - 0.105}] $y1 [expr {$x + 0.105}] $y2
}

# LOADS

# Two access devices as in the bitcell, sharing their middle source. Each gate reaches the
# dummy wordline through its own contact, Via1 and Via2 stack, as a cell's access gate does.
proc se_delay::load_pair {xs} {
    foreach dx {0 0.58 1.16} {
        set x [expr {$xs + $dx}]
        r ndiff $x 0.325 [expr {$x + 0.30}] 0.625
        r ndc [expr {$x + 0.07}] 0.395 [expr {$x + 0.23}] 0.555
        r m1 [expr {$x + 0.02}] 0.20 [expr {$x + 0.28}] 0.555
    }
    foreach dx {0.30 0.88} {
        set x [expr {$xs + $dx}]
        r ndiff $x 0.38 [expr {$x + 0.28}] 0.57
        set g [expr {$x + 0.14}]
        r poly [expr {$g - 0.07}] 0.20 [expr {$g + 0.07}] 0.735
        r poly [expr {$g - 0.15}] 0.735 [expr {$g + 0.15}] 1.035
        r pc [expr {$g - 0.08}] 0.805 [expr {$g + 0.08}] 0.965
        r m1 [expr {$g - 0.15}] 0.735 [expr {$g + 0.15}] 1.035
        r via1 [expr {$g - 0.1}] 0.785 [expr {$g + 0.1}] 0.985
        r m2 [expr {$g - 0.15}] 0.66 [expr {$g + 0.15}] 1.14
        r via2 [expr {$g - 0.1}] 0.70 [expr {$g + 0.1}] 0.90
    }
}

proc se_delay::tie {x} {
    r psd $x 0.20 [expr {$x + 0.70}] 0.50
    r psc [expr {$x + 0.07}] 0.27 [expr {$x + 0.63}] 0.43
}

# LEFT BLOCK: READ GATE AND DRIVER COPY

# Contact column of the left block at centre x, over y1..y2, with its Metal1 strip
proc se_delay::column {type x y1 y2 {m1 {}}} {
    r $type [expr {$x - 0.08}] $y1 [expr {$x + 0.08}] $y2
    if {$m1 eq ""} { set m1 [list $y1 $y2] }
    r m1 [expr {$x - 0.08}] [lindex $m1 0] [expr {$x + 0.08}] [lindex $m1 1]
}

proc se_delay::driver {} {
    # NMOS: WL | g0 | VSS, PMOS: WL | VDDP | WL | VDDP | WL over four fingers
    r ndiff 0.62 0.45 1.43 1.05
    column ndc 0.77 0.62 0.98 {0.62 2.20}
    column ndc 1.28 0.52 0.98 {0.20 0.98}
    r pdiff 0.62 1.87 2.96 2.27
    foreach x {0.77 1.28 1.79 2.30 2.81} net {wl vddp wl vddp wl} {
        if {$net eq "vddp"} {
            column pdc $x 1.94 2.20 {1.94 2.41}
        } else {
            column pdc $x 1.94 2.20
        }
    }
    r poly 0.96 0.27 1.09 2.47
    foreach x {1.47 1.98 2.49} {
        r poly $x 1.69 [expr {$x + 0.13}] 2.47
    }
    r poly 0.96 2.34 2.62 2.47

    # read_b onto g0 in the gap
    r poly 0.96 1.12 1.37 1.42
    r pc 1.14 1.19 1.30 1.35
    r m1 1.09 1.19 1.35 1.35
    r m1 1.14 1.19 1.30 1.76

    # Outer drains joined on Metal2 above the PMOS, WL down to its Metal3 line
    foreach x {0.77 1.79 2.81} {
        r m1 [expr {$x - 0.16}] 1.94 [expr {$x + 0.16}] 2.23
        cut via1 $x 2.085
    }
    r m2 0.62 1.98 2.96 2.19
    r m1 0.62 0.695 0.92 0.905
    cut via1 0.77 0.80
    r m2 0.50 0.65 0.92 1.00
    cut via2 0.77 0.80
}

# NAND3 with shared gates: NMOS Y | A | B | C | VSS, PMOS Y | A | VDDP | B | Y | C | VDDP
proc se_delay::read_gate {} {
    set x0 3.45
    r ndiff $x0 0.45 5.28 1.05
    column ndc 3.60 0.62 0.98 {0.62 2.20}
    column ndc 5.13 0.52 0.98 {0.20 0.98}
    r pdiff $x0 1.87 5.30 2.27
    column pdc 3.60 1.94 2.20
    column pdc 4.11 1.94 2.20 {1.94 2.41}
    column pdc 4.62 1.94 2.20 {1.60 2.20}
    column pdc 5.13 1.94 2.20 {1.94 2.41}

    # NWell tie butted to the outer VDDP source
    r nsd 5.30 1.87 5.62 2.27
    r nsc 5.39 1.94 5.55 2.20
    r m1 5.05 1.94 5.55 2.41

    foreach x {3.79 4.30} {
        r poly $x 0.27 [expr {$x + 0.13}] 2.45
    }
    r poly 4.81 0.27 4.94 2.64

    # A from WLG, contact left of the Y column
    r poly 3.02 1.12 3.92 1.42
    r pc 3.09 1.19 3.25 1.35
    r m1 3.02 1.12 3.32 1.42
    cut via1 3.17 1.27
    r m2 3.02 1.17 3.52 1.47
    cut via2 3.17 1.27

    # B from WEQB
    r poly 4.215 1.12 4.515 1.42
    r pc 4.285 1.19 4.445 1.35
    r m1 4.215 1.12 4.515 1.42
    cut via1 4.365 1.27
    r m2 4.215 1.12 4.515 1.98
    cut via2 4.365 1.83

    # C tied high under the VDDP rail
    r poly 4.725 2.34 5.025 2.64
    r pc 4.795 2.41 4.955 2.57

    # read_b from both Y columns over to the driver
    r m1 1.14 1.60 4.70 1.76
}

# ROW SUPPLIES, LINES AND TRACKS

proc se_delay::row {} {
    variable height
    variable vss_pads
    variable wl
    variable wlg
    variable weqb
    variable vddp_pads
    variable vss_rail
    variable vddp_rail
    variable well

    r m1 0.20 [lindex $vss_rail 0] 59.80 [lindex $vss_rail 1]
    r m1 0.20 [lindex $vddp_rail 0] 58.60 [lindex $vddp_rail 1]
    r nwell 0.31 [lindex $well 0] 5.86 [lindex $well 1]

    r m3 0.57 [lindex $wl 0] 57.55 [lindex $wl 1]
    r m3 0 [lindex $wlg 0] 57.55 [lindex $wlg 1]
    r m3 0 [lindex $weqb 0] 57.55 [lindex $weqb 1]

    # Loads: pitches 0 and 1 share their free room with the left block
    for {set k 0} {$k < $floorplan::columns} {incr k} {
        set base [expr {$k * $floorplan::pitch}]
        switch $k {
            0 { load_pair 1.64 }
            1 { load_pair 5.49 }
            default {
                load_pair [expr {$base + 1.90}]
                tie [expr {$base + 0.30}]
            }
        }

        # VSS and VDDP tracks, each tapped from its rail through a stack
        lassign [floorplan::track VSS] t1 t2
        r m4 [expr {$base + $t1}] 0 [expr {$base + $t2}] $height
        set x [expr {$base + ($t1 + $t2) / 2}]
        r m2 [expr {$x - 0.31}] 0.20 [expr {$x + 0.31}] 0.44
        r m3 [expr {$x - 0.31}] 0.20 [expr {$x + 0.31}] 0.44
        foreach cut {via1 via2 via3} { cut $cut $x 0.32 }

        lassign [floorplan::track VDDP] t1 t2
        r m4 [expr {$base + $t1}] 0 [expr {$base + $t2}] $height
        set x [expr {$base + ($t1 + $t2) / 2}]
        r m2 [expr {$x - 0.31}] 2.50 [expr {$x + 0.31}] 2.80
        r m3 [expr {$x - 0.31}] 2.50 [expr {$x + 0.31}] 2.80
        foreach cut {via1 via2 via3} { cut $cut $x 2.65 }
    }
}

# CHANNEL STACK

# Contacted row of a device: active xa..xb over y1..y2 with a contact row centred on cy.
# The Metal1 bar covers the contacts, optionally stretched to xa or xb.
proc se_delay::crow {type xa xb y1 y2 cy {ba {}} {bb {}}} {
    r $type $xa $y1 $xb $y2
    set ct [dict get {ndiff ndc pdiff pdc} $type]
    r $ct [expr {$xa + 0.07}] [expr {$cy - 0.08}] [expr {$xb - 0.07}] [expr {$cy + 0.08}]
    if {$ba eq ""} { set ba [expr {$xa + 0.07}] }
    if {$bb eq ""} { set bb [expr {$xb - 0.07}] }
    r m1 $ba [expr {$cy - 0.13}] $bb [expr {$cy + 0.13}]
}

# Gate across active xa..xb over y..y+0.13, with a contact on the right and optionally one on the left
proc se_delay::gate {type xa xb y {leftpc 0} {rightpc 1}} {
    set y2 [expr {$y + 0.13}]
    r $type $xa $y $xb $y2
    set c [expr {$y + 0.065}]
    set from [expr {$leftpc ? 57.80 : $xa - 0.18}]
    set to [expr {$rightpc ? 59.79 : $xb + 0.18}]
    r poly $from $y $to $y2
    if {$rightpc} {
        r poly 59.49 [expr {$c - 0.15}] 59.79 [expr {$c + 0.15}]
        r pc 59.56 [expr {$c - 0.08}] 59.72 [expr {$c + 0.08}]
        r m1 59.53 [expr {$c - 0.17}] 59.80 [expr {$c + 0.17}]
    }
    if {$leftpc} {
        r poly 57.80 [expr {$c - 0.15}] 58.10 [expr {$c + 0.15}]
        r pc 57.87 [expr {$c - 0.08}] 58.03 [expr {$c + 0.08}]
    }
    return $c
}

# Supply taps from a bar: VSS on the left Metal2 track, VDDP on the one beside it
proc se_delay::vss_tap {y} {
    r m1 57.81 [expr {$y - 0.15}] 58.30 [expr {$y + 0.15}]
    cut via1 57.915 $y
}

proc se_delay::vddp_tap {y} {
    r m1 58.24 [expr {$y - 0.13}] 58.60 [expr {$y + 0.13}]
    cut via1 58.39 $y
}

# A right gate contact down to Metal3 track n
proc se_delay::pad_to_track {y n} {
    set x [track $n]
    cut via1 59.665 $y
    if {$n == 2} {
        r m2 59.555 [expr {$y - 0.30}] 59.80 [expr {$y + 0.30}]
    } else {
        r m2 [expr {$x - 0.105}] [expr {$y - 0.145}] 59.80 [expr {$y + 0.145}]
    }
    cut via2 $x $y
}

# A bar down to Metal3 track n (0 or 1, over the active)
proc se_delay::bar_to_track {y n} {
    set x [track $n]
    cut via1 $x $y
    r m2 [expr {$x - 0.11}] [expr {$y - 0.33}] [expr {$x + 0.11}] [expr {$y + 0.33}]
    cut via2 $x $y
}

proc se_delay::channel {} {
    variable pad
    variable left
    variable vss_track
    variable vddp_track
    variable channel_well
    variable height
    lassign $left l1 l2
    lassign $pad p1 p2
    set at [dict create]

    # Dog-bone strip of the 0.15 um chain devices
    set dw {58.22 58.52}
    set dn {58.295 58.445}

    # N1: XND1, VSS | dummy_wl | delay_b
    crow ndiff {*}$dw 3.10 3.40 3.25
    r ndiff [lindex $dn 0] 3.40 [lindex $dn 1] 3.48
    dict set at n1_g [gate ndiff {*}$dn 3.48]
    r ndiff [lindex $dn 0] 3.61 [lindex $dn 1] 3.69
    crow ndiff {*}$dw 3.69 3.99 3.84 $l1
    vss_tap 3.25

    # P1: XPD1 and XPD2, delay_b | dummy_wl | VDDP | delay_b | delay
    r nwell [lindex $channel_well 0] 4.30 [lindex $channel_well 1] 6.65
    crow pdiff 58.22 58.52 4.61 4.95 4.76 $l1
    dict set at p1_g1 [gate pdiff 58.22 58.52 4.95]
    crow pdiff 58.22 58.52 5.08 5.15 5.38 58.24 59.16
    r pdiff 58.22 5.15 58.67 5.68
    r nsd 58.88 5.15 59.18 5.61
    r nsc 58.95 5.30 59.11 5.46
    vddp_tap 5.38
    dict set at p1_g2 [gate pdiff 58.22 58.67 5.68 1]
    crow pdiff 58.22 58.67 5.81 6.34 6.19 $l1 59.35

    # N2: XND2 and the SAE gate's NMOS, delay | delay_b | VSS | C | l | B | u | A | Y
    crow ndiff {*}$dw 6.96 7.26 7.11 $l1
    r ndiff [lindex $dn 0] 7.26 [lindex $dn 1] 7.34
    dict set at n2_g2 [gate ndiff {*}$dn 7.34]
    r ndiff [lindex $dn 0] 7.47 [lindex $dn 1] 7.55
    crow ndiff 58.22 59.42 7.55 7.93 7.70
    vss_tap 7.70
    dict set at n2_c [gate ndiff 58.22 59.42 7.93]
    r ndiff 58.22 8.06 59.42 8.66
    dict set at n2_b [gate ndiff 58.22 59.42 8.66]
    r ndiff 58.22 8.79 59.42 9.39
    dict set at n2_a [gate ndiff 58.22 59.42 9.39]
    crow ndiff 58.22 59.42 9.52 9.86 9.71 $l1

    # P3: the SAE gate's PMOS and the SAE driver's PMOS
    r nwell [lindex $channel_well 0] 10.17 [lindex $channel_well 1] 14.81
    crow pdiff 58.22 58.82 10.48 10.82 10.63 $l1
    dict set at p3_a [gate pdiff 58.22 58.82 10.82]
    crow pdiff 58.22 58.82 10.95 11.55 11.25 58.24 59.31
    r nsd 59.03 11.02 59.33 11.48
    r nsc 59.10 11.17 59.26 11.33
    vddp_tap 11.25
    dict set at p3_b [gate pdiff 58.22 58.82 11.55]
    crow pdiff 58.22 58.82 11.68 12.28 11.98 $l1
    dict set at p3_c [gate pdiff 58.22 58.82 12.28]
    crow pdiff 58.22 58.82 12.41 12.48 12.71 58.24
    r pdiff 58.22 12.48 59.22 13.01
    vddp_tap 12.71
    dict set at p3_g1 [gate pdiff 58.22 59.22 13.01 1 0]
    crow pdiff 58.22 59.22 13.14 13.52 13.33
    dict set at p3_g2 [gate pdiff 58.22 59.22 13.52 1 0]
    crow pdiff 58.22 59.22 13.65 14.03 13.84 58.24
    vddp_tap 13.84
    dict set at p3_g3 [gate pdiff 58.22 59.22 14.03 1 1]
    crow pdiff 58.22 59.22 14.16 14.50 14.35

    # N3: the SAE driver's NMOS, VSS | sae_b | SAE | sae_b | VSS
    crow ndiff 58.22 59.22 15.12 15.46 15.27
    vss_tap 15.27
    dict set at n3_g4 [gate ndiff 58.22 59.22 15.46]
    crow ndiff 58.22 59.22 15.59 15.97 15.78
    dict set at n3_g5 [gate ndiff 58.22 59.22 15.97]
    crow ndiff 58.22 59.22 16.10 16.44 16.29
    vss_tap 16.29

    # Supply tracks fed from the row's rails
    r m1 59.59 0.44 59.80 2.36
    cut via1 59.695 2.21
    r m2 [lindex $vss_track 0] 2.105 59.80 2.315
    r m2 59.55 2.06 59.80 2.36
    r m2 [lindex $vss_track 0] 2.105 [lindex $vss_track 1] 16.44
    cut via1 58.39 2.68
    r m2 [lindex $vddp_track 0] 2.53 [lindex $vddp_track 1] 13.99

    # dummy_wl from the last load up the right track to the first inverter
    r m2 56.95 0.70 59.80 0.90
    r m2 59.555 0.65 59.80 0.95
    cut via2 [track 2] 0.80
    vtrack 2 0.65 [expr {[dict get $at n1_g] + 0.15}]
    pad_to_track [dict get $at n1_g] 2
    r m1 $p1 [dict get $at n1_g] $p2 [dict get $at p1_g1]

    # delay_b: drains joined on the left, into XPD2's gate on the left and XND2's on the right
    r m1 $l1 3.71 $l2 [expr {[dict get $at p1_g2] + 0.13}]
    r m1 $p1 [dict get $at p1_g2] $p2 [dict get $at n2_g2]

    # delay: drains joined on the left, over to the right track for both C gates
    r m1 $l1 6.06 $l2 7.24
    cut via1 59.20 6.19
    r m2 59.10 6.045 59.80 6.335
    cut via2 [track 2] 6.19
    vtrack 2 6.04 [expr {[dict get $at p3_c] + 0.30}]
    pad_to_track [dict get $at n2_c] 2
    pad_to_track [dict get $at p3_c] 2

    # WLG and WEQB: from the row's lines onto the middle tracks, then to A and B
    cut via2 57.45 1.32
    r m2 57.30 1.215 [expr {[track 0] + 0.155}] 1.425
    cut via2 [track 0] 1.32
    vtrack 0 1.175 [expr {[dict get $at n2_a] + 0.145}]
    pad_to_track [dict get $at n2_a] 0
    r m1 $p1 [dict get $at n2_a] $p2 [dict get $at p3_a]
    cut via2 57.40 1.79
    r m2 57.25 1.685 [expr {[track 1] + 0.155}] 1.895
    cut via2 [track 1] 1.79
    vtrack 1 1.64 [expr {[dict get $at p3_b] + 0.145}]
    pad_to_track [dict get $at n2_b] 1
    pad_to_track [dict get $at p3_b] 1

    # sae_b: Y joined on the left up through the driver's PMOS gates, then to its NMOS gates
    r m1 $l1 9.58 $l2 [expr {[dict get $at p3_g3] + 0.13}]
    pad_to_track [dict get $at p3_g3] 2
    vtrack 2 [expr {[dict get $at p3_g3] - 0.30}] [expr {[dict get $at n3_g4] + 0.30}]
    pad_to_track [dict get $at n3_g4] 2
    r m1 $p1 [dict get $at n3_g4] $p2 [dict get $at n3_g5]

    # SAE up the left track to column 15's SAE stripe
    set sae_y [expr {$height + $floorplan::register_height + 11.25}]
    foreach y {13.33 14.35 15.78} {
        bar_to_track $y 0
    }
    vtrack 0 13.0 [expr {$sae_y + 0.30}]
    r m3 57.60 $sae_y [expr {[track 0] + 0.105}] [expr {$sae_y + 0.30}]
    return $sae_y
}

proc se_delay::build {} {
    variable width
    variable height
    variable wlg
    variable weqb
    draw::cell se_delay $width $height {
        se_delay::row
        se_delay::driver
        se_delay::read_gate
        set sae_y [se_delay::channel]

        draw::pin WLG m3 0 [lindex $wlg 0] 0.30 [lindex $wlg 1]
        draw::pin WEQB m3 0 [lindex $weqb 0] 0.30 [lindex $weqb 1]
        draw::pin SAE m3 57.60 $sae_y 57.90 [expr {$sae_y + 0.30}]
        draw::pin VSS m4 1.20 0 1.58 0.30
        draw::pin VDDP m4 2.00 0 2.38 0.30
    }
}

draw::workdir se_delay
se_delay::build
gds write [file join $draw::root build layout se_delay.gds]
quit -noprompt
