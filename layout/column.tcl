# BITCELL AND ARRAY

namespace eval bitcell {
    variable width 3.6
    variable pitch 1.63     ;# cell height, BL edge at y=0, supply edge at y=pitch
    variable margin 0.70    ;# array edge to the first BL edge, set by the NWell below the end tie
    variable cells 16
}

proc bitcell::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# Offsets from the supply edge
proc bitcell::top {layer x0 dy0 x1 dy1} {
    variable pitch
    rect $layer $x0 [expr {$pitch + $dy0}] $x1 [expr {$pitch + $dy1}]
}

proc bitcell::draw {} {
    variable width
    variable pitch
    set h $pitch

    # WELL
    rect nwell 0.97 -0.39 2.67 [expr {$h + 0.46}]

    # ACTIVE
    # Left strip, BL to VSS
    rect ndiff 0.34 -0.15 0.66 0.15
    rect ndiff 0.34 0.15 0.53 0.43
    rect ndiff 0.34 0.43 0.66 1.27
    # Abutted substrate tie. Each cell draws only its own half, because a tie that crossed the
    # edge would get its pSD bloat over the neighbor's N+ source.
    rect psd 0.34 1.27 0.66 $h
    # Right strip, BLB to VSS
    rect ndiff 2.98 -0.15 3.30 0.15
    rect ndiff 3.11 0.15 3.30 0.43
    top ndiff 2.98 [expr {0.43 - $h}] 3.30 0.15
    # Pull-ups and source bar. The strips narrow to 0.27 only 0.07 below the gate, so the
    # gate end caps keep Gat.d to the wider drain part.
    rect pdiff 1.28 0.43 1.58 0.73
    rect pdiff 1.28 0.73 1.55 1.48
    rect pdiff 2.06 0.43 2.36 0.73
    rect pdiff 2.09 0.73 2.36 1.48
    top pdiff 1.28 -0.15 2.36 0.15
    # NWell tie, shared across the BL edge
    rect nsd 1.59 -0.15 2.01 0.15

    # POLY
    # Word line, one poly and strap per access gate
    rect poly 0.16 0.22 1.22 0.36
    rect poly 0.92 0.09 1.22 0.39
    rect poly 2.42 0.22 3.48 0.36
    rect poly 2.42 0.09 2.72 0.39
    # Gate qb, contact in the left gap
    rect poly 0.16 0.77 1.13 0.90
    rect poly 0.83 0.77 1.13 1.41
    rect poly 1.10 0.80 1.73 1.27
    # Gate q, contact in the right gap
    rect poly 1.91 0.80 2.81 1.27
    rect poly 2.51 0.77 3.48 0.90

    # CONTACTS
    rect ndc 0.42 -0.08 0.58 0.08
    rect ndc 0.42 0.50 0.58 0.66
    rect ndc 0.42 1.01 0.58 1.17
    rect psc 0.42 1.37 0.58 1.53
    rect ndc 3.06 -0.08 3.22 0.08
    rect ndc 3.06 0.50 3.22 0.66
    top ndc 3.06 -0.08 3.22 0.08
    rect pdc 1.35 0.50 1.51 0.66
    rect pdc 2.13 0.50 2.29 0.66
    top pdc 1.425 -0.08 1.585 0.08
    top pdc 2.015 -0.08 2.175 0.08
    rect nsc 1.72 -0.08 1.88 0.08
    rect pc 0.99 0.16 1.15 0.32
    rect pc 2.49 0.16 2.65 0.32
    rect pc 0.90 1.18 1.06 1.34
    rect pc 2.58 0.84 2.74 1.00

    # METAL1
    rect m1 0.40 -0.145 0.725 0.145
    rect m1 2.885 -0.145 3.22 0.145
    rect m1 1.65 -0.15 1.95 0.15
    rect m1 0.94 0.095 1.40 0.32
    rect m1 2.20 0.095 2.70 0.32
    # The storage nodes cross in Metal1 over the pull-up gates. q runs from its drains to the
    # right gap, and qb climbs over PD2 and runs back above it to the left gap.
    rect m1 0.37 0.50 1.56 0.66
    rect m1 1.35 0.50 1.51 1.00
    rect m1 1.35 0.84 2.79 1.00
    rect m1 2.08 0.50 3.27 0.66
    rect m1 3.06 0.50 3.27 1.34
    rect m1 0.85 1.18 3.27 1.34
    # Supply edge
    rect m1 0.42 0.96 0.58 $h
    top m1 0.37 -0.105 1.195 0.105
    top m1 1.375 -0.105 2.225 0.105
    top m1 2.405 -0.105 3.27 0.105

    # VIA1 AND METAL2
    rect m2 0.50 -0.145 0.74 [expr {$h + 0.145}]
    rect m2 2.86 -0.145 3.10 [expr {$h + 0.145}]
    rect m2 1.70 -0.145 1.90 [expr {$h + 0.145}]
    rect m2 0.955 0.105 1.245 0.80
    rect m2 2.355 0.105 2.645 0.80
    top m2 0.95 -0.25 1.25 0.25
    top m2 2.35 -0.25 2.65 0.25
    rect via1 0.52 -0.10 0.72 0.10
    rect via1 2.89 -0.10 3.09 0.10
    rect via1 1.70 -0.10 1.90 0.10
    rect via1 1.00 0.11 1.20 0.31
    rect via1 2.40 0.11 2.60 0.31
    top via1 0.95 -0.10 1.15 0.10
    top via1 2.45 -0.10 2.65 0.10
    top via1 1.70 -0.10 1.90 0.10

    # VIA2 AND METAL3
    rect m3 0 -0.25 $width 0.25
    rect m3 0 0.55 $width 0.85
    top m3 0 -0.25 $width 0.25
    rect via2 1.70 -0.10 1.90 0.10
    rect via2 1.00 0.60 1.20 0.80
    rect via2 2.40 0.60 2.60 0.80
    top via2 0.95 -0.10 1.15 0.10
    top via2 2.45 -0.10 2.65 0.10

    # LABELS
    box 0.55 0.60 0.69 0.70
    label BL FreeSans 0.1 0 0 0 c m2
    box 2.91 0.60 3.05 0.70
    label BLB FreeSans 0.1 0 0 0 c m2
    box 0.20 0.65 0.30 0.75
    label WL FreeSans 0.1 0 0 0 c m3
    box 0.20 -0.05 0.30 0.05
    label VDDA FreeSans 0.1 0 0 0 c m3
    box 0.20 [expr {$h - 0.05}] 0.30 [expr {$h + 0.05}]
    label VSS FreeSans 0.1 0 0 0 c m3
    box 0.80 0.54 0.90 0.62
    label q FreeSans 0.1 0 0 0 c m1
    box 2.50 0.54 2.60 0.62
    label qb FreeSans 0.1 0 0 0 c m1
}

# Metal3 stripes of the array, bottom to top, as {net y0 y1}
proc bitcell::stripes {} {
    variable pitch
    variable margin
    variable cells
    set out {}
    for {set n 0} {$n <= $cells} {incr n} {
        set edge [expr {$margin + $n * $pitch}]
        if {$n % 2 == 0} {
            lappend out [list VDDA [expr {$edge - 0.25}] [expr {$edge + 0.25}]]
            if {$n < $cells} {
                lappend out [list WL$n [expr {$edge + 0.55}] [expr {$edge + 0.85}]]
            }
        } else {
            set next [expr {$edge + $pitch}]
            lappend out [list VSS [expr {$edge - 0.25}] [expr {$edge + 0.25}]]
            lappend out [list WL$n [expr {$next - 0.85}] [expr {$next - 0.55}]]
        }
    }
    set rounded {}
    foreach stripe $out {
        lassign $stripe net y0 y1
        lappend rounded [list $net [expr {round(1000 * $y0) / 1000.0}] [expr {round(1000 * $y1) / 1000.0}]]
    }
    return [lsort -real -index 1 $rounded]
}

proc bitcell::height {} {
    variable pitch
    variable margin
    variable cells
    return [expr {round(100 * (2 * $margin + $cells * $pitch)) / 100.0}]
}

# Called with the empty array cell loaded. A bitcell.mag left on disk is ignored.
proc bitcell::draw_array {} {
    variable width
    variable pitch
    variable margin
    variable cells
    set array [cellname list self]
    if {[cellname list exists bitcell] eq 0} {
        cellname create bitcell
        load bitcell
        draw
        load $array
    }

    # Cell 2k as drawn, 2k+1 mirrored about their shared supply edge
    for {set n 0} {$n < $cells} {incr n} {
        box 0 0 0 0
        if {$n % 2 == 0} {
            getcell bitcell child 0 0 parent 0 [expr {$margin + $n * $pitch}]
        } else {
            getcell bitcell v child 0 0 parent 0 [expr {$margin + ($n + 1) * $pitch}]
        }
        identify xcell$n
    }
    select clear

    # Full-height bitlines and the Metal3 stripes again at this level, to carry the port labels
    set top [height]
    rect m2 0.50 0 0.74 $top
    rect m2 2.86 0 3.10 $top
    foreach stripe [stripes] {
        lassign $stripe net y0 y1
        rect m3 0 $y0 $width $y1
    }
}

# PRECHARGE AND EQUALIZE

namespace eval precharge {
    variable width 3.6
    variable height 1.54
}

proc precharge::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# The three PMOS share one diffusion strip, ordered VDDP | PBL | BL | PEQ |
# BLB | PBLB | VDDP, with the gates as fingers of one poly comb. The NWell
# margins leave no room for a separate ntap, so it is butted to the left
# VDDP source. BL and BLB see the same diffusion and nearly the same wiring,
# and the PRE_B stack sits on the axis between them so that the PRE_B edge
# couples equally into both.
proc precharge::draw {} {
    variable width
    variable height

    # WELL AND TAP
    rect nwell 0.31 0.31 3.29 1.23
    rect nsd 0.55 0.62 0.87 0.92
    rect nsc 0.62 0.69 0.78 0.85

    # DIFFUSION
    # The strip narrows to 0.2 for PEQ. The narrow part extends 0.08 past
    # each side of its gate to keep the poly clear of the 0.3 diffusion.
    rect pdiff 0.87 0.62 1.70 0.92
    rect pdiff 1.70 0.62 1.99 0.82
    rect pdiff 1.99 0.62 2.80 0.92
    foreach x {0.96 1.47 2.06 2.57} {
        rect pdc $x 0.69 [expr {$x + 0.16}] 0.85
    }

    # GATE COMB
    foreach x {1.23 1.78 2.33} {
        rect poly $x 0.26 [expr {$x + 0.13}] 1.10
    }
    rect poly 1.23 0.26 2.46 0.44
    rect poly 1.695 0.14 1.995 0.44
    rect pc 1.765 0.21 1.925 0.37

    # VDDP
    rect m1 0.57 0.635 1.12 0.915
    rect m1 2.57 0.635 2.73 0.915
    rect m1 0.96 0.915 1.12 1.10
    rect m1 2.57 0.915 2.73 1.10
    rect m1 0.96 1.10 2.73 1.31
    rect via1 1.745 1.105 1.945 1.305
    rect m2 1.47 1.105 2.22 1.305
    rect via2 1.745 1.105 1.945 1.305

    # BITLINES
    rect m2 0.50 0 0.74 $height
    rect m2 2.86 0 3.10 $height
    rect m1 1.38 0.625 1.70 0.915
    rect m1 1.99 0.625 2.31 0.915
    rect via1 1.45 0.67 1.65 0.87
    rect via1 2.04 0.67 2.24 0.87
    rect m2 0.74 0.67 1.695 0.87
    rect m2 1.995 0.67 2.86 0.87

    # PRE_B
    rect m1 1.665 0.145 2.025 0.435
    rect via1 1.745 0.19 1.945 0.39
    rect m2 1.595 0.145 2.095 0.435
    rect via2 1.745 0.19 1.945 0.39

    # GLOBAL STRIPES
    rect m3 0 0.18 $width 0.48
    rect m3 0 0.85 $width 1.35
}

proc precharge::label_ports {} {
    variable height
    foreach {name layer x0 y0 x1 y1} [list \
        BL m2 0.50 0 0.74 $height \
        BLB m2 2.86 0 3.10 $height \
        PRE_B m3 0.10 0.18 0.40 0.48 \
        VDDP m3 0.10 0.85 0.40 1.35] {
        box values $x0 $y0 $x1 $y1
        label $name FreeSans 0.1 0 0 0 c $layer
    }
}

# WRITE DRIVER

namespace eval write_driver {
    variable width 3.6
    variable height 2.06
}

proc write_driver::rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# One active row holds both stacks, BL | WEN | DQB | VSS on the left and its
# mirror on the right, with the substrate tie butted between the two VSS
# sources. Each data gate has its pin track on the far side of the column.
# DQB crosses over on Metal1 and DQ on Metal2, with DQ's Via1 placed below
# the DQB wire.
proc write_driver::draw {} {
    variable width
    variable height

    # ACTIVE ROW
    rect ndiff 0.45 0.49 1.60 1.09
    rect psd 1.60 0.49 2.00 1.09
    rect ndiff 2.00 0.49 3.15 1.09
    foreach x {0.52 1.34 2.10 2.92} {
        rect ndc $x 0.71 [expr {$x + 0.16}] 0.87
    }
    rect psc 1.72 0.71 1.88 0.87

    # GATES
    # Each contact pad is offset away from the neighbouring finger, because a
    # centred 0.3 pad leaves only 0.095 to it.
    rect poly 0.79 0.12 0.92 1.27
    rect poly 0.62 0.12 0.92 0.42
    rect pc 0.69 0.19 0.85 0.35
    rect poly 2.68 0.12 2.81 1.27
    rect poly 2.68 0.12 2.98 0.42
    rect pc 2.75 0.19 2.91 0.35
    rect poly 1.10 0.31 1.23 1.46
    rect poly 1.10 1.16 1.40 1.46
    rect pc 1.17 1.23 1.33 1.39
    rect poly 2.37 0.31 2.50 1.46
    rect poly 2.20 1.16 2.50 1.46
    rect pc 2.27 1.23 2.43 1.39

    # BITLINES
    rect m2 0.50 0 0.74 $height
    rect m2 2.86 0 3.10 $height
    rect m1 0.30 0.645 0.725 0.935
    rect via1 0.52 0.69 0.72 0.89
    rect m1 2.875 0.645 3.30 0.935
    rect via1 2.88 0.69 3.08 0.89

    # VSS
    rect m1 1.34 0.66 2.26 0.92
    rect via1 1.70 0.69 1.90 0.89
    rect m2 1.55 0.69 2.05 0.98
    rect via2 1.70 0.78 1.90 0.98

    # WEN
    rect m1 0.69 0.14 1.25 0.40
    rect via1 0.995 0.17 1.195 0.37
    rect m2 0.95 0.17 1.45 0.46
    rect via2 0.995 0.23 1.195 0.43
    rect m1 2.35 0.14 2.91 0.40
    rect via1 2.405 0.17 2.605 0.37
    rect m2 2.15 0.17 2.65 0.46
    rect via2 2.405 0.23 2.605 0.43

    # DQ
    rect m1 2.10 1.165 2.60 1.455
    rect via1 2.25 1.21 2.45 1.41
    rect m2 0.95 1.21 2.495 1.41
    rect m2 0.95 1.21 1.25 1.84
    rect via2 0.995 1.64 1.195 1.84
    rect m3 0.70 1.58 1.25 1.88
    rect via3 0.72 1.63 0.92 1.83
    rect m4 0.70 1.34 0.94 1.94

    # DQB
    rect m1 1.17 1.18 1.33 1.845
    rect m1 1.17 1.635 2.65 1.845
    rect via1 2.405 1.64 2.605 1.84
    rect m2 1.90 1.64 2.65 1.84
    rect via2 2.405 1.64 2.605 1.84
    rect m3 2.35 1.58 2.90 1.88
    rect via3 2.68 1.63 2.88 1.83
    rect m4 2.66 1.34 2.90 1.94

    # GLOBAL STRIPES
    rect m3 0 0.18 $width 0.48
    rect m3 0 0.78 $width 1.28
}

proc write_driver::label_ports {} {
    variable height
    foreach {name layer x0 y0 x1 y1} [list \
        BL m2 0.50 0 0.74 $height \
        BLB m2 2.86 0 3.10 $height \
        WEN m3 0.10 0.18 0.40 0.48 \
        VSS m3 0.10 0.78 0.40 1.28 \
        DQ m4 0.70 1.34 0.94 1.94 \
        DQB m4 2.66 1.34 2.90 1.94] {
        box values $x0 $y0 $x1 $y1
        label $name FreeSans 0.1 0 0 0 c $layer
    }
}

# SENSE AMPLIFIER

namespace eval sense_amp {
    variable width 3.6
    variable height 17.00
}

# PRIMITIVES

# Shapes are given by x and depth below the top edge, so the rows read top to bottom.
proc sense_amp::frame {x1 d1 x2 d2} {
    variable height
    box [format %.3f $x1] [format %.3f [expr {$height - $d2}]] \
        [format %.3f $x2] [format %.3f [expr {$height - $d1}]]
}

proc sense_amp::rect {layer x1 d1 x2 d2} {
    frame $x1 $d1 $x2 $d2
    paint $layer
}

# Paints a shape and its image about the vertical centre line.
proc sense_amp::mirror {layer x1 d1 x2 d2} {
    variable width
    rect $layer $x1 $d1 $x2 $d2
    rect $layer [expr {$width - $x2}] $d1 [expr {$width - $x1}] $d2
}

proc sense_amp::via {layer x d} {
    rect $layer [expr {$x - 0.1}] [expr {$d - 0.1}] [expr {$x + 0.1}] [expr {$d + 0.1}]
}

proc sense_amp::mirror_via {layer x d} {
    variable width
    via $layer $x $d
    via $layer [expr {$width - $x}] $d
}

proc sense_amp::pin {name layer x1 d1 x2 d2} {
    frame $x1 $d1 $x2 $d2
    label $name FreeSans 0.1 0 0 0 c $layer
}

# SUPPLIES, WELLS AND TAPS

proc sense_amp::supplies {} {
    # substrate ties, top, middle and bottom
    foreach {d1 d2} {0.35 0.65  9.83 10.13  16.35 16.65} {
        rect psd 0.60 $d1 3.00 $d2
        foreach x {0.70 1.04 1.38 1.72 2.06 2.40 2.74} {
            rect psc $x [expr {$d1 + 0.07}] [expr {$x + 0.16}] [expr {$d1 + 0.23}]
        }
    }
    rect m1 0.12 0.35 3.48 0.65
    rect m1 0.50 9.78 3.48 10.08
    rect m1 0.50 16.35 3.48 16.65

    # VSS rails; the left one stops short of the VDDP rail and matches the right one beside the core
    rect m1 3.28 0.35 3.48 16.65
    rect m1 0.12 0.35 0.32 7.00

    # NWells, each with its own tie strap, joined by the left VDDP rail
    rect nwell 0.31 4.68 3.29 8.87
    rect nwell 0.31 11.43 3.29 15.09
    foreach {d1 d2} {7.31 7.61  12.93 13.23} {
        rect nsd 0.62 $d1 2.98 $d2
        foreach x {0.88 1.22 1.56 1.90 2.24 2.58} {
            rect nsc $x [expr {$d1 + 0.07}] [expr {$x + 0.16}] [expr {$d1 + 0.23}]
        }
        rect m1 0.12 $d1 3.10 $d2
    }
    rect m1 0.12 7.31 0.32 13.23
}

# FOOT

# One finger with its gate on the centre line, so that SAE drops straight down on Metal2.
proc sense_amp::foot {} {
    rect ndiff 1.395 1.00 2.205 1.41
    rect poly 1.735 0.82 1.865 1.48
    rect poly 1.65 1.48 1.95 1.78
    rect ndc 1.465 1.125 1.625 1.285
    rect ndc 1.975 1.125 2.135 1.285
    rect pc 1.72 1.55 1.88 1.71

    # source up to the tie strap, drain over to the TAIL strap
    rect m1 1.975 0.65 2.135 1.335
    rect m1 1.12 1.125 1.675 1.285
    rect m1 1.12 1.125 1.28 2.10

    # unconnected TAIL stub mirroring the drain wire, so that BL and BLB see the same TAIL
    rect m1 2.32 1.125 2.48 2.10

    # SAE
    rect m1 1.61 1.525 1.99 1.765
    via via1 1.80 1.63
}

# INPUT PAIR

# Each input device is two 0.36 fingers around its own drain, sharing TAIL with the other half.
proc sense_amp::input_pair {} {
    rect ndiff 0.61 2.45 2.99 2.81
    mirror poly 0.95 2.27 1.09 2.95
    mirror poly 1.47 2.27 1.61 2.95
    mirror poly 0.73 2.95 1.61 3.25

    # field poly at the row ends, so that the outer fingers see a neighbour as the inner
    # ones do; it runs up to the VSS rails to avoid nodes with no DC path in the netlist
    mirror poly 0.40 1.43 0.54 2.99
    mirror poly 0.24 1.13 0.54 1.43
    mirror pc 0.31 1.20 0.47 1.36
    mirror m1 0.12 1.20 0.52 1.36

    foreach x {0.68 1.20 1.72 2.24 2.76} {
        rect ndc $x 2.55 [expr {$x + 0.16}] 2.71
    }
    mirror pc 0.80 3.02 0.96 3.18

    # TAIL strap
    rect m1 0.63 2.00 2.97 2.20
    foreach x {0.68 1.72 2.76} {
        rect m1 [expr {$x - 0.05}] 2.55 [expr {$x + 0.21}] 2.71
        rect m1 $x 2.20 [expr {$x + 0.16}] 2.55
    }

    # X1 and X2 down to the latch
    mirror m1 1.20 2.50 1.36 3.93

    # BL and BLB from the top edge onto the gate bars
    mirror m2 0.50 0.00 0.74 3.245
    mirror_via via1 0.62 3.10
    mirror m1 0.515 2.955 0.725 3.245
    mirror m1 0.725 3.02 1.01 3.18
}

# LATCH

# The cross-coupled gates meet their drains in the gap over the NWell edge. The two
# contacts sit at different depths, because their poly pads would otherwise touch.
proc sense_amp::latch {} {
    rect ndiff 0.61 3.65 1.43 4.18
    rect ndiff 2.17 3.65 2.99 4.18
    mirror ndc 1.20 3.72 1.36 3.88
    mirror ndc 0.68 3.95 0.84 4.11

    # latch PMOS and SAE reset PMOS in one row
    rect pdiff 0.62 5.41 2.98 5.71
    rect pdiff 1.16 5.41 2.44 5.98
    mirror poly 0.96 5.23 1.09 6.37
    foreach x {0.69 1.20 2.24 2.75} {
        rect pdc $x 5.48 [expr {$x + 0.16}] 5.64
    }
    rect pdc 1.72 5.75 1.88 5.91

    # gate lines, each NMOS joined to its PMOS by a jog under the drain wire
    mirror poly 0.95 3.47 1.09 4.38
    mirror poly 0.95 4.25 1.61 4.38
    mirror poly 1.47 4.25 1.61 6.16
    rect poly 1.79 4.56 2.13 4.86
    rect pc 1.86 4.63 2.02 4.79
    rect poly 1.47 5.04 1.81 5.34
    rect pc 1.58 5.11 1.74 5.27

    # X1 and X2 on to Metal2
    mirror_via via1 1.21 3.80
    mirror m1 1.065 3.695 1.355 3.905
    mirror m2 1.11 3.655 1.31 7.04

    # OUT and OUTB share every vertical wire in mirror image and differ only in the depth of
    # their cross-over, so the stubs past each corner are deliberate
    mirror m1 0.68 3.90 0.84 5.27
    mirror m1 1.20 4.63 1.36 5.69
    mirror m1 0.615 5.085 0.905 5.295
    mirror_via via1 0.76 5.19
    mirror m2 0.66 5.04 0.86 8.93
    rect m1 0.68 4.63 2.02 4.79
    rect m1 1.86 4.58 2.02 4.84
    rect m1 1.58 5.11 2.92 5.27
    rect m1 1.58 5.06 1.74 5.32

    # VDDP strap under the row
    mirror m1 0.64 5.48 0.90 5.64
    mirror m1 0.69 5.64 0.85 7.31
    rect m1 1.72 5.70 1.88 6.21
    rect m1 0.69 6.03 2.91 6.21
}

# RESET

# The w=0.15 devices need dog-bone pads for their contacts.
proc sense_amp::reset {} {
    # SAE bar to the reset gates, and SAE down the centre line
    rect poly 0.96 6.37 2.64 6.67
    rect pc 1.72 6.44 1.88 6.60
    rect m1 1.61 6.39 1.99 6.63
    via via1 1.80 6.52
    rect m2 1.70 1.48 1.90 6.67

    rect pdiff 1.06 6.74 2.54 6.89
    mirror pdiff 1.06 6.74 1.36 7.04
    rect pdiff 1.63 6.74 1.97 7.04
    mirror poly 1.43 6.67 1.56 7.07
    mirror pdc 1.13 6.81 1.29 6.97
    rect pdc 1.72 6.81 1.88 6.97

    mirror_via via1 1.21 6.89
    mirror m1 1.06 6.745 1.36 7.055
    rect m1 1.67 6.81 1.93 6.97
    rect m1 1.72 6.97 1.88 7.31
}

# BUFFERS

# Two mirrored inverters with their outputs on the inside and their inputs reached from outside.
proc sense_amp::buffers {} {
    mirror pdiff 0.885 7.96 1.695 8.56
    mirror ndiff 0.885 9.18 1.695 9.48
    mirror poly 1.225 7.78 1.355 9.66
    mirror poly 0.885 8.63 1.355 8.93
    mirror pdc 0.955 8.03 1.115 8.19
    mirror pdc 1.465 8.33 1.625 8.49
    mirror ndc 0.955 9.25 1.115 9.41
    mirror ndc 1.465 9.25 1.625 9.41
    mirror pc 0.955 8.70 1.115 8.86

    # VDDP up, VSS down
    mirror m1 0.955 7.61 1.115 8.24
    mirror m1 0.955 9.20 1.115 9.78

    # OUT and OUTB from Metal2 onto the gates
    mirror m1 0.615 8.675 1.165 8.885
    mirror_via via1 0.76 8.78

    # SET and RESET on to Metal2, then over to the NOR gates
    mirror m1 1.465 8.28 1.625 9.46
    mirror m1 1.40 8.765 1.69 8.975
    mirror_via via1 1.545 8.87
    mirror m2 1.445 8.725 1.645 10.525
    mirror m2 1.00 10.325 1.645 10.525
}

# SR LATCH

# NMOS over PMOS with straight gates: SET, QL, QLB, RESET from left to right.
proc sense_amp::sr_latch {} {
    rect ndiff 0.63 10.68 2.97 10.98
    rect pdiff 0.63 11.98 2.97 12.58
    mirror poly 0.97 10.275 1.10 12.76
    mirror poly 1.48 10.50 1.61 12.76

    # SET and RESET gate contacts from above
    mirror poly 0.995 10.275 1.295 10.575
    mirror pc 1.065 10.345 1.225 10.505
    mirror m1 1.04 10.27 1.36 10.57
    mirror_via via1 1.145 10.425

    foreach x {0.70 1.21 1.72 2.23 2.74} {
        rect ndc $x 10.75 [expr {$x + 0.16}] 10.91
    }
    mirror pdc 0.70 12.05 0.86 12.21
    rect pdc 1.72 12.35 1.88 12.51

    # VSS up to the middle strap
    mirror m1 0.70 10.08 0.86 10.96
    rect m1 1.72 10.08 1.88 10.96

    # cross-coupling, QLB first and QL below it
    rect poly 1.80 11.13 2.12 11.43
    rect pc 1.87 11.20 2.03 11.36
    rect poly 1.48 11.61 1.80 11.91
    rect pc 1.57 11.68 1.73 11.84
    mirror m1 1.16 10.75 1.42 10.91

    rect m1 1.21 10.91 1.37 11.36
    rect m1 0.70 11.20 2.03 11.36
    rect m1 1.87 11.15 2.03 11.41
    rect m1 0.675 11.20 0.885 12.275

    rect m1 2.23 10.91 2.39 11.84
    rect m1 1.57 11.68 2.90 11.84
    rect m1 1.57 11.63 1.73 11.89
    rect m1 2.74 11.68 2.90 12.26

    # VDDP down, QLB on to Metal2 for the driver
    rect m1 1.72 12.30 1.88 12.93
    via via1 0.78 12.13
    rect m2 0.68 11.985 0.88 15.145
}

# Q DRIVER AND SLEEP PULL-DOWN

# Kept to the left, under the Q track, so that Q needs no more than a short Metal2 hop.
proc sense_amp::driver {} {
    rect pdiff 0.62 13.58 1.43 14.78
    rect ndiff 0.62 15.40 1.40 16.00
    rect ndiff 0.62 15.40 1.94 15.70
    rect poly 0.96 13.40 1.09 16.18
    rect poly 0.66 14.85 1.09 15.15
    rect pc 0.73 14.92 0.89 15.08

    foreach d {13.65 13.99} {
        rect pdc 0.69 $d 0.85 [expr {$d + 0.16}]
    }
    foreach d {13.87 14.21 14.55} {
        rect pdc 1.20 $d 1.36 [expr {$d + 0.16}]
    }
    rect ndc 0.69 15.77 0.85 15.93
    rect ndc 1.20 15.47 1.36 15.63
    rect ndc 1.71 15.47 1.87 15.63

    rect m1 0.69 13.23 0.85 14.20
    rect m1 0.69 15.72 0.85 16.35
    rect m1 1.66 15.47 1.92 15.63
    rect m1 1.71 15.63 1.87 16.35

    # QLB from Metal2 onto the gate
    rect m1 0.635 14.84 0.94 15.16
    via via1 0.78 15.00

    # SLP gate contact from above the NMOS
    rect poly 1.47 15.03 1.60 15.88
    rect poly 1.60 15.03 1.90 15.33
    rect pc 1.67 15.10 1.83 15.26
    rect m1 1.605 14.97 1.895 15.285
    via via1 1.75 15.18
    rect m2 1.65 14.055 1.85 15.325

    # Q through the full stack to its Metal4 pad
    rect m1 1.20 13.82 1.36 15.68
    rect m1 1.175 15.40 1.385 15.695
    via via1 1.28 15.55
    rect m2 0.175 15.45 1.425 15.65
    via via2 0.32 15.55
    rect m3 0.13 15.36 0.51 15.74
    via via3 0.32 15.55
    rect m4 0.20 15.24 0.44 15.86
}

# METAL3 STRIPES

# Via stack from a Metal1 strap up to a stripe.
proc sense_amp::strap_stack {x d} {
    via via1 $x $d
    rect m2 [expr {$x - 0.19}] [expr {$d - 0.19}] [expr {$x + 0.19}] [expr {$d + 0.19}]
    via via2 $x $d
}

# Depths of the stripes, also used for the pin labels.
namespace eval sense_amp {
    variable stripes {
        SAE  5.45 5.75
        VDDP 7.21 7.71
        VSS  9.68 10.18
        VDDP 12.83 13.33
        SLP  14.05 14.35
        VSS  16.25 16.75
    }
}

# No stripe crosses BL or BLB, to keep the bitlines light, and the foot reaches VSS through
# the rails. Supply stacks keep out of the x range where the assembler drops Via3 onto the
# same stripe. The one exception, on VDDP at x 2.30, is legal as a stacked via.
proc sense_amp::stripes {} {
    variable width
    variable stripes
    foreach {net d1 d2} $stripes {
        rect m3 0 $d1 $width $d2
    }

    via via2 1.80 5.60
    strap_stack 1.30 7.46
    strap_stack 2.30 7.46
    strap_stack 0.70 9.93
    strap_stack 2.90 9.93
    strap_stack 1.30 13.08
    strap_stack 2.30 13.08
    via via2 1.75 14.20
    strap_stack 0.90 16.50
    strap_stack 2.70 16.50
}

proc sense_amp::draw {} {
    supplies
    foot
    input_pair
    latch
    reset
    buffers
    sr_latch
    driver
    stripes
}

proc sense_amp::label_pins {} {
    variable width
    variable stripes
    pin BL m2 0.50 0.00 0.74 0.30
    pin BLB m2 2.86 0.00 3.10 0.30
    foreach {net d1 d2} $stripes {
        pin $net m3 0 $d1 $width $d2
    }
    pin Q m4 0.20 15.24 0.44 15.86
}

# COLUMN

# Every block is 3.6 um wide with its lower-left corner at the origin, and the blocks stack edge to
# edge. BL and BLB run on Metal2 at x 0.50-0.74 and 2.86-3.10, the nets that cross the macro on
# horizontal Metal3 stripes, and Metal4 holds the column's own vertical tracks. The kit's ntap and
# ptap types give nBuLay and SUBCUT in this Magic, so every tie is drawn as nsd or psd instead.
namespace eval column {
    variable width 3.6
    variable spacer 1.2         ;# NW.b1: the array's VDDA well and the periphery's VDDP well 1.8 apart

    # Metal4 tracks, x ranges
    variable tracks {Q {0.20 0.44} DQ {0.70 0.94} VSS {1.20 1.58} VDDP {2.00 2.38}
                     VDDA {2.00 2.38} DQB {2.66 2.90}}
}

proc column::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc column::pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}

# Each block as its own cell, with its abutment box
proc column::block {name height draw args} {
    variable width
    load $name -force
    foreach step [concat [list $draw] $args] { $step }
    property FIXED_BBOX [list 0 0 $width $height]
    save $name
}

# Via3 from a horizontal supply stripe to the strap on its track
proc column::tap {net y1 y2} {
    variable tracks
    lassign [dict get $tracks $net] x1 x2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc column::build {} {
    variable width
    variable spacer
    variable tracks

    # BLOCKS
    block sense_amp $sense_amp::height sense_amp::draw sense_amp::label_pins
    block write_driver $write_driver::height write_driver::draw write_driver::label_ports
    block precharge $precharge::height precharge::draw precharge::label_ports
    load bitcell -force
    bitcell::draw
    save bitcell
    block bitcell_array [bitcell::height] bitcell::draw_array

    # STACK
    # Sense amplifier at the bottom edge, where Q leaves, and the array on top
    load column -force
    set y 0
    set base [dict create]
    foreach {name height} [list sense_amp $sense_amp::height write_driver $write_driver::height \
                               precharge $precharge::height spacer $spacer \
                               bitcell_array [bitcell::height]] {
        dict set base $name $y
        if {$name ne "spacer"} {
            box 0 $y 0 $y
            getcell $name child 0 0 parent 0 $y
            identify x$name
        }
        set y [expr {$y + $height}]
    }
    set top $y
    select clear

    # Bitlines across the spacer
    set y1 [dict get $base spacer]
    set y2 [expr {$y1 + $spacer}]
    rect m2 0.50 $y1 0.74 $y2
    rect m2 2.86 $y1 3.10 $y2

    # SUPPLY STRAPS
    set periphery [dict get $base spacer]
    set array [dict get $base bitcell_array]
    rect m4 {*}[lindex [dict get $tracks VSS] 0] 0 [lindex [dict get $tracks VSS] 1] $top
    rect m4 [lindex [dict get $tracks VDDP] 0] 0 [lindex [dict get $tracks VDDP] 1] $periphery
    rect m4 [lindex [dict get $tracks VDDA] 0] $array [lindex [dict get $tracks VDDA] 1] $top

    set sa [dict get $base sense_amp]
    foreach {net d1 d2} $sense_amp::stripes {
        if {$net in {VSS VDDP}} {
            tap $net [expr {$sa + $sense_amp::height - $d2}] [expr {$sa + $sense_amp::height - $d1}]
        }
    }
    set wd [dict get $base write_driver]
    tap VSS [expr {$wd + 0.78}] [expr {$wd + 1.28}]
    set pre [dict get $base precharge]
    tap VDDP [expr {$pre + 0.85}] [expr {$pre + 1.35}]
    foreach stripe [bitcell::stripes] {
        lassign $stripe net y1 y2
        if {$net in {VSS VDDA}} {
            tap $net [expr {$array + $y1}] [expr {$array + $y2}]
        }
    }

    # PER-COLUMN PINS
    # Q, DQ and DQB run down their tracks to the bottom edge, toward the data register and Q pin
    lassign [dict get $tracks Q] x1 x2
    rect m4 $x1 0 $x2 [expr {$sa + 1.76}]
    foreach net {DQ DQB} {
        lassign [dict get $tracks $net] x1 x2
        rect m4 $x1 0 $x2 [expr {$wd + 1.94}]
    }

    # LABELS
    foreach net {Q DQ DQB VSS VDDP} {
        lassign [dict get $tracks $net] x1 x2
        pin $net m4 $x1 0 $x2 0.3
    }
    lassign [dict get $tracks VDDA] x1 x2
    pin VDDA m4 $x1 [expr {$top - 0.3}] $x2 $top
    foreach {net d1 d2} $sense_amp::stripes {
        if {$net in {SAE SLP}} {
            pin $net m3 0 [expr {$sa + $sense_amp::height - $d2}] 0.3 [expr {$sa + $sense_amp::height - $d1}]
        }
    }
    pin WEN m3 0 [expr {$wd + 0.18}] 0.3 [expr {$wd + 0.48}]
    pin PRE_B m3 0 [expr {$pre + 0.18}] 0.3 [expr {$pre + 0.48}]
    foreach stripe [bitcell::stripes] {
        lassign $stripe net y1 y2
        if {[string match WL* $net]} {
            pin $net m3 0 [expr {$array + $y1}] 0.3 [expr {$array + $y2}]
        }
    }
    property FIXED_BBOX [list 0 0 $width $top]
    save column
    puts "column: $width x $top um"
}

# MAIN

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# A stale .mag would be loaded under the new paint.
foreach stale [glob -nocomplain *.mag] {
    file delete $stale
}
column::build
gds write column.gds
quit -noprompt
