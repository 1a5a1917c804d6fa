#!/usr/bin/env tclsh
# Prints the datasheet's pin table from the macro's LEF abstract (build/layout/damrow.lef, written
# by make layout): each pin's layer and rectangles in um from the macro's lower-left corner.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl lef.tcl]

set path [file join $root build layout damrow.lef]
if {[llength $argv] == 1} { set path [lindex $argv 0] }
if {[catch {lef::pins $path} abstract]} {
    puts stderr "pin_table: $abstract"
    exit 1
}

proc span {a b} { format "%.2f to %.2f" $a $b }

# Signal pins by x along the bottom edge, then the supply stripes by y
set signals {}
set supplies {}
dict for {name pin} [dict get $abstract pins] {
    foreach rect [dict get $pin rects] {
        lassign $rect layer x1 y1 x2 y2
        if {[dict get $pin use] in {POWER GROUND}} {
            lappend supplies [list $name $layer $x1 $y1 $x2 $y2]
        } else {
            lappend signals [list $name $layer $x1 $y1 $x2 $y2]
        }
    }
}
lassign [dict get $abstract size] width height
puts "Macro $width x $height um, [dict size [dict get $abstract pins]] pins."
puts ""
set rule "========= ======== ================ ================"
puts $rule
puts [string trimright [format "%-9s %-8s %-16s %-16s" Pin Layer "x (um)" "y (um)"]]
puts $rule
foreach row [concat [lsort -real -index 2 $signals] [lsort -real -index 3 $supplies]] {
    lassign $row name layer x1 y1 x2 y2
    puts [string trimright [format "%-9s %-8s %-16s %-16s" $name $layer [span $x1 $x2] [span $y1 $y2]]]
}
puts $rule
