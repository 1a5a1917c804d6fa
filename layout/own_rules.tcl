#!/usr/bin/env tclsh
# Usage: tclsh layout/own_rules.tcl LAYOUT.gds TOPCELL [NETLIST]
# Prints the violations of LU.b and of the wide-metal spacing rules as figures. As a bench, it is
# given the netlist that signoff extracted from the same layout, and stops unless that netlist
# holds TOPCELL, so that the figures belong to the circuit that is signed off.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl gds.tcl]
source [file join $root tcl rules.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh layout/own_rules.tcl LAYOUT.gds TOPCELL \[NETLIST\]"
    exit 2
}
lassign $argv path top netlist

if {[catch {
    # EXTRACTED NETLIST
    if {$netlist ne ""} {
        set channel [open $netlist r]
        set text [read $channel]
        close $channel
        set devices 0
        set inside 0
        foreach line [split $text \n] {
            set words [split [string trim $line]]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt" && [lindex $words 1] eq $top} { set inside 1; continue }
            if {$first eq ".ends"} { set inside 0 }
            if {$inside && [string match x* $first]} { incr devices }
        }
        if {$devices == 0} { error "$netlist holds no subcircuit $top with devices" }
        puts "netlist: $top extracted with $devices devices"
    }

    set library [gds::read $path]

    # LATCH-UP
    lassign [rules::latchup $library $top 20.0] count places
    puts "lu_b_violations = $count"
    foreach place [lrange $places 0 9] { puts "  LU.b: N+ farther than 20 um from a tie at $place" }

    # WIDE METAL
    set checks {
        metal1_wide_space_violations {Metal1} 0.3 1.0 0.22
        metal2to5_wide_space_violations {Metal2 Metal3 Metal4 Metal5} 0.39 1.0 0.24
        metal1to5_10um_space_violations {Metal1 Metal2 Metal3 Metal4 Metal5} 10.0 10.0 0.6
        topmetal2_wide_space_violations {TopMetal2} 5.0 50.0 5.0
    }
    foreach {figure layers width run space} $checks {
        set total 0
        foreach layer $layers {
            lassign [rules::wideSpace $library $top $layer $width $run $space] count places
            incr total $count
            foreach place [lrange $places 0 9] {
                puts "  $layer: space under $space um beside a line wider than $width um at $place"
            }
        }
        puts "$figure = $total"
    }
} message]} {
    puts stderr "own_rules: $message"
    exit 1
}
