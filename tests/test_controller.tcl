test controller_sequence {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the PATH"
        }
    }

    # COMPILE
    set folder build/tests/controller
    file mkdir $folder
    set image $folder/controller_tb.vvp
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image \
                    tests/controller_tb.sv rtl/damrow_ctrl.sv 2>@1} log]} {
        error "iverilog failed:\n$log"
    }

    # RUN
    if {[catch {exec vvp -n $image 2>@1} log]} {
        error "vvp failed:\n$log"
    }
    set fd [open $folder/controller_tb.log w]
    puts $fd $log
    close $fd

    # SUMMARY
    if {![regexp -line {^controller checks run: (\d+)$} $log -> run]} {
        error "no count of checks in the vvp output:\n$log"
    }
    if {![regexp -line {^controller checks: (\d+) failed$} $log -> failed]} {
        error "no summary line in the vvp output:\n$log"
    }
    set failures [join [regexp -all -inline -line {^FAIL .*$} $log] \n]
    check [expr {$run > 1000}] "controller bench ran $run checks"
    check [expr {$failed == 0}] "controller bench: $failed of $run checks failed\n$failures"
}
