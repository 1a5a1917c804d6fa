namespace eval nsga2 {
    variable state 0
}

# RANDOM NUMBERS

# The 48-bit linear congruential generator of drand48, seeded as srand48 does, so a seed
# gives the same sequence on every host and Tcl's own rand() is left alone.
proc nsga2::rng_seed {seed} {
    variable state
    if {![string is entier -strict $seed]} {
        error "nsga2: seed '$seed' is not an integer"
    }
    set state [expr {((($seed & 0xFFFFFFFF) << 16) | 0x330E)}]
    return
}

proc nsga2::rand {} {
    variable state
    set state [expr {(0x5DEECE66D * $state + 0xB) & 0xFFFFFFFFFFFF}]
    return [expr {double($state) / 281474976710656.0}]
}

# DOMINANCE

# Constrained domination and the survival below follow "Artificial Neural Network-Powered
# Analog/RF Circuit Design Automation", Section 3.3 and Table 3.1. Every objective is minimised.
# Returns 1 when a constrained-dominates b, -1 when b constrained-dominates a, else 0.
proc nsga2::Compare {violationA objectivesA violationB objectivesB} {
    if {$violationA > 0 || $violationB > 0} {
        if {$violationA < $violationB} {
            return 1
        }
        if {$violationB < $violationA} {
            return -1
        }
        return 0
    }
    set better 0
    set worse 0
    foreach a $objectivesA b $objectivesB {
        if {$a < $b} {
            set better 1
        } elseif {$b < $a} {
            set worse 1
        }
    }
    if {$better && !$worse} {
        return 1
    }
    if {$worse && !$better} {
        return -1
    }
    return 0
}

proc nsga2::dominates {a b} {
    set order [Compare [dict get $a violation] [dict get $a objectives] \
                   [dict get $b violation] [dict get $b objectives]]
    return [expr {$order == 1}]
}

# SORTING AND CROWDING

proc nsga2::sort {points} {
    set count [llength $points]
    set violations {}
    set objectives {}
    foreach point $points {
        lappend violations [dict get $point violation]
        lappend objectives [dict get $point objectives]
    }

    set dominated [lrepeat $count {}]
    set dominators [lrepeat $count 0]
    for {set p 0} {$p < $count} {incr p} {
        set violationP [lindex $violations $p]
        set objectivesP [lindex $objectives $p]
        for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
            set order [Compare $violationP $objectivesP \
                           [lindex $violations $q] [lindex $objectives $q]]
            if {$order == 1} {
                lset dominated $p end+1 $q
                lset dominators $q [expr {[lindex $dominators $q] + 1}]
            } elseif {$order == -1} {
                lset dominated $q end+1 $p
                lset dominators $p [expr {[lindex $dominators $p] + 1}]
            }
        }
    }

    set front {}
    for {set p 0} {$p < $count} {incr p} {
        if {[lindex $dominators $p] == 0} {
            lappend front $p
        }
    }
    set fronts {}
    while {[llength $front] > 0} {
        lappend fronts $front
        set next {}
        foreach p $front {
            foreach q [lindex $dominated $p] {
                set left [expr {[lindex $dominators $q] - 1}]
                lset dominators $q $left
                if {$left == 0} {
                    lappend next $q
                }
            }
        }
        set front [lsort -integer $next]
    }
    return $fronts
}

# An objective with no spread inside the front adds nothing to the interior points.
proc nsga2::crowding {points front} {
    set size [llength $front]
    set distances [lrepeat $size 0.0]
    if {$size <= 2} {
        return [lrepeat $size Inf]
    }
    set objectiveCount [llength [dict get [lindex $points [lindex $front 0]] objectives]]
    for {set m 0} {$m < $objectiveCount} {incr m} {
        set values {}
        foreach index $front {
            lappend values [lindex [dict get [lindex $points $index] objectives] $m]
        }
        set order [lsort -real -indices $values]
        set low [lindex $values [lindex $order 0]]
        set high [lindex $values [lindex $order end]]
        lset distances [lindex $order 0] Inf
        lset distances [lindex $order end] Inf
        set range [expr {$high - $low}]
        if {$range <= 0} {
            continue
        }
        for {set k 1} {$k < $size - 1} {incr k} {
            set position [lindex $order $k]
            set gap [expr {[lindex $values [lindex $order [expr {$k + 1}]]]
                           - [lindex $values [lindex $order [expr {$k - 1}]]]}]
            lset distances $position [expr {[lindex $distances $position] + double($gap) / $range}]
        }
    }
    return $distances
}

# VARIATION

proc nsga2::tournament {points ranks crowd} {
    set count [llength $points]
    if {$count == 0} {
        error "nsga2: tournament on an empty population"
    }
    if {$count == 1} {
        return 0
    }
    set first [expr {int([rand] * $count)}]
    set second [expr {int([rand] * ($count - 1))}]
    if {$second >= $first} {
        incr second
    }
    set rankFirst [lindex $ranks $first]
    set rankSecond [lindex $ranks $second]
    if {$rankFirst < $rankSecond} {
        return $first
    }
    if {$rankSecond < $rankFirst} {
        return $second
    }
    set crowdFirst [lindex $crowd $first]
    set crowdSecond [lindex $crowd $second]
    if {$crowdFirst > $crowdSecond} {
        return $first
    }
    if {$crowdSecond > $crowdFirst} {
        return $second
    }
    return [expr {[rand] < 0.5 ? $first : $second}]
}

# Bounded simulated binary crossover as in Deb's NSGA-II code: the spread factor of each
# child is drawn from a distribution truncated at its own bound.
proc nsga2::sbx {x1 x2 lo hi eta} {
    if {abs($x1 - $x2) <= 1e-14 || $hi <= $lo} {
        return [list $x1 $x2]
    }
    set y1 [expr {min($x1, $x2)}]
    set y2 [expr {max($x1, $x2)}]
    set u [rand]
    set exponent [expr {1.0 / ($eta + 1.0)}]

    set beta [expr {1.0 + 2.0 * ($y1 - $lo) / ($y2 - $y1)}]
    set alpha [expr {2.0 - pow($beta, -($eta + 1.0))}]
    if {$u <= 1.0 / $alpha} {
        set betaq [expr {pow($u * $alpha, $exponent)}]
    } else {
        set betaq [expr {pow(1.0 / (2.0 - $u * $alpha), $exponent)}]
    }
    set c1 [expr {0.5 * (($y1 + $y2) - $betaq * ($y2 - $y1))}]

    set beta [expr {1.0 + 2.0 * ($hi - $y2) / ($y2 - $y1)}]
    set alpha [expr {2.0 - pow($beta, -($eta + 1.0))}]
    if {$u <= 1.0 / $alpha} {
        set betaq [expr {pow($u * $alpha, $exponent)}]
    } else {
        set betaq [expr {pow(1.0 / (2.0 - $u * $alpha), $exponent)}]
    }
    set c2 [expr {0.5 * (($y1 + $y2) + $betaq * ($y2 - $y1))}]

    set c1 [expr {min(max($c1, $lo), $hi)}]
    set c2 [expr {min(max($c2, $lo), $hi)}]
    if {[rand] <= 0.5} {
        return [list $c2 $c1]
    }
    return [list $c1 $c2]
}

# Bounded polynomial mutation as in Deb's NSGA-II code.
proc nsga2::mutate {x lo hi eta} {
    if {$hi <= $lo} {
        return $x
    }
    set x [expr {min(max(double($x), $lo), $hi)}]
    set span [expr {$hi - $lo}]
    set delta1 [expr {($x - $lo) / $span}]
    set delta2 [expr {($hi - $x) / $span}]
    set u [rand]
    set exponent [expr {1.0 / ($eta + 1.0)}]
    if {$u <= 0.5} {
        set value [expr {2.0 * $u + (1.0 - 2.0 * $u) * pow(1.0 - $delta1, $eta + 1.0)}]
        set deltaq [expr {pow($value, $exponent) - 1.0}]
    } else {
        set value [expr {2.0 * (1.0 - $u) + 2.0 * ($u - 0.5) * pow(1.0 - $delta2, $eta + 1.0)}]
        set deltaq [expr {1.0 - pow($value, $exponent)}]
    }
    return [expr {min(max($x + $deltaq * $span, $lo), $hi)}]
}

# GRID

# Values are placed on whole multiples of the step. When the step is the inverse of an
# integer (0.01 is 1/100) the value is formed as n/100, which gives the shortest decimal
# (0.15, not 0.15000000000000002) for the netlists. A step of 0 leaves the value continuous.
proc nsga2::snap {value lo hi step} {
    if {$step == 0} {
        return [expr {min(max(double($value), $lo), $hi)}]
    }
    set lowest [expr {entier(ceil(double($lo) / $step - 1e-9))}]
    set highest [expr {entier(floor(double($hi) / $step + 1e-9))}]
    set index [expr {min(max(entier(round(double($value) / $step)), $lowest), $highest)}]
    set inverse [expr {1.0 / $step}]
    if {abs($inverse - round($inverse)) <= 1e-9 * $inverse} {
        return [expr {double($index) / round($inverse)}]
    }
    return [expr {$index * $step}]
}

# SEARCH

proc nsga2::IsFinite {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) < Inf}]
}

proc nsga2::Evaluate {command candidates objectiveCountName} {
    upvar 1 $objectiveCountName objectiveCount
    set results [{*}$command $candidates]
    if {[llength $results] != [llength $candidates]} {
        error "nsga2: evaluate returned [llength $results] results for\
               [llength $candidates] candidates"
    }
    set points {}
    foreach candidate $candidates result $results {
        if {[catch {dict size $result}]
            || ![dict exists $result objectives] || ![dict exists $result violation]} {
            error "nsga2: evaluate result '$result' lacks objectives or violation"
        }
        set objectives [dict get $result objectives]
        if {$objectiveCount == 0} {
            set objectiveCount [llength $objectives]
            if {$objectiveCount == 0} {
                error "nsga2: evaluate returned no objectives"
            }
        }
        if {[llength $objectives] != $objectiveCount} {
            error "nsga2: evaluate returned [llength $objectives] objectives where\
                   $objectiveCount were expected"
        }
        foreach value $objectives {
            if {![IsFinite $value]} {
                error "nsga2: objective '$value' is not a finite number (report a failed\
                       candidate through its violation)"
            }
        }
        set violation [dict get $result violation]
        if {![IsFinite $violation] || $violation < 0} {
            error "nsga2: violation '$violation' is not a finite number of at least 0"
        }
        dict set result vars $candidate
        lappend points $result
    }
    return $points
}

# Sorts the points and stores each one's rank and crowding distance in it.
proc nsga2::Rank {points} {
    set rank 0
    foreach front [sort $points] {
        foreach index $front distance [crowding $points $front] {
            set point [lindex $points $index]
            dict set point rank $rank
            dict set point crowding $distance
            lset points $index $point
        }
        incr rank
    }
    return $points
}

# Elitist survival: whole fronts while they fit, then the least crowded of the next front.
proc nsga2::Survive {points size} {
    set chosen {}
    foreach front [sort $points] {
        set room [expr {$size - [llength $chosen]}]
        if {$room <= 0} {
            break
        }
        if {[llength $front] <= $room} {
            lappend chosen {*}$front
            continue
        }
        set order [lsort -real -decreasing -indices [crowding $points $front]]
        foreach position [lrange $order 0 [expr {$room - 1}]] {
            lappend chosen [lindex $front $position]
        }
        break
    }
    set survivors {}
    foreach index $chosen {
        lappend survivors [lindex $points $index]
    }
    return [Rank $survivors]
}

proc nsga2::Offspring {population variables pc pm etaC etaM} {
    set ranks {}
    set crowd {}
    foreach point $population {
        lappend ranks [dict get $point rank]
        lappend crowd [dict get $point crowding]
    }
    set children {}
    while {[llength $children] < [llength $population]} {
        set mother [dict get [lindex $population [tournament $population $ranks $crowd]] vars]
        set father [dict get [lindex $population [tournament $population $ranks $crowd]] vars]
        set first {}
        set second {}
        set cross [expr {[rand] < $pc}]
        foreach variable $variables {
            lassign $variable name lo hi step
            set x1 [dict get $mother $name]
            set x2 [dict get $father $name]
            if {$cross && [rand] <= 0.5} {
                lassign [sbx $x1 $x2 $lo $hi $etaC] x1 x2
            }
            if {[rand] < $pm} {
                set x1 [mutate $x1 $lo $hi $etaM]
            }
            if {[rand] < $pm} {
                set x2 [mutate $x2 $lo $hi $etaM]
            }
            dict set first $name [snap $x1 $lo $hi $step]
            dict set second $name [snap $x2 $lo $hi $step]
        }
        lappend children $first $second
    }
    return $children
}

proc nsga2::Log {channel generation evaluations population} {
    if {$channel eq ""} {
        return
    }
    set front 0
    set feasible 0
    foreach point $population {
        if {[dict get $point rank] == 0} {
            incr front
        }
        if {[dict get $point violation] <= 0} {
            incr feasible
        }
    }
    puts $channel "generation $generation: $evaluations evaluations,\
                   $feasible feasible, $front on the first front"
    flush $channel
}

proc nsga2::run {args} {
    set options {-variables {} -population 20 -generations 10 -seed 1 -pc 0.9 -pm {}
                 -eta_c 15 -eta_m 20 -evaluate {} -log {}}
    if {[llength $args] % 2 != 0} {
        error "nsga2: options come in pairs: $args"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "nsga2: unknown option '$key' (known: [dict keys $options])"
        }
        dict set options $key $value
    }
    dict with options {}

    # Checks
    set variables ${-variables}
    if {[llength $variables] == 0} {
        error "nsga2: no -variables"
    }
    set names {}
    foreach variable $variables {
        if {[llength $variable] != 4} {
            error "nsga2: variable '$variable' is not {name lo hi step}"
        }
        lassign $variable name lo hi step
        if {$name in $names} {
            error "nsga2: variable '$name' is given twice"
        }
        lappend names $name
        if {![IsFinite $lo] || ![IsFinite $hi] || ![IsFinite $step] || $lo >= $hi || $step < 0} {
            error "nsga2: variable '$name' needs lo < hi and a step of at least 0"
        }
        if {$step > 0 && ceil(double($lo) / $step - 1e-9) > floor(double($hi) / $step + 1e-9)} {
            error "nsga2: variable '$name' has no grid point between $lo and $hi"
        }
    }
    set size ${-population}
    if {![string is entier -strict $size] || $size < 2 || $size % 2 != 0} {
        error "nsga2: -population must be an even number of at least 2"
    }
    set generations ${-generations}
    if {![string is entier -strict $generations] || $generations < 0} {
        error "nsga2: -generations must be a whole number of at least 0"
    }
    if {${-evaluate} eq ""} {
        error "nsga2: no -evaluate command"
    }
    set pm ${-pm}
    if {$pm eq ""} {
        set pm [expr {1.0 / [llength $variables]}]
    }
    foreach {option value} [list -pc ${-pc} -pm $pm -eta_c ${-eta_c} -eta_m ${-eta_m}] {
        if {![IsFinite $value] || $value < 0} {
            error "nsga2: $option '$value' is not a number of at least 0"
        }
    }

    # First population
    rng_seed ${-seed}
    set candidates {}
    for {set k 0} {$k < $size} {incr k} {
        set candidate {}
        foreach variable $variables {
            lassign $variable name lo hi step
            dict set candidate $name [snap [expr {$lo + [rand] * ($hi - $lo)}] $lo $hi $step]
        }
        lappend candidates $candidate
    }
    set objectiveCount 0
    set population [Rank [Evaluate ${-evaluate} $candidates objectiveCount]]
    set evaluations $size
    Log ${-log} 0 $evaluations $population

    # Generations
    for {set generation 1} {$generation <= $generations} {incr generation} {
        set children [Offspring $population $variables ${-pc} $pm ${-eta_c} ${-eta_m}]
        set offspring [Evaluate ${-evaluate} $children objectiveCount]
        incr evaluations [llength $children]
        set population [Survive [concat $population $offspring] $size]
        Log ${-log} $generation $evaluations $population
    }

    set front {}
    set first {}
    foreach point $population {
        if {[dict get $point rank] == 0} {
            lappend first $point
            if {[dict get $point violation] <= 0} {
                lappend front $point
            }
        }
    }
    if {[llength $front] == 0} {
        set front $first
    }
    return [dict create population $population front $front evaluations $evaluations]
}
