#!/usr/bin/env tclsh
# Types out the pin setup and hold bench, build/pin_timing/pin_timing.sp, and its stored state,
# build/pin_timing/state.inc. char/pin_timing.tcl moves its edges through deck parameters.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build pin_timing]
set period 20.0               ;# ns, 50 MHz
set first_edge 10.0           ;# ns, rising edge 0 at the clock source
set edge 0.1                  ;# ns, edges of the sources ahead of the kit buffers

proc rise {n} { expr {$::first_edge + $n * $::period} }
proc ns {t} { format %.2fn $t }

# Word r holds r in each of its four nibbles, so every word differs from every other one, and
# words r and 15 - r are complements at every address and data bit.
proc word {r} { expr {$r * 0x1111} }

# TESTS
# One deck for each pin group, so the four searches of a corner run side by side. A cycle is
# {op address data test}, where test is {kind direction wrong}: the group holds the wrong value
# before the edge (setup) or after it (hold) until the falling edge, and direction says how the
# group's first pin moves at the offset. Each kind is run in both directions, with every pin of
# the group moving the other way in the second test, so each pin is moved rising and falling for
# setup and for hold. A write, or a read that a wrong WE could turn into a write, is checked by
# the read after it (next). A read stands between the two idle tests of CE, so that an access
# wrongly made in the first cannot show as a failure of the second.
set groups {ce {ce} we {we} a {a0 a1 a2 a3} d {d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15}}
set programs {
    ce {
        {read 11 0 {} {}}
        {read 4 0 {setup rise 0} {}}
        {read 11 0 {} {}}
        {read 4 0 {hold fall 0} {}}
        {idle 7 0 {setup fall 1} {}}
        {read 11 0 {} {}}
        {idle 8 0 {hold rise 1} {}}
        {read 4 0 {} {}}
    }
    we {
        {read 11 0 {} {}}
        {write 7 0x8888 {setup rise 0} next}
        {read 7 0 {} {}}
        {write 8 0x7777 {hold fall 0} next}
        {read 8 0 {} {}}
        {read 9 0x6666 {setup fall 1} next}
        {read 9 0 {} {}}
        {read 6 0x9999 {hold rise 1} next}
        {read 6 0 {} {}}
    }
    a {
        {read 11 0 {} {}}
        {read 1 0 {setup rise 14} {}}
        {read 2 0 {hold rise 13} {}}
        {read 14 0 {setup fall 1} {}}
        {read 13 0 {hold fall 2} {}}
    }
    d {
        {read 11 0 {} {}}
        {write 9 0x6666 {setup fall 0x9999} next}
        {read 9 0 {} {}}
        {write 6 0x9999 {hold fall 0x6666} next}
        {read 6 0 {} {}}
        {write 5 0x9999 {setup rise 0x6666} next}
        {read 5 0 {} {}}
        {write 10 0x6666 {hold rise 0x9999} next}
        {read 10 0 {} {}}
    }
}

# Expected words by cycle, from the memory as each program leaves it. An idle test checks that
# Q still holds the last word read.
proc plan {group} {
    set cycles [dict get $::programs $group]
    set memory {}
    for {set r 0} {$r < 16} {incr r} { dict set memory $r [word $r] }
    set expected {}
    set tests {}
    set last_read ""
    set n 0
    foreach cycle $cycles {
        incr n
        lassign $cycle op address data test check
        if {$op eq "read"} {
            set last_read [dict get $memory $address]
            dict set expected $n $last_read
        }
        if {$op eq "write"} { dict set memory $address $data }
        if {$op eq "idle"} { dict set expected $n $last_read }
        if {$test eq ""} continue
        lassign $test kind direction wrong
        set check [expr {$check eq "next" ? $n + 1 : $n}]
        lappend tests [dict create name ${group}_${kind}_$direction group $group kind $kind \
            direction $direction wrong $wrong cycle $n check $check]
    }
    foreach test $tests {
        set check [dict get $test check]
        if {![dict exists $expected $check] || [dict get $expected $check] eq ""} {
            error "test [dict get $test name] is checked in cycle $check, which reads nothing"
        }
    }
    return [list $cycles $tests $expected]
}

# Value of a pin in cycle n as registered at its rising edge
proc level {pin n} {
    if {$n < 1 || $n > $::last} { return 0 }
    lassign [lindex $::cycles [expr {$n - 1}]] op address data
    switch -regexp -matchvar bit -- $pin {
        ^ce$ { return [expr {$op ne "idle"}] }
        ^we$ { return [expr {$op eq "write"}] }
        {^a(\d+)$} { return [expr {($address >> [lindex $bit 1]) & 1}] }
        {^d(\d+)$} { return [expr {($data >> [lindex $bit 1]) & 1}] }
    }
    error "no pin $pin"
}

proc wrong_level {pin test} {
    set wrong [dict get $test wrong]
    if {[regexp {^[ad](\d+)$} $pin -> bit]} { return [expr {($wrong >> $bit) & 1}] }
    return $wrong
}

# PIN SOURCES
# Every pin changes at the falling edge before the rising edge that takes it, except a moved
# group in its test cycle. The moved edge is {edge time - offset} for setup and {edge time +
# offset} for hold, in ns, from the deck parameter named after the test.
proc source {pin} {
    set points [list 0 [level $pin 1]]
    set value [level $pin 1]
    set moves {}
    foreach test $::tests {
        if {$pin in [dict get $::groups [dict get $test group]]} {
            dict set moves [dict get $test cycle] $test
        }
    }
    for {set n 1} {$n <= $::last} {incr n} {
        set fall [expr {[rise $n] - $::period / 2}]
        set next [level $pin $n]
        set moved [dict exists $moves $n]
        if {$moved} {
            set test [dict get $moves $n]
            set wrong [wrong_level $pin $test]
            set name [dict get $test name]
            if {[dict get $test kind] eq "setup"} {
                set at "[rise $n]-$name"
                set before $wrong
                set after $next
            } else {
                set at "[rise $n]+$name"
                set before $next
                set after $wrong
            }
        } else {
            set before $next
        }
        if {$n > 1 && $before != $value} {
            lappend points [ns $fall] $value [ns [expr {$fall + $::edge}]] $before
        }
        set value $before
        if {$moved && $after != $value} {
            lappend points "{($at)*1e-9}" $value "{($at+$::edge)*1e-9}" $after
            set value $after
        }
    }
    set points [lmap {t v} $points { list $t [expr {$v ? "{vdd}" : "0"}] }]
    return "v$pin ${pin}_source 0 pwl([join [concat {*}$points]])"
}

# STORED STATE
# As benches/state.tcl: only the low node of each cell is held at ground, since the operating
# point's gmin stepping drops nodesets.
proc low_nodes {pattern} {
    set lines {}
    for {set r 0} {$r < 16} {incr r} {
        for {set c 0} {$c < 16} {incr c} {
            set low [expr {([word $r] >> $c) & 1 ? "qb" : "q"}]
            lappend lines "+ v(xmacro.[string map [list @c $c @r $r] $pattern]$low)=0"
        }
    }
    return ".ic\n[join $lines \n]"
}

# MEASURES
proc check_lines {test} {
    set figure [dict get $test name]
    set n [dict get $test cycle]
    set check [dict get $test check]
    set word [dict get $::expected $check]
    set pin [lindex [dict get $::groups [dict get $test group]] 0]
    set t [ns [expr {[rise $check] + $::period / 2 - 0.5}]]

    set lines [list \
        "meas tran clock_edge when v(clk)=\$&half rise=1 from=[ns [expr {[rise $n] - 1}]] > meas.log" \
        "meas tran pin_edge when v($pin)=\$&half cross=1 from=[ns [expr {[rise $n] - 5}]] to=[ns [expr {[rise $n] + 5}]] > meas.log"]
    if {[dict get $test kind] eq "setup"} {
        lappend lines "let ${figure}_ns = 1e9 * (clock_edge - pin_edge)"
    } else {
        lappend lines "let ${figure}_ns = 1e9 * (pin_edge - clock_edge)"
    }
    lappend lines "let ${figure}_errors = 0"
    for {set c 0} {$c < 16} {incr c} {
        lappend lines "meas tran level find v(q$c) at=$t > meas.log" \
            "let ${figure}_errors = ${figure}_errors + abs((level gt half) - [expr {($word >> $c) & 1}])"
    }
    lappend lines "echo \"${figure}_ns = \$&${figure}_ns\"" "echo \"${figure}_errors = \$&${figure}_errors\""
    return $lines
}

# DECK
proc write_deck {group} {
    global period first_edge edge out
    lassign [plan $group] ::cycles ::tests ::expected
    set ::last [llength $::cycles]

    set d [list "whole macro: setup and hold of [string toupper $group] at the pins, both edges" \
        "* generated by benches/pin_timing.tcl; do not edit" ".option method=trap reltol=1e-4"]

    lappend d "" "* OFFSETS" "* ns from the CLK pin's rising edge, as set by char/pin_timing.tcl"
    foreach test $::tests {
        lappend d ".param [dict get $test name]=1"
    }

    lappend d "" "* SUPPLIES" "vdd vdd 0 {vdd}" "vmcu mcu 0 {vdd}" "vctrl vddc 0 {vdd}"

    lappend d "" "* CLOCK" \
        "vclock clock_source 0 pulse(0 {vdd} [ns $first_edge] [ns $edge] [ns $edge] [ns [expr {$period / 2 - $edge}]] [ns $period])" \
        "xclock clk clock_source mcu 0 sg13g2_buf_4" \
        "* Clock pins of the microcontroller's 22 flops, as in the whole-macro benches"
    set pins {ce we a0 a1 a2 a3}
    for {set c 0} {$c < 16} {incr c} { lappend pins d$c }
    foreach pin $pins {
        lappend d "xclock_load_$pin clock_load_$pin clk mcu 0 sg13g2_inv_1"
    }

    lappend d "" "* PIN DRIVERS" \
        "* Each pin is driven by a kit buffer from a source with 100 ps edges, as the benches' flops" \
        "* drive theirs. The measured offsets are taken at the pins themselves."
    foreach pin $pins {
        lappend d [source $pin] "xdrive_$pin $pin ${pin}_source mcu 0 sg13g2_buf_1"
    }
    lappend d "vsleep_req sleep_req_source 0 0" "xdrive_sleep_req sleep_req sleep_req_source mcu 0 sg13g2_buf_1"

    lappend d "" "* CONTROLLER" ".include \$ROOT/benches/ctrl_cosim.inc" \
        "vreset rst_n 0 pwl(0 0 [ns 5] 0 [ns [expr {5 + $edge}]] {vdd})" \
        "xcontrol clk rst_n sleep_req sleep pre wl_en vddc 0 ctrl_cosim"

    lappend d "" "* MACRO"
    foreach block {damrow decoder se_delay header clamp data_register inv nand2 nand3 nor2 dff} {
        lappend d ".include \$ROOT/cells/$block.sp"
    }
    set q {}
    set dpins {}
    for {set c 0} {$c < 16} {incr c} { lappend q q$c; lappend dpins d$c }
    lappend d "xmacro clk ce we a0 a1 a2 a3 $dpins $q sleep pre wl_en vdd 0 damrow" \
        "* Stored pattern: word r holds r in every nibble. cell_names picks the storage nodes' names:" \
        "* 2 for the flat extracted macro, 1 for an extracted column, 0 for the schematic." \
        ".param cell_names=2" \
        ".include \$ROOT/build/pin_timing/state.inc"

    lappend d "" "* Q LOADS" "* 30 um of wire at 0.17 fF/um and one kit cell input each"
    for {set c 0} {$c < 16} {incr c} {
        lappend d "cq$c q$c 0 5.1f" "xload$c load$c q$c mcu 0 sg13g2_inv_1"
    }

    set measures {}
    foreach test $::tests { lappend measures {*}[check_lines $test] }
    set saved [list v(clk) v([lindex [dict get $::groups $group] 0])]
    for {set c 0} {$c < 16} {incr c} { lappend saved v(q$c) }
    lappend d "" ".option klu" ".control" "set noaskquit" "save [join $saved]" \
        "tran 10p [ns [expr {[rise $::last] + $period / 2}]] 0 1n" "let half = @vdd\[dc\] / 2" \
        {*}$measures ".endc" ".end"

    set channel [open [file join $out $group.sp] w]
    puts $channel [join $d \n]
    close $channel

    # The test list, for char/pin_timing.tcl
    set channel [open [file join $out $group.tests] w]
    foreach test $::tests {
        puts $channel "[dict get $test name] [dict get $test kind] [dict get $test cycle]"
    }
    close $channel
}

file mkdir $out
foreach group [dict keys $groups] {
    write_deck $group
}

set channel [open [file join $out state.inc] w]
puts $channel "* generated by benches/pin_timing.tcl; do not edit"
puts $channel ".if (cell_names == 2)\n[low_nodes xcol@c_xcell@r_]\n.elseif (cell_names == 1)\n[low_nodes xcol@c.xcell@r_]\n.else\n[low_nodes xcol@c.xcell@r.]\n.endif"
close $channel
