source [file join [file dirname [file normalize [info script]]] draw.tcl]
source [file join [file dirname [file normalize [info script]]] floorplan.tcl]

# The origin is the top-left corner of column 0. The VDDA bus lies over the column tops, and the
# devices hang below it in the right channel beside column 15, so most of the cell sits at y < 0.
namespace eval clamp {
    variable width 60.0
    variable top 1.4
    variable bottom -7.22
    variable bus {0.20 1.20}

    # Device strip in the channel: diodes 0.3 wide, HA folded into three 0.335 um fingers
    variable diode {58.98 59.28}
    variable finger {58.96 59.295}
    variable contact {59.05 59.21}
    variable centre 59.13
    variable vdda_rail {58.62 58.82}    ;# Metal1, left of the strip
    variable nclamp_rail {59.42 59.62}  ;# Metal1, right of the strip
}

proc r {layer x1 y1 x2 y2} {
    draw::rect $layer [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
}

proc cut {layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from Metal1 up to Metal n on one spot, with pads of the minimum area above Metal1
proc stack {x y to} {
    for {set n 1} {$n < $to} {incr n} {
        cut via$n $x $y
        r m[expr {$n + 1}] [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    }
}

# A contact row across the strip, centred on y, with its Metal1 bar from x1 to x2
proc clamp::row {type y x1 x2} {
    variable contact
    lassign $contact c1 c2
    r $type $c1 [expr {$y - 0.08}] $c2 [expr {$y + 0.08}]
    r m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Diode-connected gate: poly across the strip with its contact on the right
proc clamp::diode_gate {y1 y2} {
    variable diode
    lassign $diode d1 d2
    set y [expr {($y1 + $y2) / 2}]
    r poly [expr {$d1 - 0.18}] $y1 [expr {$d2 + 0.37}] $y2
    r pc [expr {$d2 + 0.14}] [expr {$y - 0.08}] [expr {$d2 + 0.30}] [expr {$y + 0.08}]
    r m1 [expr {$d2 + 0.09}] [expr {$y - 0.08}] [expr {$d2 + 0.35}] [expr {$y + 0.08}]
}

# XD2 IN ITS OWN WELL

# Drain and gate on VDDA at the top, under the bus; source and well on NCLAMP
proc clamp::xd2 {} {
    variable diode
    variable centre
    variable vdda_rail
    variable nclamp_rail
    lassign $diode d1 d2

    r nwell 58.66 -0.98 59.60 1.09
    r pdiff $d1 -0.42 $d2 0.78
    r nsd $d1 -0.74 $d2 -0.42
    diode_gate -0.06 0.44

    row pdc 0.63 [lindex $vdda_rail 0] [lindex $nclamp_rail 1]
    r m1 [lindex $nclamp_rail 0] 0.11 [lindex $nclamp_rail 1] 0.48
    stack $centre 0.63 3
    row pdc -0.25 59.00 [lindex $nclamp_rail 1]
    row nsc -0.59 59.00 [lindex $nclamp_rail 1]
    r m1 59.00 -0.74 [lindex $nclamp_rail 1] -0.10
}

# VDD WELL: XD1 THEN HA

proc clamp::vdd_well {} {
    variable diode
    variable finger
    variable centre
    variable vdda_rail
    variable nclamp_rail
    lassign $diode d1 d2
    lassign $finger f1 f2

    r nwell 58.65 -6.67 59.61 -2.78

    # XD1, sharing its source with the first HA finger
    r pdiff $d1 -4.01 $d2 -3.09
    diode_gate -3.93 -3.43
    row pdc -3.24 59.00 [lindex $nclamp_rail 1]

    # HA: D G S G D G S from the shared source down, gates joined by a poly bar on the right
    r pdiff $f1 -5.80 $f2 -4.01
    foreach y {-4.31 -4.82 -5.33} {
        r poly [expr {$f1 - 0.18}] [expr {$y - 0.13}] 59.67 $y
    }
    r poly 59.37 -7.07 59.67 -4.31
    row pdc -4.12 59.00 59.33
    row pdc -4.63 [lindex $vdda_rail 0] 59.26
    row pdc -5.14 59.00 59.33
    row pdc -5.65 [lindex $vdda_rail 0] 59.26

    # Well tie apart from the last drain
    r nsd $f1 -6.43 $f2 -6.01
    row nsc -6.22 59.00 59.33

    # VDD up to the Metal4 strap
    foreach y {-4.12 -5.14 -6.22} {
        stack $centre $y 4
    }
}

proc clamp::build {} {
    variable width
    variable top
    variable bottom
    variable bus
    variable vdda_rail
    variable nclamp_rail
    lassign $bus b1 b2

    # The cell reaches below its origin, so its abutment box is set here rather than by draw::cell
    load clamp -force
    clamp::xd2
    clamp::vdd_well

    # Rails beside the strip: VDDA from XD2 down to the HA drains, NCLAMP from XD2 to XD1
    r m1 [lindex $vdda_rail 0] -5.80 [lindex $vdda_rail 1] 0.78
    r m1 [lindex $nclamp_rail 0] -3.76 [lindex $nclamp_rail 1] -0.09

    # VDDA bus and the stubs onto every column's VDDA track
    r m3 0.20 $b1 59.80 $b2
    for {set i 0} {$i < $floorplan::columns} {incr i} {
        lassign [floorplan::track VDDA] x1 x2
        set x1 [expr {$i * $floorplan::pitch + $x1}]
        set x2 [expr {$i * $floorplan::pitch + $x2}]
        r m4 $x1 0 $x2 1.00
        cut via3 [expr {($x1 + $x2) / 2}] 0.70
    }

    # SLP from the bar at the spine onto the HA gate bar
    r pc 59.44 -7.00 59.60 -6.84
    r m1 59.37 -7.07 59.67 -6.77
    stack 59.52 -6.92 3
    r m3 57.87 -7.07 59.71 -6.77
    cut via3 58.02 -6.92
    r m4 57.90 $bottom 58.14 -6.62

    # VDD strap for the Metal5 stripe
    r m4 58.80 -6.40 59.80 -0.20

    draw::pin SLP m4 57.90 $bottom 58.14 -6.62
    draw::pin VDD m4 58.80 -6.40 59.80 -0.20
    draw::pin VDDA m3 0.20 $b1 1.00 $b2

    property FIXED_BBOX [list 0 $bottom $width $top]
    save clamp
}

draw::workdir clamp
clamp::build
gds write [file join $draw::root build layout clamp.gds]
quit -noprompt
