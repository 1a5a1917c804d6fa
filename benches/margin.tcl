#!/usr/bin/env tclsh
# Prints the noise margin of a butterfly that a bench wrote with wrdata as four pairs:
# q forced and qb, then qb forced and q.
#   tclsh benches/margin.tcl FILE FIGURE     (FILE in $SIGNOFF_DIR)

set here [file dirname [info script]]
source [file join $here .. tcl spiceread.tcl]
source [file join $here .. tcl butterfly.tcl]

lassign $argv file figure
if {$figure eq "" || ![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "usage: tclsh benches/margin.tcl FILE FIGURE, with SIGNOFF_DIR set"
    exit 2
}

set rows [spiceread::table [file join $::env(SIGNOFF_DIR) $file] 8]
set right {}
set left {}
foreach row $rows {
    lappend right [list [lindex $row 1] [lindex $row 3]]
    lappend left [list [lindex $row 5] [lindex $row 7]]
}
set margin [dict get [butterfly::squares $right $left] margin]
puts "$figure = [format %.2f [expr {1000.0 * $margin}]]"
