namespace eval butterfly {}

# INPUT

# Returns the curve sorted by rising x. A segment may rise a little (simulator noise), but
# a slope of 1 or more would break the rotated axes below, so it is refused.
proc butterfly::Curve {points what} {
    if {[catch {llength $points} count] || $count < 3} {
        error "butterfly: curve $what needs at least 3 points"
    }
    set curve {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "butterfly: curve $what has '$point' where an {x y} pair is expected"
        }
        foreach value $point {
            if {![string is double -strict $value] || !($value == $value)
                || abs($value) == Inf} {
                error "butterfly: curve $what has '$value' where a voltage is expected"
            }
        }
        lappend curve [list [expr {double([lindex $point 0])}] [expr {double([lindex $point 1])}]]
    }
    if {[lindex $curve 0 0] > [lindex $curve end 0]} {
        set curve [lreverse $curve]
    }
    for {set k 1} {$k < $count} {incr k} {
        lassign [lindex $curve [expr {$k - 1}]] x0 y0
        lassign [lindex $curve $k] x1 y1
        if {$x1 <= $x0} {
            error "butterfly: curve $what is not monotonic in x at x = $x1"
        }
        if {$y1 - $y0 >= $x1 - $x0} {
            error "butterfly: curve $what is not a falling transfer curve between\
                   x = $x0 and x = $x1"
        }
    }
    return $curve
}

# ROTATED AXES

# The squares are found with the rotated axes of Seevinck, List and Lohstroh ("Static-noise
# margin analysis of MOS SRAM cells", IEEE JSSC, 1987). On the diagonal y = x + c a square
# has its lower-left corner on one curve and its upper-right corner on the other, so its
# side is the x distance d(c) = xA(c) - xB(c) between the two crossings of the diagonal.
# Each curve is carried past its ends at its end output level, so d(c) is defined for
# every c, is linear between the c values of the vertices and falls with slope -1 outside
# them. Its extrema therefore lie on vertices and the result is exact on piecewise-linear
# input. d > 0 is the upper-left lobe and d < 0 the lower-right lobe.

# x where the diagonal meets curve A, drawn as y = fA(x). Along A, u = y - x falls.
proc butterfly::CrossA {curve offsets c} {
    if {$c >= [lindex $offsets 0]} {
        return [expr {[lindex $curve 0 1] - $c}]
    }
    if {$c <= [lindex $offsets end]} {
        return [expr {[lindex $curve end 1] - $c}]
    }
    set low 0
    set high [expr {[llength $offsets] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $offsets $middle] >= $c} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t [expr {([lindex $offsets $low] - $c)
                 / ([lindex $offsets $low] - [lindex $offsets $high])}]
    set x0 [lindex $curve $low 0]
    return [expr {$x0 + $t * ([lindex $curve $high 0] - $x0)}]
}

# x where the diagonal meets curve B, drawn mirrored as the points (outB, inB). Along
# the mirrored curve, w = inB - outB rises.
proc butterfly::CrossB {curve offsets c} {
    if {$c <= [lindex $offsets 0]} {
        return [lindex $curve 0 1]
    }
    if {$c >= [lindex $offsets end]} {
        return [lindex $curve end 1]
    }
    set low 0
    set high [expr {[llength $offsets] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $offsets $middle] <= $c} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t [expr {($c - [lindex $offsets $low])
                 / ([lindex $offsets $high] - [lindex $offsets $low])}]
    set x0 [lindex $curve $low 1]
    return [expr {$x0 + $t * ([lindex $curve $high 1] - $x0)}]
}

# SQUARES

# A lobe is a stretch of d(c) of one sign that is closed by a crossing of the curves at both
# ends. The stretches reaching c = -Inf (where d > 0) and c = +Inf (where d < 0) lie outside
# the stable points and never count. A monostable pair has one crossing and no closed lobe.
# A missing lobe gives a square of 0, and the margin is never negative.
proc butterfly::squares {curveA curveB} {
    set curveA [Curve $curveA A]
    set curveB [Curve $curveB B]

    set offsetsA {}
    foreach point $curveA {
        lassign $point x y
        lappend offsetsA [expr {$y - $x}]
    }
    set offsetsB {}
    foreach point $curveB {
        lassign $point input output
        lappend offsetsB [expr {$input - $output}]
    }

    set runs {}
    set sign 0
    set peak 0.0
    set gaps [list 1.0]
    foreach c [lsort -real -unique [concat $offsetsA $offsetsB]] {
        lappend gaps [expr {[CrossA $curveA $offsetsA $c] - [CrossB $curveB $offsetsB $c]}]
    }
    lappend gaps -1.0
    foreach gap $gaps {
        set now [expr {$gap > 0 ? 1 : ($gap < 0 ? -1 : 0)}]
        if {$now != $sign} {
            if {$sign != 0} {
                lappend runs [list $sign $peak]
            }
            set sign $now
            set peak 0.0
        }
        set peak [expr {max($peak, abs($gap))}]
    }
    lappend runs [list $sign $peak]

    set upper 0.0
    set lower 0.0
    foreach run [lrange $runs 1 end-1] {
        lassign $run sign peak
        if {$sign > 0} {
            set upper [expr {max($upper, $peak)}]
        } else {
            set lower [expr {max($lower, $peak)}]
        }
    }
    return [dict create upper $upper lower $lower margin [expr {min($upper, $lower)}]]
}
