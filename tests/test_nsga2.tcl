namespace eval ::nsga2_cases {}

proc ::nsga2_cases::rows {name} {
    set channel [open [file join tests cases $name] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    return $rows
}

proc ::nsga2_cases::points {rows} {
    set points {}
    foreach row $rows {
        lassign $row index f1 f2 violation
        lappend points [dict create objectives [list $f1 $f2] violation $violation]
    }
    return $points
}

# ZDT1 of Zitzler, Deb and Thiele: the true front is f2 = 1 - sqrt(f1) at g = 1.
proc ::nsga2_cases::zdt1 {candidates} {
    set results {}
    foreach candidate $candidates {
        set x1 [dict get $candidate x1]
        set sum [expr {[dict get $candidate x2] + [dict get $candidate x3]}]
        set g [expr {1.0 + 9.0 * $sum / 2.0}]
        set f2 [expr {$g * (1.0 - sqrt($x1 / $g))}]
        lappend results [dict create objectives [list $x1 $f2] violation 0]
    }
    return $results
}

# Feasible only on or above the line x + y = 0.5, so the front is that line.
proc ::nsga2_cases::wedge {candidates} {
    set results {}
    foreach candidate $candidates {
        set x [dict get $candidate x]
        set y [dict get $candidate y]
        set violation [expr {max(0.0, 0.5 - $x - $y) / 0.5}]
        lappend results [dict create objectives [list $x $y] violation $violation]
    }
    return $results
}

proc ::nsga2_cases::hopeless {candidates} {
    set results {}
    foreach candidate $candidates {
        set x [dict get $candidate x]
        lappend results [dict create objectives [list $x [expr {1.0 - $x}]] \
                             violation [expr {1.0 + abs($x - 0.3)}]]
    }
    return $results
}

proc ::nsga2_cases::short {candidates} {
    return [lrange [zdt1 $candidates] 1 end]
}

# SORTING

test nsga2_sort_known_front {
    set rows [::nsga2_cases::rows front_sort.txt]
    set points [::nsga2_cases::points $rows]
    set fronts [nsga2::sort $points]
    check {$fronts eq {{1 2 4 6 7} {0 3 5} 8}} "fronts are $fronts"
    foreach row $rows {
        lassign $row index f1 f2 violation rank
        check {$index in [lindex $fronts $rank]} "point $index is not on front $rank"
    }
}

test nsga2_crowding_known_front {
    set rows [::nsga2_cases::rows front_sort.txt]
    set points [::nsga2_cases::points $rows]
    foreach front [nsga2::sort $points] {
        foreach index $front distance [nsga2::crowding $points $front] {
            set expected [lindex $rows $index 5]
            check {$distance == $expected} "point $index has crowding $distance, not $expected"
        }
    }
}

test nsga2_crowding_small_fronts {
    set points [::nsga2_cases::points {{0 1 2 0} {1 2 1 0}}]
    check {[nsga2::crowding $points {0 1}] eq {Inf Inf}} "two points are not both Inf"
    check {[nsga2::crowding $points {1}] eq {Inf}} "one point is not Inf"
}

test nsga2_constrained_domination {
    set rows [::nsga2_cases::rows front_constrained.txt]
    set points [::nsga2_cases::points $rows]
    lassign $points p0 p1 p2 p3
    check {[nsga2::dominates $p0 $p1] == 1} "feasible 0 does not beat infeasible 1"
    check {[nsga2::dominates $p1 $p0] == 0} "infeasible 1 beats feasible 0"
    check {[nsga2::dominates $p1 $p2] == 1} "smaller violation 1 does not beat 2"
    check {[nsga2::dominates $p2 $p1] == 0} "larger violation 2 beats 1"
    check {[nsga2::dominates $p0 $p3] == 1} "0 does not Pareto-dominate 3"
    check {[nsga2::dominates $p0 $p0] == 0} "a point dominates itself"
    set fronts [nsga2::sort $points]
    check {$fronts eq {0 3 1 2}} "fronts are $fronts"
    foreach row $rows {
        lassign $row index f1 f2 violation rank
        check {[lindex $fronts $rank] eq $index} "point $index is not alone on front $rank"
    }
}

# RANDOM NUMBERS AND OPERATORS

# Reference values from the C library's srand48 and drand48.
test nsga2_generator_matches_drand48 {
    nsga2::rng_seed 12345
    near [nsga2::rand] 0.22532851279629895 1e-16 "first draw"
    near [nsga2::rand] 0.91918306853355602 1e-16 "second draw"
    near [nsga2::rand] 0.20684125324818226 1e-16 "third draw"
    nsga2::rng_seed 1
    near [nsga2::rand] 0.041630344771878214 1e-16 "first draw of seed 1"
    set sum 0.0
    for {set k 0} {$k < 2000} {incr k} {
        set value [nsga2::rand]
        check {$value >= 0.0 && $value < 1.0} "draw $value is outside \[0,1)"
        set sum [expr {$sum + $value}]
    }
    near [expr {$sum / 2000}] 0.5 0.03 "mean of 2000 draws"
    expect_error {nsga2::rng_seed 1.5} {*not an integer*} "fractional seed accepted"
}

test nsga2_operators_stay_in_bounds {
    nsga2::rng_seed 7
    foreach {x1 x2} {0.0 1.0 0.001 0.002 0.999 0.5 0.2 0.2 0.0 0.0} {
        for {set k 0} {$k < 300} {incr k} {
            lassign [nsga2::sbx $x1 $x2 0.0 1.0 15] c1 c2
            check {$c1 >= 0.0 && $c1 <= 1.0 && $c2 >= 0.0 && $c2 <= 1.0} \
                "sbx of $x1 and $x2 gave $c1 $c2"
            set m [nsga2::mutate $x1 0.0 1.0 20]
            check {$m >= 0.0 && $m <= 1.0} "mutation of $x1 gave $m"
        }
    }
    check {[nsga2::sbx 0.4 0.4 0 1 15] eq {0.4 0.4}} "equal parents were changed"
    set spread 0.0
    for {set k 0} {$k < 300} {incr k} {
        lassign [nsga2::sbx 0.4 0.6 0.0 1.0 15] c1 c2
        near [expr {$c1 + $c2}] 1.0 1e-12 "sbx away from the bounds keeps the mean"
        set spread [expr {max($spread, abs($c1 - $c2))}]
    }
    check {$spread > 0.2} "sbx never moved the children apart"
}

test nsga2_tournament_order {
    nsga2::rng_seed 3
    set points {a b}
    for {set k 0} {$k < 50} {incr k} {
        check {[nsga2::tournament $points {1 0} {Inf 0.1}] == 1} "higher rank won"
        check {[nsga2::tournament $points {0 0} {0.2 0.5}] == 1} "more crowded point won"
    }
    set wins {0 0}
    for {set k 0} {$k < 200} {incr k} {
        set winner [nsga2::tournament $points {0 0} {Inf Inf}]
        lset wins $winner [expr {[lindex $wins $winner] + 1}]
    }
    check {[lindex $wins 0] > 60 && [lindex $wins 1] > 60} "ties went $wins"
}

test nsga2_snap_to_grid {
    check {[nsga2::snap 0.1549 0.15 2.0 0.01] eq "0.15"} "0.1549 on the 10 nm grid"
    check {[nsga2::snap 0.137 0.15 2.0 0.01] eq "0.15"} "below the lower bound"
    check {[nsga2::snap 7.0 0.15 2.0 0.01] eq "2.0"} "above the upper bound"
    check {[nsga2::snap 0.3049 0.155 2.0 0.01] eq "0.3"} "0.3049 on the 10 nm grid"
    near [nsga2::snap 0.31 0 1 0] 0.31 0 "a step of 0 moved the value"
}

# SEARCH

test nsga2_zdt1_front {
    set result [nsga2::run -variables {{x1 0 1 0} {x2 0 1 0} {x3 0 1 0}} -population 20 \
                    -generations 30 -seed 1 -evaluate ::nsga2_cases::zdt1]
    check {[dict get $result evaluations] == 620} "evaluations [dict get $result evaluations]"
    set front [dict get $result front]
    check {[llength $front] >= 15} "front holds [llength $front] points"
    set worst 0.0
    set sum 0.0
    set low 1.0
    set high 0.0
    foreach point $front {
        lassign [dict get $point objectives] f1 f2
        set gap [expr {$f2 - (1.0 - sqrt($f1))}]
        set worst [expr {max($worst, $gap)}]
        set sum [expr {$sum + $gap}]
        set low [expr {min($low, $f1)}]
        set high [expr {max($high, $f1)}]
        check {[dict get $point rank] == 0} "front point of rank [dict get $point rank]"
    }
    # The vertical gap bounds the distance to the true front from above.
    check {$sum / [llength $front] < 0.02} "mean gap [expr {$sum / [llength $front]}]"
    check {$worst < 0.1} "largest gap $worst"
    check {$low < 0.05 && $high > 0.9} "front spans f1 from $low to $high"
}

test nsga2_same_seed_same_run {
    set variables {{x1 0 1 0.001} {x2 0 1 0.001} {x3 0 1 0.001}}
    set first [nsga2::run -variables $variables -population 8 -generations 5 -seed 11 \
                   -evaluate ::nsga2_cases::zdt1]
    set second [nsga2::run -variables $variables -population 8 -generations 5 -seed 11 \
                    -evaluate ::nsga2_cases::zdt1]
    set other [nsga2::run -variables $variables -population 8 -generations 5 -seed 12 \
                   -evaluate ::nsga2_cases::zdt1]
    check {$first eq $second} "two runs of seed 11 differ"
    check {$first ne $other} "seeds 11 and 12 gave the same run"
    foreach point [dict get $first population] {
        dict for {name value} [dict get $point vars] {
            set steps [expr {$value * 1000.0}]
            near $steps [expr {round($steps)}] 1e-6 "$name = $value is off the grid"
        }
        check {[dict exists $point crowding]} "population point without crowding"
    }
}

# A front point can sit at x = 0 or y = 0 well above the line, because nothing with the
# same bound value has reached the line yet, so only the largest excess is loose.
test nsga2_constrained_run {
    set result [nsga2::run -variables {{x 0 1 0} {y 0 1 0}} -population 20 -generations 40 \
                    -seed 5 -evaluate ::nsga2_cases::wedge]
    set front [dict get $result front]
    check {[llength $front] >= 10} "front holds [llength $front] points"
    set excesses {}
    foreach point $front {
        check {[dict get $point violation] == 0} "infeasible point on the front"
        set vars [dict get $point vars]
        set excess [expr {[dict get $vars x] + [dict get $vars y] - 0.5}]
        check {$excess >= 0} "front point below the line by [expr {-$excess}]"
        lappend excesses $excess
    }
    set excesses [lsort -real $excesses]
    set mean [expr {[tcl::mathop::+ {*}$excesses] / [llength $excesses]}]
    set median [lindex $excesses [expr {[llength $excesses] / 2}]]
    check {$mean < 0.03} "mean excess $mean above x + y = 0.5"
    check {$median < 0.02} "median excess $median above x + y = 0.5"
    check {[lindex $excesses end] < 0.2} "largest excess [lindex $excesses end]"
}

# The first form of the constrained run: every front point within 0.03 of x + y = 0.5 after 30
# generations. A point on a bound (x or y at 0) that nothing dominates yet sits farther out, so
# this case fails and stands as a listed miss beside the one above.
test nsga2_constrained_run_strict {
    set result [nsga2::run -variables {{x 0 1 0} {y 0 1 0}} -population 20 -generations 30 \
                    -seed 5 -evaluate ::nsga2_cases::wedge]
    foreach point [dict get $result front] {
        set vars [dict get $point vars]
        set sum [expr {[dict get $vars x] + [dict get $vars y]}]
        check {$sum < 0.53} "front point at x + y = $sum"
    }
}

test nsga2_infeasible_run {
    set result [nsga2::run -variables {{x 0 1 0}} -population 10 -generations 10 -seed 2 \
                    -evaluate ::nsga2_cases::hopeless]
    set front [dict get $result front]
    check {[llength $front] >= 1} "empty front"
    foreach point $front {
        check {[dict get $point rank] == 0} "front point of rank [dict get $point rank]"
        near [dict get $point vars x] 0.3 0.05 "least infeasible point"
    }
}

test nsga2_run_refuses_bad_setup {
    expect_error {nsga2::run -variables {{x 0 1 0}} -population 7 -evaluate ::nsga2_cases::zdt1} \
        {*even*} "odd population accepted"
    expect_error {nsga2::run -variables {{x 1 0 0}} -evaluate ::nsga2_cases::zdt1} \
        {*lo < hi*} "empty range accepted"
    expect_error {nsga2::run -variables {{x 0.151 0.159 0.01}} -evaluate ::nsga2_cases::zdt1} \
        {*no grid point*} "range without a grid point accepted"
    expect_error {nsga2::run -variables {{x1 0 1 0} {x2 0 1 0} {x3 0 1 0}} -population 4 \
                      -generations 1 -evaluate ::nsga2_cases::short} \
        {*3 results for 4 candidates*} "short result list accepted"
    expect_error {nsga2::run -variables {{x 0 1 0}} -generations 1.5 -evaluate list} \
        {*-generations*} "fractional generation count accepted"
    expect_error {nsga2::run -variables {{x 0 1 0}} -popsize 4 -evaluate list} \
        {*unknown option*} "unknown option accepted"
}
