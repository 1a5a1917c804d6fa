namespace eval harness {
    variable misses {}
    variable names {}
    variable passed 0
    variable failed 0
    variable unlisted 0
    variable serial 0
}

# RESULTS

proc harness::report {name reason} {
    variable misses
    variable names
    variable passed
    variable failed
    variable unlisted
    lappend names $name
    if {$reason eq ""} {
        incr passed
        puts "ok $name"
    } elseif {$name in $misses} {
        incr failed
        puts "miss $name: $reason"
    } else {
        incr failed
        incr unlisted
        puts "FAIL $name: $reason"
    }
    flush stdout
}

proc harness::OneLine {text} {
    return [string trim [regsub -all {\s*\n\s*} $text { / }]]
}

# TESTS

# Each body runs in a namespace of its own that is deleted afterwards, and the working
# folder is put back, so one test cannot leave state for the next.
proc test {name body} {
    variable ::harness::names
    if {$name eq "" || [regexp {\s} $name]} {
        harness::report "unnamed[incr ::harness::serial]" "test name '$name' is empty or\
                                                       holds a space"
        return
    }
    if {$name in $names} {
        harness::report $name "a test of this name has already run"
        return
    }
    set space ::harness::case[incr ::harness::serial]
    set here [pwd]
    set code [catch {namespace eval $space $body} result]
    cd $here
    catch {namespace delete $space}
    switch -- $code {
        0 - 2 {
            harness::report $name ""
        }
        1 {
            harness::report $name [harness::OneLine $result]
        }
        default {
            harness::report $name "body ended with break or continue"
        }
    }
}

proc check {expression message} {
    if {[catch {uplevel 1 [list expr $expression]} value]} {
        error "$message ($value)"
    }
    if {![string is boolean -strict $value]} {
        error "$message (check gave '$value')"
    }
    if {!$value} {
        error $message
    }
}

proc near {a b tolerance message} {
    foreach value [list $a $b $tolerance] {
        if {![string is double -strict $value]} {
            error "$message ('$value' is not a number)"
        }
    }
    if {!($a == $a) || !($b == $b)} {
        error "$message (got $a, expected $b)"
    }
    if {$a == $b} {
        return
    }
    if {!(abs($a - $b) <= $tolerance)} {
        error "$message (got $a, expected $b within $tolerance)"
    }
}

proc expect_error {script pattern message} {
    if {![catch {uplevel 1 $script} result]} {
        error "$message (no error was raised)"
    }
    if {![string match $pattern $result]} {
        error "$message (error '[harness::OneLine $result]' does not match '$pattern')"
    }
}
