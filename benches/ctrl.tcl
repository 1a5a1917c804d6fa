#!/usr/bin/env tclsh
# Runs a controller bench in Icarus and prints its figure.
#   tclsh benches/ctrl.tcl bench|reset     (in $SIGNOFF_DIR, or build/ctrl/MODE by hand)

namespace eval ctrl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        bench {top ctrl_bench figure failures
               sources {benches/ctrl_bench.sv rtl/damrow_ctrl.sv model/damrow.sv}}
        reset {top ctrl_reset figure unknown_outputs
               sources {benches/ctrl_reset.sv rtl/damrow_ctrl.sv}}
    }
    variable shown 10
}

# COMPILE AND RUN
# Returns the vvp output, also written to FOLDER/TOP.log. Sources are relative to the root.
proc ctrl::simulate {top sources folder} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    file mkdir $folder
    set image [file join $folder $top.vvp]
    file delete -force $image
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$paths 2>@1} log]} {
        error "iverilog failed on $top:\n$log"
    }
    set failed [catch {exec vvp -n $image 2>@1} log]
    set channel [open [file join $folder $top.log] w]
    puts $channel $log
    close $channel
    if {$failed} {
        error "vvp failed on $top:\n$log"
    }
    return $log
}

# SUMMARY
# The bench's last line before $finish is "TOP done: N checks, M failed". A log without it,
# or with a count that disagrees with the failures it printed, did not finish and gives no figure.
proc ctrl::failed {log top} {
    set summaries [regexp -all -inline -line "^$top done: (\\d+) checks, (\\d+) failed\$" $log]
    if {[llength $summaries] == 0} {
        error "$top: no summary line in the log"
    }
    if {[llength $summaries] > 3} {
        error "$top: more than one summary line in the log"
    }
    lassign $summaries -> checks failed
    if {$checks == 0} {
        error "$top: the summary counts no checks"
    }
    set printed [llength [regexp -all -inline -line {^FAIL .*$} $log]]
    if {$printed > $failed} {
        error "$top: $printed failures printed, $failed counted"
    }
    return [scan $failed %d]
}

proc ctrl::run {mode folder} {
    variable benches
    variable shown
    if {![dict exists $benches $mode]} {
        error "no bench '$mode', only [join [dict keys $benches] { and }]"
    }
    set top [dict get $benches $mode top]
    set log [simulate $top [dict get $benches $mode sources] $folder]
    set failed [failed $log $top]
    foreach line [lrange [regexp -all -inline -line {^FAIL .*$} $log] 0 [expr {$shown - 1}]] {
        puts stderr $line
    }
    return "[dict get $benches $mode figure] = $failed"
}

# MAIN
# Only when run as a script, so that the tests can source the procedures.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/ctrl.tcl bench|reset"
        exit 2
    }
    set mode [lindex $argv 0]
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $ctrl::root build ctrl $mode]
    }
    if {[catch {ctrl::run $mode $folder} result]} {
        puts stderr "ctrl.tcl $mode: $result"
        exit 1
    }
    puts $result
}
