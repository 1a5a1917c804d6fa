# BENCH MARGIN SCRIPT
# benches/margin.tcl reads the butterfly that the read and hold benches write and prints the margin.

namespace eval ::margin_cases {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable script [file normalize [file join [file dirname [info script]] .. benches margin.tcl]]
}

proc ::margin_cases::run {file figure} {
    variable cases
    variable script
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    try {
        return [exec tclsh $script $file $figure 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test margin_script_unequal_lobes {
    set line [::margin_cases::run margin_unequal.dat rnm_mv]
    check {$line eq "rnm_mv = 309.09"} "printed '$line'"
}

test margin_script_curves_swapped {
    set line [::margin_cases::run margin_swapped.dat hold_margin_mv]
    check {$line eq "hold_margin_mv = 309.09"} "printed '$line'"
}

test margin_script_refuses_bad_data {
    expect_error {::margin_cases::run margin_truncated.dat rnm_mv} {*margin_truncated.dat*} \
        "a truncated butterfly was read"
    expect_error {::margin_cases::run no_such_file.dat rnm_mv} {*no_such_file.dat*} \
        "a missing butterfly was read"
}
