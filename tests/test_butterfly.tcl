namespace eval ::butterfly_cases {}

# Returns a dict with the curves A and B and the expected figures of a case file.
proc ::butterfly_cases::load {name} {
    set channel [open [file join tests cases $name] r]
    set case [dict create A {} B {} expect {}]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lassign $line kind first second
        if {$kind eq "expect"} {
            dict set case expect $first $second
        } else {
            dict lappend case $kind [list $first $second]
        }
    }
    close $channel
    return $case
}

# Piecewise-linear value of a curve, held at its end values outside its x range.
proc ::butterfly_cases::value {curve x} {
    if {$x <= [lindex $curve 0 0]} {
        return [lindex $curve 0 1]
    }
    if {$x >= [lindex $curve end 0]} {
        return [lindex $curve end 1]
    }
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] x0 y0
    lassign [lindex $curve $high] x1 y1
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

proc ::butterfly_cases::resample {curve step} {
    set points {}
    set x [lindex $curve 0 0]
    set last [lindex $curve end 0]
    set grid {}
    for {set k 0} {$x + $k * $step < $last - 1e-12} {incr k} {
        lappend grid [expr {$x + $k * $step}]
    }
    foreach point $curve {
        lappend grid [lindex $point 0]
    }
    foreach x [lsort -real -unique $grid] {
        lappend points [list $x [value $curve $x]]
    }
    return $points
}

# Side of the largest square whose lower-left corner is (x, y) and whose upper-right corner
# stays on or below the falling curve f, found by bisection.
proc ::butterfly_cases::side {f x y} {
    if {[value $f $x] <= $y} {
        return 0.0
    }
    set low 0.0
    set high 2.0
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {$y + $middle <= [value $f [expr {$x + $middle}]]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Brute-force largest square of one lobe, independent of the rotated axes: the lower-left
# corner walks along the corner curve (given as x y pairs in the plot) and the upper-right
# corner must stay under the falling curve f. The best sample is refined by a ternary
# search on the position along the corner curve.
proc ::butterfly_cases::brute {corners f} {
    set samples 40
    set best 0.0
    set bestAt 0.0
    set segments [expr {[llength $corners] - 1}]
    for {set k 0} {$k <= $segments * $samples} {incr k} {
        set position [expr {double($k) / $samples}]
        set size [side $f {*}[along $corners $position]]
        if {$size > $best} {
            set best $size
            set bestAt $position
        }
    }
    set low [expr {max(0.0, $bestAt - 1.0 / $samples)}]
    set high [expr {min(double($segments), $bestAt + 1.0 / $samples)}]
    for {set k 0} {$k < 60} {incr k} {
        set left [expr {$low + ($high - $low) / 3}]
        set right [expr {$high - ($high - $low) / 3}]
        if {[side $f {*}[along $corners $left]] < [side $f {*}[along $corners $right]]} {
            set low $left
        } else {
            set high $right
        }
    }
    return [expr {max($best, [side $f {*}[along $corners $low]])}]
}

proc ::butterfly_cases::along {corners position} {
    set index [expr {min(int($position), [llength $corners] - 2)}]
    set t [expr {$position - $index}]
    lassign [lindex $corners $index] x0 y0
    lassign [lindex $corners [expr {$index + 1}]] x1 y1
    return [list [expr {$x0 + $t * ($x1 - $x0)}] [expr {$y0 + $t * ($y1 - $y0)}]]
}

# Upper-left lobe: corner on the mirrored B, top under A. Lower-right lobe: corner on A,
# and in B's own frame the top must stay under B.
proc ::butterfly_cases::brute_pair {a b} {
    set mirrored {}
    foreach point $b {
        lassign $point input output
        lappend mirrored [list $output $input]
    }
    set swapped {}
    foreach point $a {
        lassign $point x y
        lappend swapped [list $y $x]
    }
    return [list [brute $mirrored $a] [brute $swapped $b]]
}

proc ::butterfly_cases::smooth {trip gain low count} {
    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {1.2 * $k / ($count - 1)}]
        set y [expr {$low + (1.2 - $low) * 0.5 * (1.0 - tanh($gain * ($x - $trip)))}]
        lappend points [list $x $y]
    }
    return $points
}

# HAND-WORKED CASES

test butterfly_unequal_lobes {
    set case [::butterfly_cases::load butterfly_unequal.txt]
    set result [butterfly::squares [dict get $case A] [dict get $case B]]
    foreach key {upper lower margin} {
        near [dict get $result $key] [dict get $case expect $key] 1e-9 "$key square"
    }
}

test butterfly_swapped_curves_swap_lobes {
    set case [::butterfly_cases::load butterfly_unequal.txt]
    set forward [butterfly::squares [dict get $case A] [dict get $case B]]
    set backward [butterfly::squares [dict get $case B] [dict get $case A]]
    near [dict get $backward upper] [dict get $forward lower] 1e-9 "upper of B,A"
    near [dict get $backward lower] [dict get $forward upper] 1e-9 "lower of B,A"
    near [dict get $backward margin] [dict get $forward margin] 1e-9 "margin of B,A"
}

test butterfly_grid_independent {
    set case [::butterfly_cases::load butterfly_unequal.txt]
    set a [::butterfly_cases::resample [dict get $case A] 0.01]
    set b [lreverse [::butterfly_cases::resample [dict get $case B] 0.025]]
    check {[llength $a] != [llength $b]} "resampled curves have the same length"
    set result [butterfly::squares $a $b]
    foreach key {upper lower margin} {
        near [dict get $result $key] [dict get $case expect $key] 1e-9 "$key square on a fine grid"
    }
}

test butterfly_monostable_is_zero {
    set case [::butterfly_cases::load butterfly_monostable.txt]
    set result [butterfly::squares [dict get $case A] [dict get $case B]]
    foreach key {upper lower margin} {
        near [dict get $result $key] [dict get $case expect $key] 0 "$key square"
    }
    set result [butterfly::squares [dict get $case B] [dict get $case A]]
    near [dict get $result margin] 0 0 "margin of B,A"
}

# CROSS-CHECKS

test butterfly_brute_force_hand_case {
    set case [::butterfly_cases::load butterfly_unequal.txt]
    lassign [::butterfly_cases::brute_pair [dict get $case A] [dict get $case B]] upper lower
    near $upper [dict get $case expect upper] 1e-4 "brute-force upper square"
    near $lower [dict get $case expect lower] 1e-4 "brute-force lower square"
}

test butterfly_brute_force_smooth_curves {
    set a [::butterfly_cases::smooth 0.55 9.0 0.0 25]
    set b [::butterfly_cases::smooth 0.62 6.0 0.15 31]
    set result [butterfly::squares $a $b]
    lassign [::butterfly_cases::brute_pair $a $b] upper lower
    check {$upper > 0.2 && $lower > 0.1} "lobes $upper and $lower are too small to test"
    near [dict get $result upper] $upper 1e-4 "upper square against brute force"
    near [dict get $result lower] $lower 1e-4 "lower square against brute force"
    check {abs([dict get $result upper] - [dict get $result lower]) > 0.02} \
        "the smooth lobes are not unequal"
}

# BAD INPUT

test butterfly_refuses_garbled_curves {
    set good {{0 1.2} {0.6 0.6} {1.2 0}}
    expect_error {butterfly::squares {{0 1.2} {0.6 0.6}} $good} {*at least 3 points*} \
        "two-point curve accepted"
    expect_error {butterfly::squares {{0 1.2} {0.6 abc} {1.2 0}} $good} {*abc*} \
        "non-numeric value accepted"
    expect_error {butterfly::squares $good {{0 1.2} {0.7 0.5} {0.6 0.6} {1.2 0}}} \
        {*curve B is not monotonic*} "non-monotonic x accepted"
    expect_error {butterfly::squares {{0 1.2} {0.6 0.6 0.1} {1.2 0}} $good} {*pair*} \
        "three-value point accepted"
    expect_error {butterfly::squares {{0 0} {0.6 1.2} {1.2 1.2}} $good} {*falling*} \
        "rising curve accepted"
    expect_error {butterfly::squares {{0 1.2} {0.6 NaN} {1.2 0}} $good} {*NaN*} \
        "NaN accepted"
}
