# The macro: every drawn block placed on the floor plan, the wires between rows, the pins on the
# bottom edge, the supply stripes on Metal5, and the LEF abstract.

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here floorplan.tcl]

namespace eval damrow {
    variable blocks {column data_register decoder se_delay header clamp}
    variable grid 0.48              ;# Metal4 track pitch of the kit's technology LEF
    variable pin_width 0.24
}

# READ THE BLOCKS
# A cell that two blocks share (a gate) is read once.
proc damrow::read_blocks {} {
    variable blocks
    gds noduplicates true
    foreach block $blocks {
        set path [file join $draw::root build layout $block.gds]
        if {![file isfile $path]} { error "no $path: make build/layout/$block.gds first" }
        gds read $path
    }
}

# PLACEMENT
proc damrow::place_blocks {} {
    draw::place header xheader [floorplan::decoder_x] [floorplan::header_y]
    draw::place decoder xdecoder [floorplan::decoder_x] [floorplan::decoder_y]
    draw::place se_delay xtiming [floorplan::column_x 0] [floorplan::dummy_y]
    for {set i 0} {$i < $floorplan::columns} {incr i} {
        draw::place data_register xdata$i [floorplan::column_x $i] [floorplan::register_y]
        draw::place column xcol$i [floorplan::column_x $i] [floorplan::column_y]
    }
    draw::place clamp xclamp [floorplan::column_x 0] [floorplan::vdda_y]
}

# PINS
# A pin sits on the Metal4 track nearest its wire, and the wire jogs onto it in the pin strip.
# The column pitch is 7.5 tracks, so half the pitches jog right and half left. Of two wires 0.48
# apart, the one that jogs towards the other does so low in the strip and the other high, so
# that each jog passes under or over its neighbour's pin.
proc damrow::on_grid {x1 x2} {
    variable grid
    set centre [expr {($x1 + $x2) / 2.0}]
    return [expr {round($centre / $grid) * $grid}]
}

proc damrow::pin_wire {name x1 x2 top level} {
    variable pin_width
    set centre [on_grid $x1 $x2]
    set p1 [format %.3f [expr {$centre - $pin_width / 2}]]
    set p2 [format %.3f [expr {$centre + $pin_width / 2}]]
    set jog [dict get {low 0.50 high 0.95} $level]
    draw::rect m4 $x1 [expr {$jog - 0.24}] $x2 $top
    draw::rect m4 [expr {min($x1, $p1)}] [expr {$jog - 0.24}] [expr {max($x2, $p2)}] $jog
    draw::rect m4 $p1 0 $p2 $jog
    draw::pin $name m4 $p1 0 $p2 0.26
}

proc damrow::pins {} {
    set pitch $floorplan::pitch
    lassign [floorplan::track Q] q1 q2
    lassign [floorplan::track D] d1 d2

    # Controls, from the decoder and the header
    foreach {name x1 x2 level} {CLK 0.20 0.44 low CE 0.68 0.92 high WE 2.66 2.90 low
                                A0 3.80 4.04 high A1 4.28 4.52 low A2 6.26 6.50 low
                                A3 7.40 7.64 low PRE 7.88 8.12 high WL_EN 9.86 10.10 low} {
        pin_wire $name $x1 $x2 [floorplan::decoder_y] $level
    }
    pin_wire SLEEP 11.48 11.72 [floorplan::header_y] low

    # D from each register and Q from each column
    for {set i 0} {$i < $floorplan::columns} {incr i} {
        set x [floorplan::column_x $i]
        set even [expr {($floorplan::decoder_pitches + $i) % 2 == 0}]
        pin_wire D$i [expr {$x + $d1}] [expr {$x + $d2}] [floorplan::register_y] \
            [expr {$even ? "high" : "low"}]
        pin_wire Q$i [expr {$x + $q1}] [expr {$x + $q2}] [floorplan::column_y] \
            [expr {$even ? "low" : "high"}]
    }
}

# SLP SPINE
# Up the right channel from the header's SLP stub to the clamp's SLP bar, with a Metal3 stub onto
# the columns' SLP stripe (column y 2.65-2.95)
proc damrow::spine {} {
    variable clamp_slp
    set x1 [expr {[floorplan::channel_x] + 0.30}]
    set x2 [expr {$x1 + 0.24}]
    set top [expr {[floorplan::vdda_y] + $clamp_slp}]
    draw::rect m4 $x1 [floorplan::dummy_y] $x2 $top
    set y [expr {[floorplan::column_y] + 2.80}]
    draw::rect m3 [floorplan::channel_x] [expr {$y - 0.15}] [expr {$x2 + 0.03}] [expr {$y + 0.15}]
    draw::via via3 [expr {($x1 + $x2) / 2}] $y
}

# VDD SPINE
# Up the right channel from the lower VDD stripe to the clamp's VDD strap, so that both VDD
# stripes are one net inside the macro
proc damrow::vdd_spine {} {
    variable clamp_vdd
    set x1 [expr {[floorplan::channel_x] + 1.40}]
    set x2 [expr {$x1 + 0.40}]
    set bottom [expr {[floorplan::header_y] + 0.3}]
    set top [expr {[floorplan::vdda_y] + [lindex $clamp_vdd 2]}]
    draw::rect m4 $x1 $bottom $x2 $top
    return [list $x1 $x2]
}

# DECODER TO ROWS
# Metal3 jogs from a row's stub at the decoder's right edge onto the decoder's Metal4 bar
proc damrow::jog {x_bar y1 y2} {
    set edge [floorplan::column_x 0]
    draw::rect m3 [expr {$x_bar - 0.15}] $y1 [expr {$edge + 0.30}] $y2
    draw::via via3 $x_bar [expr {($y1 + $y2) / 2}]
}

proc damrow::row_signals {} {
    variable dummy_wlg
    variable dummy_weqb
    variable register_ckr
    # The decoder's bars: WLG and CKR 0.34 um, WEQB 0.82 um left of its right edge
    set edge [floorplan::column_x 0]
    set outer [expr {$edge - 0.34}]
    set inner [expr {$edge - 0.82}]
    set dummy [floorplan::dummy_y]
    jog $outer [expr {$dummy + [lindex $dummy_wlg 0]}] [expr {$dummy + [lindex $dummy_wlg 1]}]
    jog $inner [expr {$dummy + [lindex $dummy_weqb 0]}] [expr {$dummy + [lindex $dummy_weqb 1]}]
    set register [floorplan::register_y]
    jog $outer [expr {$register + [lindex $register_ckr 0]}] [expr {$register + [lindex $register_ckr 1]}]
}

# SUPPLY STRIPES
# Metal5 stripes across the whole width, with Via4 on every Metal4 strap of their net below
proc damrow::stripe {net y1 y2 straps} {
    draw::rect m5 0 $y1 [floorplan::width] $y2
    foreach strap $straps {
        lassign $strap x1 x2
        set x [expr {($x1 + $x2) / 2}]
        for {set y [expr {$y1 + 0.25}]} {$y + 0.25 <= $y2} {set y [expr {$y + 0.5}]} {
            draw::via via4 $x $y
        }
    }
    draw::pin $net m5 0 $y1 [floorplan::width] $y2
}

proc damrow::tracks {net pitches} {
    lassign [floorplan::track $net] x1 x2
    set straps {}
    foreach k $pitches {
        set base [expr {$k * $floorplan::pitch}]
        lappend straps [list [expr {$base + $x1}] [expr {$base + $x2}]]
    }
    return $straps
}

proc damrow::supplies {} {
    variable header_vdd
    variable clamp_vdd
    set all {}
    for {set k 0} {$k < $floorplan::decoder_pitches + $floorplan::columns} {incr k} { lappend all $k }
    set columns [lrange $all $floorplan::decoder_pitches end]
    set header [floorplan::header_y]
    set column [floorplan::column_y]

    # VDD: over the header and over the clamp, joined by the spine
    set spine [vdd_spine]
    stripe VDD [expr {$header + 0.3}] [expr {$header + 2.3}] [concat $header_vdd [list $spine]]
    lassign $clamp_vdd x1 x2 y
    set x [floorplan::column_x 0]
    set top [expr {[floorplan::vdda_y] + $y}]
    stripe VDD [expr {$top - 2.0}] $top [list [list [expr {$x + $x1}] [expr {$x + $x2}]]]

    # VSS: over the header, the sense amplifiers and the middle of the array. The decoder's VSS
    # straps reach these heights on the pitches named.
    stripe VSS [expr {$header + 2.9}] [expr {$header + 4.9}] [tracks VSS $all]
    stripe VSS [expr {$column + 5.0}] [expr {$column + 7.0}] [tracks VSS [concat {0 1 2 3} $columns]]
    stripe VSS [expr {$column + 33.0}] [expr {$column + 35.0}] [tracks VSS [concat {1 3} $columns]]
}

# MAIN
# Positions inside the blocks, in each block's own coordinates
namespace eval damrow {
    variable dummy_wlg {1.17 1.47}              ;# se_delay's WLG and WEQB stubs at its left edge
    variable dummy_weqb {1.68 1.98}
    variable register_ckr {3.69 3.99}           ;# data_register's CKR stripe
    variable clamp_slp -7.22                    ;# bottom of the clamp's SLP bar
    variable clamp_vdd {58.80 59.80 -0.2}       ;# clamp's VDD strap: x1 x2 and its top
    variable header_vdd {{11.00 11.24} {35.06 35.30} {38.66 38.90}}
}

draw::workdir damrow
damrow::read_blocks
draw::cell damrow [floorplan::width] [floorplan::height] {
    damrow::place_blocks
    damrow::pins
    damrow::spine
    damrow::row_signals
    damrow::supplies
}
load damrow
select top cell
port makeall
set inputs {CLK CE WE A0 A1 A2 A3 SLEEP PRE WL_EN}
for {set i 0} {$i < $floorplan::columns} {incr i} { lappend inputs D$i }
foreach name $inputs { port $name class input; port $name use signal }
for {set i 0} {$i < $floorplan::columns} {incr i} { port Q$i class output; port Q$i use signal }
port VDD class inout
port VDD use power
port VSS class inout
port VSS use ground
gds write [file join $draw::root build layout damrow.gds]
lef write [file join $draw::root build layout damrow] -hide
quit -noprompt
