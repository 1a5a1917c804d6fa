#!/usr/bin/env tclsh
# Model bench: block runs at this corner give the model's parameters, Icarus runs the model with
# them, and a short read of the whole macro with the configuration's column is its reference.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl spiceread.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl decks.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set work $env(SIGNOFF_DIR)

proc simulate {name} {
    set lines [decks::compose [file join $::root benches $name.sp] $::root $::header $::netlist]
    return [decks::simulate [file join $::work $name] $lines]
}

# BLOCK RUNS
if {[catch {
    set parameters [model::parameters [simulate model_timing] [simulate model_sleep] \
                        [simulate model_wake]]
} message]} {
    fail $message
}
set parameter_file [file join $work damrow.parameters]
model::write_parameters $parameter_file $parameters

# MODEL IN ICARUS
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set image [file join $work model.vvp]
set log [file join $work model.log]
if {[catch {exec iverilog -g2012 -Wall -o $image [file join $root model damrow.sv] \
                [file join $root benches model_top.sv] 2>@1} message]} {
    fail "iverilog failed: $message"
}
if {[catch {exec vvp -n $image +damrow_parameters=$parameter_file > $log 2>@1} message]} {
    fail "vvp failed: $message (see $log)"
}
if {[catch {
    set model [model::printed $log "model bench" {access_ns wake_ns}]
    set printed [model::printed $log "damrow model" {access_ns wake_ns sleep_leakage_na}]
} message]} {
    fail $message
}

# TRANSISTOR REFERENCE
if {[catch {
    set reference [spiceread::figures [simulate model_read] {access_ns}]
    set error [model::error_pct [dict get $model access_ns] [dict get $reference access_ns]]
} message]} {
    fail $message
}

# FIGURES
foreach {name value} $parameters {
    puts "$name = $value"
}
puts "model_access_ns = [dict get $model access_ns]"
puts "model_wake_ns = [dict get $model wake_ns]"
puts "model_sleep_leakage_na = [dict get $printed sleep_leakage_na]"
puts "read_access_ns = [dict get $reference access_ns]"
puts "access_error_pct = [format %.3f $error]"
