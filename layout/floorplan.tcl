# FLOOR PLAN OF THE MACRO
# Every block script and layout/damrow.tcl read their positions from here. Heights are the
# drawn blocks' own, so a block that grows changes them here and nowhere else.

namespace eval floorplan {
    variable pitch 3.6              ;# column pitch, also the grid of the supply tracks
    variable columns 16
    variable decoder_pitches 5      ;# the decoder strip, left of column 0
    variable channel 2.4            ;# right of column 15: SAE spur, SLP spine and the clamp

    # Rows from the bottom edge
    variable pin_strip 1.3          ;# pins and their jogs onto the Metal4 track grid
    variable header_height 5.42
    variable dummy_height 3.0       ;# sense-enable delay: the dummy wordline row
    variable register_height 14.65
    variable column_height 49.28
    variable vdda_height 1.4        ;# the clamp's VDDA bus over the column tops

    # Metal4 tracks in every pitch, as {x1 x2} from the pitch's left edge. VSS and VDDP run
    # through every row below the columns, Q and D pass down to the pins.
    variable tracks {Q {0.20 0.44} D {0.68 0.92} DQ {0.70 0.94} VSS {1.20 1.58}
                     VDDP {2.00 2.38} VDDA {2.00 2.38} DQB {2.66 2.90}}
}

proc floorplan::track {net} {
    variable tracks
    return [dict get $tracks $net]
}

# Left edges
proc floorplan::decoder_x {} { return 0.0 }
proc floorplan::column_x {{column 0}} {
    variable pitch
    variable decoder_pitches
    return [expr {($decoder_pitches + $column) * $pitch}]
}
proc floorplan::channel_x {} {
    variable columns
    return [column_x $columns]
}
proc floorplan::width {} {
    variable channel
    return [expr {[channel_x] + $channel}]
}

# Bottom edges
proc floorplan::header_y {} {
    variable pin_strip
    return $pin_strip
}
proc floorplan::dummy_y {} {
    variable header_height
    return [expr {[header_y] + $header_height}]
}
proc floorplan::decoder_y {} { return [dummy_y] }
proc floorplan::register_y {} {
    variable dummy_height
    return [expr {[dummy_y] + $dummy_height}]
}
proc floorplan::column_y {} {
    variable register_height
    return [expr {[register_y] + $register_height}]
}
proc floorplan::vdda_y {} {
    variable column_height
    return [expr {[column_y] + $column_height}]
}
proc floorplan::height {} {
    variable vdda_height
    return [expr {[vdda_y] + $vdda_height}]
}
