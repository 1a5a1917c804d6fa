namespace eval ::model_cases {}

proc ::model_cases::path {name} {
    return [file join tests cases $name]
}

proc ::model_cases::blocks {{timing model_timing.log} {sleep model_sleep.log} {wake model_wake.log}} {
    return [model::parameters [::model_cases::path $timing] [::model_cases::path $sleep] \
                [::model_cases::path $wake]]
}

# BLOCK FIGURES

test model_parameters_known {
    set parameters [::model_cases::blocks]
    near [dict get $parameters t_clk_wl_ns] 0.84805 1e-12 "clock to wordline"
    near [dict get $parameters t_sae_q_ns] 0.43274 1e-12 "sense enable to Q"
    near [dict get $parameters t_vddp_ns] 1.8874 1e-12 "VDDP ramp"
    near [dict get $parameters v_retention_v] 0.7017 1e-12 "retention voltage"
    near [dict get $parameters i_cell_na] 0.01 1e-12 "one cell of 256 from 2.56 nA"
    near [dict get $parameters i_header_off_na] 0.31333 1e-12 "header off-current"
    near [dict get $parameters i_always_on_na] 0.0 0 "a difference of -0.4 pA taken as zero"
    check {[lsort [dict keys $parameters]] eq [lsort $model::names]} "parameter names [dict keys $parameters]"
}

test model_parameters_refuse_bad_runs {
    expect_error {::model_cases::blocks model_timing.log model_sleep_negative.log} \
        {*i_header_off_na is -2.5 nA, a negative current} "negative current accepted"
    expect_error {::model_cases::blocks model_timing.log model_sleep.log model_wake_garbled.log} \
        {*figure t_vddp_ns is '1.88.74', not a number} "mangled figure accepted"
    expect_error {::model_cases::blocks model_timing_slow.log} \
        {*t_wl_sae_ns is 23.5 ns, outside 0 to 20 ns} "stage longer than a period accepted"
    expect_error {::model_cases::blocks model_timing_truncated.log} \
        {*ends at line 4 before the end of the run} "truncated block run accepted"
    expect_error {::model_cases::blocks no_such_block.log} \
        {*no_such_block.log: no such file} "missing block run accepted"
}

# MODEL RUN

test model_printed_figures {
    set path [::model_cases::path model_run.log]
    set figures [model::printed $path "model bench" {access_ns wake_ns}]
    near [dict get $figures access_ns] 1.5443 1e-12 "model bench access"
    set figures [model::printed $path "damrow model" {sleep_leakage_na}]
    near [dict get $figures sleep_leakage_na] 2.91 1e-12 "model leakage"
    expect_error {model::printed [::model_cases::path model_run_truncated.log] "model bench" {access_ns}} \
        {*no line 'model bench: done', the run did not finish} "unfinished model run accepted"
    expect_error {model::printed [::model_cases::path model_run_fatal.log] "model bench" {access_ns}} \
        {*FATAL: *no number in line*} "model that stopped accepted"
    expect_error {model::printed $path "model bench" {leakage_na}} \
        {*no line 'model bench: leakage_na = number'} "missing figure accepted"
}

# AGREEMENT

test model_error_pct {
    near [model::error_pct 2.0 1.0] 100.0 1e-9 "model twice the reference"
    near [model::error_pct 1.9 2.0] 5.0 1e-9 "model below the reference"
    near [model::error_pct 2.1 2.0] 5.0 1e-9 "model above the reference"
    expect_error {model::error_pct 1.0 0} {*access time '0' is not a positive number} "zero reference"
    expect_error {model::error_pct nan 2.0} {*access time 'nan' is not a positive number} "nan model"
}

# The parameter file as the model reads it: the Icarus run of the model must give the sum of the
# three stages as its access and one clock period more as its wake-up.
test model_parameter_file_in_icarus {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }
    set folder [file join build tests model]
    file delete -force $folder
    file mkdir $folder
    set parameters [::model_cases::blocks]
    dict set parameters t_clk_wl_ns 1.0
    dict set parameters t_wl_sae_ns 0.5
    dict set parameters t_sae_q_ns 0.25
    model::write_parameters $folder/damrow.parameters $parameters
    exec iverilog -g2012 -Wall -o $folder/model.vvp model/damrow.sv benches/model_top.sv 2>@1
    exec vvp -n $folder/model.vvp +damrow_parameters=$folder/damrow.parameters > $folder/model.log 2>@1
    set figures [model::printed $folder/model.log "model bench" {access_ns wake_ns}]
    near [dict get $figures access_ns] 1.75 1e-3 "access of 1.0 + 0.5 + 0.25 ns"
    near [dict get $figures wake_ns] 21.75 1e-3 "wake-up of one period and the access"

    # A file with a stage missing stops the model
    set channel [open $folder/short.parameters w]
    puts $channel "t_clk_wl_ns 1.0"
    close $channel
    expect_error {exec vvp -n $folder/model.vvp +damrow_parameters=$folder/short.parameters 2>@1} \
        {*holds 1 of the 10 parameters*} "short parameter file accepted"
}

# Sleep in the model: Q low, the word kept with the clamp and lost (X) with the supply cut
test model_sleep_retention {
    set folder [file join build tests model_sleep]
    file delete -force $folder
    file mkdir $folder
    exec iverilog -g2012 -Wall -o $folder/tb.vvp model/damrow.sv tests/cases/model_sleep_tb.sv 2>@1
    set log [exec vvp -n $folder/tb.vvp 2>@1]
    check {[regexp -line {^in sleep: 0000 0000$} $log]} "Q low in sleep:\n$log"
    check {[regexp -line {^after wake: c3a5 xxxx$} $log]} "word kept with the clamp, lost without:\n$log"
}
