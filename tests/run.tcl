set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]

# LISTED MISSES

set missFile [file join tests misses.txt]
if {[file isfile $missFile]} {
    set channel [open $missFile r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend ::harness::misses $line
        }
    }
    close $channel
} else {
    harness::report $missFile "no such file"
}

# LIBRARY

set libraries [lsort [glob -nocomplain -directory tcl *.tcl]]
if {[llength $libraries] == 0} {
    harness::report tcl "no library files"
}
foreach library $libraries {
    if {[catch {uplevel #0 [list source $library]} message]} {
        harness::report $library "does not source: [harness::OneLine $message]"
    }
}

# TEST FILES

# A test that calls exit would end the run without its summary, so exit raises an error
# until the summary is printed.
rename exit ::harness::Exit
proc exit {{code 0}} {
    error "exit $code called inside the tests"
}

set testFiles [lsort [glob -nocomplain -directory tests test_*.tcl]]
if {[llength $testFiles] == 0} {
    harness::report tests "no test files"
}
foreach testFile $testFiles {
    cd $root
    if {[catch {uplevel #0 [list source $testFile]} message]} {
        harness::report [file tail $testFile] "does not source: [harness::OneLine $message]"
    }
}

puts "$::harness::passed passed, $::harness::failed failed"
::harness::Exit [expr {$::harness::unlisted > 0}]
