#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set config char/macro.toml
set deck_dir [file join $root build pin_timing]
set groups {ce we a d}

# Offsets in ns from the CLK pin. Each bracket is 1.28 ns wide, so six halvings end 20 ps apart.
set brackets {
    setup {pass 0.80 fail -0.48}
    hold  {pass 0.48 fail -0.80}
}
set halvings 6
set extensions 2              ;# bracket moves allowed to each test
set max_runs [expr {2 + 2 * $extensions + $halvings}]

proc fail {message} {
    puts stderr "pin_timing: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc tests {group} {
    global deck_dir
    set path [file join $deck_dir $group.tests]
    if {![file isfile $path]} { fail "$path is missing (tclsh benches/pin_timing.tcl writes it)" }
    set tests {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[llength $line] != 3} { fail "$path: unreadable line '$line'" }
        lappend tests [lindex $line 0] [lindex $line 1]
    }
    return $tests
}

# RUNS
# A run is reused when its folder holds a complete log for the same offsets, so an interrupted
# search resumes where it stopped.
proc simulate {corner group index offsets} {
    global root config
    set folder [file join build pin_timing $corner $group run$index]
    set wanted [join [lmap {name value} $offsets { format "%s=%.4f" $name $value }] " "]
    set command [list signoff sim $config pin_$group --corner $corner --samples 0 -j 1 --out $folder]
    foreach {name value} $offsets { lappend command --at [format "%s=%.4f" $name $value] }

    set stamp $folder.offsets
    set reuse [expr {[file isfile $stamp] && [string trim [slurp $stamp]] eq $wanted}]
    if {$reuse && ![catch {figures $folder $group $offsets} figures]} {
        puts "$corner run$index: reused $folder"
        return $figures
    }

    file delete $stamp
    puts "$corner run$index: [join $command]"
    set status [catch {exec {*}$command > $folder.log 2>@1} message]
    if {$status} { fail "$corner run$index failed ($message); see $folder.log" }
    if {[catch {figures $folder $group $offsets} figures]} { fail "$corner run$index: $figures" }
    spit $stamp $wanted\n
    return $figures
}

proc figures {folder group offsets} {
    set logs [glob -nocomplain -directory [file join $folder spec pin_$group] */run.log]
    if {[llength $logs] != 1} { error "$folder holds [llength $logs] run logs, not one" }
    set log [slurp [lindex $logs 0]]
    set figures {}
    foreach {name value} $offsets {
        foreach figure [list ${name}_ns ${name}_errors] {
            if {![regexp -line "^$figure = (\\S+)\\s*\$" $log -> number]
                || ![string is double -strict $number]} {
                error "[lindex $logs 0] prints no number for $figure"
            }
            dict set figures $figure $number
        }
    }
    return [dict merge $figures [dict create log [lindex $logs 0]]]
}

# SEARCH
# Every test takes its own step in each run: confirm the passing end, confirm the failing end,
# then halve. A test moves its end outwards when it does not behave, at most $extensions times.
# A test that has finished sits at its passing offset, where its access is clean.
proc search {corner group} {
    global brackets halvings extensions max_runs deck_dir
    set state {}
    foreach {name kind} [tests $group] {
        set bracket [dict get $brackets $kind]
        dict set state $name [dict create kind $kind phase pass moves 0 halved 0 \
            pass [dict get $bracket pass] fail [dict get $bracket fail] \
            width [expr {[dict get $bracket pass] - [dict get $bracket fail]}]]
    }
    set results [file join $deck_dir $corner $group]
    file mkdir $results
    set history {}

    for {set index 0} {$index < $max_runs} {incr index} {
        set offsets {}
        set busy 0
        dict for {name test} $state {
            switch [dict get $test phase] {
                pass { set value [dict get $test pass]; set busy 1 }
                fail { set value [dict get $test fail]; set busy 1 }
                halve {
                    set value [expr {([dict get $test pass] + [dict get $test fail]) / 2.0}]
                    set busy 1
                }
                done { set value [dict get $test pass] }
            }
            dict set state $name probe $value
            lappend offsets $name $value
        }
        if {!$busy} break

        set figures [simulate $corner $group $index $offsets]
        set folder [file join build pin_timing $corner $group run$index]
        dict for {name test} $state {
            set value [dict get $test probe]
            set errors [dict get $figures ${name}_errors]
            set measured [dict get $figures ${name}_ns]
            set passed [expr {$errors == 0}]
            lappend history [format "%-6s %-9s %-5s offset %7.4f ns  at pin %7.4f ns  %2d bits wrong  %s" \
                $corner run$index $name $value $measured $errors $folder]
            set phase [dict get $test phase]
            if {$phase eq "done"} {
                if {!$passed} { fail "$name failed at its passing offset $value in $folder" }
                continue
            }
            if {$passed} {
                dict set test pass $value
                dict set test pass_ns $measured
                dict set test pass_run $folder
            } else {
                dict set test fail $value
                dict set test fail_ns $measured
                dict set test fail_run $folder
            }
            set width [dict get $test width]
            switch $phase {
                pass {
                    if {$passed} {
                        dict set test phase [expr {[dict exists $test fail_run] ? "halve" : "fail"}]
                    } elseif {[dict get $test moves] >= $extensions} {
                        fail "$name still fails at $value ns in $folder"
                    } else {
                        dict set test moves [expr {[dict get $test moves] + 1}]
                        dict set test pass [expr {$value + $width}]
                    }
                }
                fail {
                    if {!$passed} {
                        dict set test phase halve
                    } elseif {[dict get $test moves] >= $extensions} {
                        fail "$name still passes at $value ns in $folder"
                    } else {
                        dict set test moves [expr {[dict get $test moves] + 1}]
                        dict set test fail [expr {$value - $width}]
                    }
                }
                halve {
                    dict set test halved [expr {[dict get $test halved] + 1}]
                    if {[dict get $test halved] >= $halvings} { dict set test phase done }
                }
            }
            dict set state $name $test
        }
        spit [file join $results history.txt] [join $history \n]\n
    }

    dict for {name test} $state {
        if {[dict get $test phase] ne "done"} { fail "$name is not bracketed after $max_runs runs" }
    }
    set lines {}
    dict for {name test} $state {
        lappend lines [list $name [dict get $test kind] \
            [format %.3f [dict get $test pass_ns]] [dict get $test pass_run] \
            [format %.3f [dict get $test fail_ns]] [dict get $test fail_run]]
    }
    spit [file join $results result.txt] [join $lines \n]\n
    puts [join $history \n]
}

# TABLE
# Setup or hold of each pin group at each corner: the offset at the pin in the last passing run,
# and in the failing run 20 ps beyond it.
proc table {corners} {
    global deck_dir groups
    set format "%-8s %-14s %-6s %8s %8s  %s  %s"
    set rows {}
    foreach corner $corners {
        foreach group $groups {
            set path [file join $deck_dir $corner $group result.txt]
            if {![file isfile $path]} { fail "$path is missing (tclsh char/pin_timing.tcl $corner $group)" }
            foreach line [split [string trim [slurp $path]] \n] {
                if {[llength $line] != 6} { fail "$path: unreadable line '$line'" }
                lassign $line name kind pass_ns pass_run fail_ns fail_run
                lappend rows [format $format $corner $name $kind $pass_ns $fail_ns $pass_run $fail_run]
            }
        }
    }
    puts [format $format corner test kind pass_ns fail_ns pass_run fail_run]
    puts [join $rows \n]
}

cd $root
if {[lindex $argv 0] eq "--table"} {
    table [lrange $argv 1 end]
} elseif {[llength $argv] == 2 && [lindex $argv 1] in $groups} {
    search {*}$argv
} else {
    puts stderr "usage: tclsh char/pin_timing.tcl CORNER GROUP | --table CORNER...   (GROUP: $groups)"
    exit 2
}
