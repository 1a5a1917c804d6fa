# LEF READER
# The pins of one macro in a LEF abstract: name, direction, use, and each port rectangle with its
# layer. Enough of the format for the abstract that Magic writes.

namespace eval lef {}

proc lef::pins {path} {
    if {![file isfile $path]} { error "$path: no such file" }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pins {}
    set pin ""
    set layer ""
    set size {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} [string map {; " ; "} $line]]
        if {[llength $words] == 0} continue
        switch -- [lindex $words 0] {
            SIZE {
                if {[llength $words] < 4 || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 3]]} {
                    error "$path:$number: unreadable SIZE"
                }
                set size [list [lindex $words 1] [lindex $words 3]]
            }
            PIN {
                if {$pin ne ""} { error "$path:$number: PIN [lindex $words 1] inside PIN $pin" }
                set pin [lindex $words 1]
                dict set pins $pin [dict create direction "" use "" rects {}]
            }
            DIRECTION { if {$pin ne ""} { dict set pins $pin direction [lindex $words 1] } }
            USE { if {$pin ne ""} { dict set pins $pin use [lindex $words 1] } }
            LAYER { set layer [lindex $words 1] }
            RECT {
                if {$pin eq ""} continue
                set corners [lrange $words 1 4]
                if {[llength $corners] != 4} { error "$path:$number: RECT of PIN $pin has no four corners" }
                foreach value $corners {
                    if {![string is double -strict $value]} {
                        error "$path:$number: RECT of PIN $pin holds '$value', not a number"
                    }
                }
                if {$layer eq ""} { error "$path:$number: RECT of PIN $pin before any LAYER" }
                dict with pins $pin { lappend rects [concat [list $layer] $corners] }
            }
            END {
                if {$pin ne "" && [lindex $words 1] eq $pin} {
                    if {[llength [dict get $pins $pin rects]] == 0} { error "$path:$number: PIN $pin has no port" }
                    set pin ""
                }
            }
        }
    }
    if {$pin ne ""} { error "$path: PIN $pin has no END" }
    if {[llength $size] == 0} { error "$path: no SIZE" }
    if {[dict size $pins] == 0} { error "$path: no PIN" }
    return [dict create size $size pins $pins]
}
