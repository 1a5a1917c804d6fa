# DRAWING PROCS SHARED BY THE BLOCK SCRIPTS

namespace eval draw {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc draw::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 0.1 0 0 0 c $layer
}

# A 0.2 um via centred on x y, with its two metals at the kit's enclosures. The centre is snapped
# to 5 nm: Magic moves a cut that lies off its grid and may then write none.
proc draw::via {cut x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $cut]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
    rect $below [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $above [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal n up to metal m, stacked on x y
proc draw::stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via via$n $x $y
    }
}

# A cell drawn in memory with its abutment box. Each block script works in a folder of its own
# under build/layout, because a stale .mag there would be read in place of the drawn cell.
proc draw::workdir {name} {
    variable root
    set folder [file join $root build layout $name]
    file mkdir $folder
    foreach stale [glob -nocomplain -directory $folder *.mag] {
        file delete $stale
    }
    cd $folder
}

proc draw::cell {name width height body} {
    load $name -force
    uplevel 1 $body
    property FIXED_BBOX [list 0 0 $width $height]
    save $name
}

proc draw::place {cell name x y {orientation ""}} {
    box values $x $y $x $y
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orientation child 0 0 parent $x $y
    }
    identify $name
    select clear
}
