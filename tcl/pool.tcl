namespace eval pool {
    variable queue {}
    variable codes {}
    variable next 0
    variable running 0
    variable finished 0
    variable failure ""
}

# A job ended by a signal reports the code -1. A job that cannot be started stops the
# launching, and the error is raised once the jobs already running have ended.
proc pool::run {jobs args} {
    if {[llength $args] % 2 != 0} {
        error "pool: options come in pairs: $args"
    }
    set workers 1
    foreach {key value} $args {
        if {$key ne "-workers"} {
            error "pool: unknown option '$key'"
        }
        set workers $value
    }
    if {![string is entier -strict $workers] || $workers < 1} {
        error "pool: -workers must be a whole number of at least 1"
    }
    if {[auto_execok ngspice] eq ""} {
        error "pool: ngspice is not on the PATH"
    }

    set folders {}
    set checked {}
    foreach job $jobs {
        if {[llength $job] != 2} {
            error "pool: job '$job' is not {dir deck}"
        }
        lassign $job dir deck
        set dir [file normalize $dir]
        if {![file isdirectory $dir]} {
            error "pool: $dir: no such folder"
        }
        if {$dir in $folders} {
            error "pool: two jobs share the folder $dir"
        }
        lappend folders $dir
        lappend checked [list $dir $deck]
    }

    variable codes [lrepeat [llength $checked] {}]
    variable next 0
    variable running 0
    variable finished 0
    variable failure ""
    variable queue $checked
    if {[llength $checked] == 0} {
        return {}
    }

    while {$running < $workers && $next < [llength $checked] && $failure eq ""} {
        Start
    }
    while {$running > 0} {
        vwait [namespace current]::finished
    }
    if {$failure ne ""} {
        error $failure
    }
    return $codes
}

proc pool::Start {} {
    variable queue
    variable next
    variable running
    variable failure
    set index $next
    incr next
    lassign [lindex $queue $index] dir deck

    set log [open [file join $dir run.log] w]
    set here [pwd]
    cd $dir
    try {
        set pipe [open |[list ngspice -b $deck < /dev/null 2>@1] r]
    } on error message {
        close $log
        set failure "pool: could not start ngspice -b $deck in $dir: $message"
        return
    } finally {
        cd $here
    }
    fconfigure $pipe -translation binary
    fconfigure $log -translation binary
    incr running
    fcopy $pipe $log -command [list [namespace current]::Finish $index $pipe $log]
}

proc pool::Finish {index pipe log bytes {problem ""}} {
    variable queue
    variable codes
    variable next
    variable running
    variable finished
    variable failure

    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set errorCode [dict get $options -errorcode]
        switch -- [lindex $errorCode 0] {
            CHILDSTATUS {
                set code [lindex $errorCode 2]
            }
            default {
                set code -1
            }
        }
    }
    close $log
    if {$problem ne "" && $code == 0} {
        set code -1
    }
    lset codes $index $code
    incr running -1

    if {$next < [llength $queue] && $failure eq ""} {
        Start
    }
    incr finished
}
