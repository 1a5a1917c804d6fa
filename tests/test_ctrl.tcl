# CONTROLLER BENCH DRIVER
# benches/ctrl.tcl compiles and runs the controller benches in Icarus and reads their summary.

source [file join [file dirname [info script]] .. benches ctrl.tcl]

namespace eval ::ctrl_cases {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable script [file normalize [file join [file dirname [info script]] .. benches ctrl.tcl]]
}

proc ::ctrl_cases::log {name} {
    variable cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the driver as signoff does, in FOLDER
proc ::ctrl_cases::run {mode folder} {
    variable script
    file mkdir $folder
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    try {
        return [exec tclsh $script $mode 2>@1]
    } finally {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
}

test ctrl_log_counts {
    check {[ctrl::failed [::ctrl_cases::log ctrl_bench_pass.log] ctrl_bench] == 0} \
        "a clean log did not give 0"
    check {[ctrl::failed [::ctrl_cases::log ctrl_bench_fault.log] ctrl_bench] == 1189} \
        "the log of the wl_en fault did not give 1189"
    check {[ctrl::failed [::ctrl_cases::log ctrl_reset_pass.log] ctrl_reset] == 0} \
        "a clean reset log did not give 0"
}

test ctrl_log_refuses_unfinished_runs {
    expect_error {ctrl::failed [::ctrl_cases::log ctrl_bench_no_summary.log] ctrl_bench} \
        {*no summary line*} "a log without its summary gave a figure"
    expect_error {ctrl::failed [::ctrl_cases::log ctrl_bench_truncated.log] ctrl_bench} \
        {*no summary line*} "a log cut inside its summary gave a figure"
    expect_error {ctrl::failed [::ctrl_cases::log ctrl_reset_pass.log] ctrl_bench} \
        {*no summary line*} "the reset test's summary was taken for the bench's"
    expect_error {ctrl::failed [::ctrl_cases::log ctrl_bench_miscount.log] ctrl_bench} \
        {*20 failures printed, 0 counted*} "a summary below its printed failures was taken"
    set twice "[::ctrl_cases::log ctrl_bench_pass.log][::ctrl_cases::log ctrl_bench_pass.log]"
    expect_error {ctrl::failed $twice ctrl_bench} {*more than one summary*} \
        "two runs in one log gave a figure"
    expect_error {ctrl::failed "ctrl_bench done: 0 checks, 0 failed\n" ctrl_bench} \
        {*no checks*} "a run without checks gave a figure"
}

test ctrl_simulate_refuses_failed_runs {
    set folder build/tests/ctrl_cases
    expect_error {ctrl::simulate ctrl_broken tests/cases/ctrl_broken.sv $folder} \
        {iverilog failed*} "a bench that does not compile ran"
    expect_error {ctrl::simulate ctrl_fatal tests/cases/ctrl_fatal.sv $folder} \
        {vvp failed*} "a bench that stopped on \$fatal passed"
    set log [ctrl::simulate ctrl_silent tests/cases/ctrl_silent.sv $folder]
    expect_error {ctrl::failed $log ctrl_silent} {*no summary line*} \
        "a bench that finished without its summary gave a figure"
}

test ctrl_driver_runs_both_benches {
    set line [::ctrl_cases::run bench build/tests/ctrl_bench]
    check {$line eq "failures = 0"} "ctrl_bench printed '$line'"
    check {[file isfile build/tests/ctrl_bench/ctrl_bench.log]} "ctrl_bench left no log"
    set line [::ctrl_cases::run reset build/tests/ctrl_reset]
    check {$line eq "unknown_outputs = 0"} "ctrl_reset printed '$line'"
    expect_error {::ctrl_cases::run other build/tests/ctrl_bench} {*no bench 'other'*} \
        "an unknown bench name ran"
}
