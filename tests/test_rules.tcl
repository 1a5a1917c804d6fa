namespace eval ::rules_cases {}

# Writes a layout of one cell, top, under build/tests/rules and reads it back.
proc ::rules_cases::layout {name shapes} {
    set dir [file join build tests rules]
    file mkdir $dir
    set path [file join $dir $name.gds]
    gds::write $path [dict create top $shapes]
    return [gds::read $path]
}

# An N+ area of 1 x 1 um at the origin and a contacted tie GAP um from the area's far edge, to
# its right, or to its left when GAP is negative.
proc ::rules_cases::tie_at {gap} {
    set x1 $gap
    set x2 [expr {$gap + 1.0}]
    return [list {1 0 0 0 1 1} [list 1 0 $x1 0 $x2 1] [list 14 0 [expr {$x1 - 0.1}] -0.1 \
                [expr {$x2 + 0.1}] 1.1] [list 6 0 [expr {$x1 + 0.4}] 0.4 [expr {$x1 + 0.56}] 0.56]]
}

# READER

test gds_reader_transforms {
    set dir [file join build tests rules]
    file mkdir $dir
    gds::write $dir/placed.gds {
        child {{8 0 0 0 1 2}}
        top {{ref child 10 0 90 0} {ref child 0 10 0 1} {8 0 -5 -5 -4 -4}}
    }
    set library [gds::read $dir/placed.gds]
    set found [lsort [gds::rectangles $library top 8]]
    set expected [lsort {{8.0 0.0 10.0 1.0} {0.0 8.0 1.0 10.0} {-5.0 -5.0 -4.0 -4.0}}]
    check {$found eq $expected} "rotated and mirrored placements: $found"
    check {[gds::rectangles $library top 10] eq ""} "nothing on an empty layer"
}

test gds_reader_missing {
    expect_error {gds::read [file join tests cases no_such_layout.gds]} \
        {gds: *no_such_layout.gds: no such file} "missing layout read"
}

test gds_reader_truncated {
    set dir [file join build tests rules]
    file mkdir $dir
    gds::write $dir/whole.gds {top {{8 0 0 0 1 1} {8 0 2 0 3 1}}}
    set channel [open $dir/whole.gds rb]
    set data [read $channel]
    close $channel
    foreach cut [list 3 [expr {[string length $data] / 2 + 1}] [expr {[string length $data] - 4}]] {
        set channel [open $dir/cut.gds wb]
        puts -nonewline $channel [string range $data 0 [expr {$cut - 1}]]
        close $channel
        expect_error {gds::read $dir/cut.gds} {gds: *truncated*} "layout cut at byte $cut read"
    }
}

test gds_reader_garbled {
    expect_error {gds::read [file join tests cases divider.sp]} {gds: *} "a SPICE deck read as GDS"
    set dir [file join build tests rules]
    file mkdir $dir
    set channel [open $dir/garbled.gds wb]
    puts -nonewline $channel [binary format H* 000600020258ffff7f4a0000]
    close $channel
    expect_error {gds::read $dir/garbled.gds} {gds: *garbled*} "garbled records read"
}

# LU.B

test latchup_tie_near_and_far {
    foreach {gap count} {19.99 0 20.01 1 -19.99 0 -20.01 1} {
        lassign [rules::latchup [::rules_cases::layout lub [::rules_cases::tie_at $gap]] top] found
        check {$found == $count} "tie $gap um away: $found violations, expected $count"
    }
}

test latchup_middle_of_long_area {
    # Ties 0.3 um beyond both ends of a 39.44 um strip leave its middle 20.02 um from either.
    foreach {length count} {39.44 1 39.36 0} {
        set right [expr {$length + 0.3}]
        set shapes [list [list 1 0 0 0 $length 0.5] \
                        {1 0 -1.3 0 -0.3 0.5} {14 0 -1.4 -0.1 -0.2 0.6} {6 0 -0.88 0.17 -0.72 0.33} \
                        [list 1 0 $right 0 [expr {$right + 1}] 0.5] \
                        [list 14 0 [expr {$right - 0.1}] -0.1 [expr {$right + 1.1}] 0.6] \
                        [list 6 0 [expr {$right + 0.42}] 0.17 [expr {$right + 0.58}] 0.33]]
        lassign [rules::latchup [::rules_cases::layout long $shapes] top] found places
        check {$found == $count} "strip of $length um between two ties: $found violations"
        if {$count} {
            near [lindex $places 0 0] [expr {$length / 2}] 0.05 "far point of the strip"
        }
    }
}

test latchup_what_counts {
    # An N+ area inside an NWell needs no tie, and a P+ area without a contact is no tie.
    set inside [list {1 0 0 0 1 1} {31 0 -1 -1 2 2} {1 0 40 0 41 1} {14 0 39.9 -0.1 41.1 1.1}]
    lassign [rules::latchup [::rules_cases::layout well $inside] top] found
    check {$found == 0} "N+ inside an NWell counted: $found"
    set uncontacted [list {1 0 0 0 1 1} {1 0 2 0 3 1} {14 0 1.9 -0.1 3.1 1.1}]
    lassign [rules::latchup [::rules_cases::layout bare $uncontacted] top] found
    check {$found == 1} "P+ without a contact taken as a tie: $found"
    expect_error {rules::latchup [::rules_cases::layout empty {{8 0 0 0 1 1}}] top} \
        {rules: no Activ*} "layout without Activ judged"
}

# WIDE-METAL SPACING

# A wide line of WIDTH by LENGTH at the origin and a narrow line SPACE um to its right, or to its
# left when SPACE is negative.
proc ::rules_cases::pair {layer width length space} {
    if {$space >= 0} {
        set x1 [expr {$width + $space}]
    } else {
        set x1 [expr {$space - 0.2}]
    }
    return [list [list $layer 0 0 0 $width $length] \
                [list $layer 0 $x1 0 [expr {$x1 + 0.2}] $length]]
}

test wide_space_metal1 {
    foreach {width length space count} {
        0.32 2.0 0.21 1   0.32 2.0 0.22 0   0.32 2.0 -0.21 1   0.32 2.0 -0.22 0
        0.30 2.0 0.19 0   0.32 0.9 0.19 0
    } {
        set library [::rules_cases::layout m1 [::rules_cases::pair 8 $width $length $space]]
        lassign [rules::wideSpace $library top Metal1 0.3 1.0 0.22] found
        check {$found == $count} "Metal1 $width um wide, $length um long, space $space: $found"
    }
}

test wide_space_metal2_to_5 {
    foreach {layer name} {10 Metal2 30 Metal3 50 Metal4 67 Metal5} {
        foreach {width space count} {0.40 0.23 1 0.40 0.24 0 0.40 -0.23 1 0.40 -0.24 0 0.39 0.22 0} {
            set library [::rules_cases::layout mx [::rules_cases::pair $layer $width 1.5 $space]]
            lassign [rules::wideSpace $library top $name 0.39 1.0 0.24] found
            check {$found == $count} "$name $width um wide, space $space: $found"
        }
    }
}

test wide_space_upright_and_bridged {
    # The narrow line above the wide one, and a gap bridged by metal over most of its run.
    set above {{30 0 0 0 2 0.5} {30 0 0 0.73 2 0.93}}
    lassign [rules::wideSpace [::rules_cases::layout above $above] top Metal3 0.39 1.0 0.24] found
    check {$found == 1} "line 0.23 um above a wide one: $found"
    set bridged {{30 0 0 0 0.5 2} {30 0 0.73 0 0.93 2} {30 0 0.5 0.5 0.73 2}}
    lassign [rules::wideSpace [::rules_cases::layout bridged $bridged] top Metal3 0.39 1.0 0.24] found
    check {$found == 0} "gap bridged over all but 0.5 um of its run: $found"
}

test wide_space_ten_micron_and_topmetal2 {
    foreach {space count} {0.55 1 0.60 0 -0.55 1 -0.60 0} {
        set library [::rules_cases::layout big [::rules_cases::pair 50 10.5 11.0 $space]]
        lassign [rules::wideSpace $library top Metal4 10.0 10.0 0.6] found
        check {$found == $count} "Metal4 10.5 um wide, space $space: $found"
    }
    foreach {space count} {4.9 1 5.0 0 -4.9 1 -5.0 0} {
        set library [::rules_cases::layout top2 [::rules_cases::pair 134 5.5 51.0 $space]]
        lassign [rules::wideSpace $library top TopMetal2 5.0 50.0 5.0] found
        check {$found == $count} "TopMetal2 5.5 um wide, space $space: $found"
    }
}

test own_rules_script {
    set dir [file join build tests rules]
    file mkdir $dir
    gds::write $dir/script.gds [dict create top [concat [::rules_cases::tie_at 25.0] \
                                                     [::rules_cases::pair 8 0.32 2.0 0.2]]]
    set output [exec tclsh layout/own_rules.tcl $dir/script.gds top]
    check {[regexp -line {^lu_b_violations = 1$} $output]} "LU.b figure:\n$output"
    check {[regexp -line {^metal1_wide_space_violations = 1$} $output]} "Metal1 figure:\n$output"
    check {[regexp -line {^metal2to5_wide_space_violations = 0$} $output]} "Metal2 figure:\n$output"
    check {[catch {exec tclsh layout/own_rules.tcl $dir/no_such.gds top 2>@1} message]} \
        "a missing layout gave no error"
    check {[string match "*no such file*" $message]} "missing layout: $message"
    # the netlist that signoff hands the bench must hold the layout's top cell
    set channel [open $dir/top.spice w]
    puts $channel ".subckt top A VSS\nX0 A A VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends"
    close $channel
    set output [exec tclsh layout/own_rules.tcl $dir/script.gds top $dir/top.spice]
    check {[regexp -line {^netlist: top extracted with 1 devices$} $output]} "netlist line:\n$output"
    set channel [open $dir/other.spice w]
    puts $channel ".subckt other A VSS\nX0 A A VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends"
    close $channel
    check {[catch {exec tclsh layout/own_rules.tcl $dir/script.gds top $dir/other.spice 2>@1} message]} \
        "a netlist without the top cell gave no error"
}
