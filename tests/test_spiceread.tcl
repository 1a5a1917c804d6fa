namespace eval ::spiceread_cases {}

proc ::spiceread_cases::path {name} {
    return [file join tests cases $name]
}

# Returns an empty folder of its own under build/tests.
proc ::spiceread_cases::folder {name} {
    set dir [file join build tests $name]
    file delete -force $dir
    file mkdir $dir
    return [file normalize $dir]
}

# DATA FILES

test spiceread_figures_gmin_recovered {
    set figures [spiceread::figures [::spiceread_cases::path log_gmin_recovered.log] {access_ns}]
    near [dict get $figures access_ns] 2.6967 1e-9 "access after a recovered operating point"
}

test spiceread_table_good {
    set rows [spiceread::table [::spiceread_cases::path table_good.dat] 3]
    check {[llength $rows] == 11} "[llength $rows] rows"
    foreach row $rows {
        lassign $row sweep out current
        near $out [expr {0.75 * $sweep}] 1e-12 "divider output at $sweep V"
        near $current [expr {-$sweep / 4000.0}] 1e-15 "source current at $sweep V"
    }
    near [lindex $rows end 0] 1.2 1e-12 "last sweep point"
}

test spiceread_table_truncated {
    expect_error {spiceread::table [::spiceread_cases::path table_truncated.dat]} \
        {*table_truncated.dat:11: 2 values where line 3 has 3 (truncated file?)} \
        "truncated file read"
}

test spiceread_table_bad_values {
    expect_error {spiceread::table [::spiceread_cases::path table_nan.dat]} \
        {*table_nan.dat:7: 'nan' is not a finite number} "nan read"
    expect_error {spiceread::table [::spiceread_cases::path table_good.dat] 4} \
        {*3 columns where 4 are expected} "wrong column count accepted"
    expect_error {spiceread::table [::spiceread_cases::path no_such_table.dat]} \
        {*no_such_table.dat: no such file} "missing file read"
    set dir [::spiceread_cases::folder table_short]
    set channel [open [file join $dir empty.dat] w]
    close $channel
    expect_error {spiceread::table [file join $dir empty.dat]} {*no data rows} \
        "empty file read"
    set channel [open [file join $dir one.dat] w]
    puts $channel "time v(out)\n0 1"
    close $channel
    expect_error {spiceread::table [file join $dir one.dat]} {*only one data row} \
        "single row read"
}

# LOGS

test spiceread_figures_control_log {
    set figures [spiceread::figures [::spiceread_cases::path log_control.log] {tdel vmax}]
    near [dict get $figures tdel] 6.935673e-10 1e-16 "tdel"
    near [dict get $figures vmax] 0.993588 1e-9 "vmax"
    check {[dict keys $figures] eq {tdel vmax}} "keys [dict keys $figures]"
}

test spiceread_figures_batch_log {
    set figures [spiceread::figures [::spiceread_cases::path log_batch.log] {tdel}]
    near [dict get $figures tdel] 6.935673e-10 1e-16 "tdel"
}

test spiceread_figures_refuse_bad_logs {
    expect_error {spiceread::figures [::spiceread_cases::path log_measure_failed.log] {tdel}} \
        {*log_measure_failed.log:27: ngspice reports a failure: Error: measure  tbad*} \
        "failed measure accepted"
    expect_error {spiceread::figures [::spiceread_cases::path log_truncated.log] {tdel}} \
        {*log_truncated.log: ends at line 19 before the end of the run} "truncated log accepted"
    expect_error {spiceread::figures [::spiceread_cases::path log_timestep.log] {t_sa_ns}} \
        {*log_timestep.log:15: ngspice reports a failure: doAnalyses: TRAN:  Timestep too small*} \
        "stopped transient accepted"
    expect_error {spiceread::figures [::spiceread_cases::path log_garbled.log] {tdel}} \
        {*log_garbled.log:9: figure tdel is '6.93.5673e-10', not a number} \
        "mangled value accepted"
    expect_error {spiceread::figures [::spiceread_cases::path log_control.log] {tdel t_sa}} \
        {*log_control.log: no line 't_sa = number'} "missing figure accepted"
    expect_error {spiceread::figures [::spiceread_cases::path log_singular.log] {access_ns}} \
        {*log_singular.log:2: Warning: singular matrix:*gmin stepping never finished*} \
        "unrecovered singular matrix accepted"
    expect_error {spiceread::figures [::spiceread_cases::path no_such.log] {tdel}} \
        {*no_such.log: no such file} "missing log accepted"
}

# RUNS

test spiceread_run_divider {
    set dir [::spiceread_cases::folder run_divider]
    set log [spiceread::run $dir [file normalize [::spiceread_cases::path divider.sp]]]
    check {$log eq [file join $dir run.log]} "log at $log"
    near [dict get [spiceread::figures $log gain] gain] 0.75 1e-9 "divider gain"
    check {[llength [spiceread::table [file join $dir div.dat] 3]] == 11} "sweep rows"
    expect_error {spiceread::run $dir no_such_deck.sp} {*exited with 1*} \
        "missing deck accepted"
}

test pool_runs_in_job_order {
    set deck [file normalize [::spiceread_cases::path divider.sp]]
    set jobs {}
    foreach name {first second third} {
        lappend jobs [list [::spiceread_cases::folder pool_$name] $deck]
    }
    lset jobs 1 1 no_such_deck.sp
    set codes [pool::run $jobs -workers 2]
    check {[lindex $codes 0] == 0 && [lindex $codes 1] != 0 && [lindex $codes 2] == 0} \
        "exit codes $codes"
    foreach job [list [lindex $jobs 0] [lindex $jobs 2]] {
        set log [file join [lindex $job 0] run.log]
        near [dict get [spiceread::figures $log gain] gain] 0.75 1e-9 "gain in $log"
    }
    expect_error {pool::run [list [lindex $jobs 0] [lindex $jobs 0]]} {*share the folder*} \
        "shared folder accepted"
    expect_error {pool::run $jobs -workers 0} {*-workers*} "zero workers accepted"
    check {[pool::run {} -workers 2] eq {}} "empty job list"
}
