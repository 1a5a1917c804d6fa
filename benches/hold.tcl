#!/usr/bin/env tclsh
# Hold bench: the retention voltage of the header, clamp and array, then the hold butterfly of one
# cell on it. The two steps are separate runs because every point of the butterfly's sweeps would
# otherwise solve the 1536 devices of the array again; both read the same mismatch sample.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spiceread.tcl]
source [file join $root tcl butterfly.tcl]
source [file join $root tcl decks.tcl]

proc fail {message} {
    puts stderr "hold: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set work $env(SIGNOFF_DIR)

if {[catch {
    # RETENTION VOLTAGE
    set lines [decks::compose [file join $root benches hold_retention.sp] $root $header $netlist]
    set log [decks::simulate [file join $work retention] $lines]
    set retention [dict get [spiceread::figures $log {retention_v}] retention_v]
    if {$retention <= 0 || $retention >= 1.5} {
        error "retention voltage $retention V, outside 0 to 1.5 V"
    }

    # HOLD BUTTERFLY
    set lines [decks::compose [file join $root benches hold_cell.sp] $root $header $netlist \
                   [list ".param retention=$retention"]]
    set folder [file join $work butterfly]
    spiceread::figures [decks::simulate $folder $lines] {}
    set right {}
    set left {}
    foreach row [spiceread::table [file join $folder hold.dat] 8] {
        lappend right [list [lindex $row 1] [lindex $row 3]]
        lappend left [list [lindex $row 5] [lindex $row 7]]
    }
    set margin [dict get [butterfly::squares $right $left] margin]
} message]} {
    fail $message
}

puts "retention_mv = [format %.2f [expr {1000.0 * $retention}]]"
puts "hold_margin_mv = [format %.2f [expr {1000.0 * $margin}]]"
