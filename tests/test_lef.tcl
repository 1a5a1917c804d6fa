namespace eval ::lef_cases {}

proc ::lef_cases::path {name} {
    return [file join tests cases $name]
}

test lef_pins_known {
    set abstract [lef::pins [::lef_cases::path lef_good.lef]]
    check {[dict get $abstract size] eq {10.000 4.500}} "size [dict get $abstract size]"
    set pins [dict get $abstract pins]
    check {[lsort [dict keys $pins]] eq {A B VSS}} "pins [dict keys $pins]"
    check {[dict get $pins A direction] eq "INPUT"} "A is [dict get $pins A direction]"
    check {[dict get $pins B direction] eq "OUTPUT"} "B is [dict get $pins B direction]"
    check {[dict get $pins VSS use] eq "GROUND"} "VSS is [dict get $pins VSS use]"
    check {[dict get $pins A rects] eq {{Metal4 0.360 0.000 0.600 0.950}}} "A at [dict get $pins A rects]"
    check {[llength [dict get $pins VSS rects]] == 2} "VSS has [llength [dict get $pins VSS rects]] rectangles"
}

test lef_pins_refuse_bad_files {
    expect_error {lef::pins [::lef_cases::path lef_garbled.lef]} \
        {*RECT of PIN A holds '0.0O0', not a number} "garbled rectangle accepted"
    expect_error {lef::pins [::lef_cases::path lef_unended.lef]} \
        {*PIN A inside PIN B} "unended pin accepted"
    expect_error {lef::pins [::lef_cases::path no_such.lef]} {*no_such.lef: no such file} \
        "missing file accepted"
}
