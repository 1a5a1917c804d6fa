namespace eval spiceread {
    variable number {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable nonfinite {^[+-]?(nan|inf|infinity)(\(.*\))?$}

    # Any of these in a log fails the run. Figure names must not begin with "error".
    variable trouble {\merror|\mfatal|timestep too small|singular matrix|no convergence}

    # A singular matrix in the first operating point try is forgiven once gmin stepping has
    # finished it, as ngspice itself goes on then.
    variable recovered {^Note: Dynamic gmin stepping completed}

    # Last lines of a finished batch run: a .control section that ends by itself, one that
    # ends with quit, and a deck without a .control section.
    variable finished {
        {^Note: Simulation executed from \.control section}
        {^ngspice-[0-9]+ done}
        {^Total elapsed time}
    }
}

proc spiceread::IsNumber {token} {
    variable number
    if {![regexp $number $token]} {
        return 0
    }
    set value [expr {double($token)}]
    return [expr {abs($value) < Inf}]
}

proc spiceread::Lines {path} {
    if {![file isfile $path]} {
        error "spiceread: $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string map [list \r ""] $text] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# DATA FILES

# Lines starting with # are skipped, which lets test inputs carry a note.
proc spiceread::table {path {columns {}}} {
    variable nonfinite
    set rows {}
    set width 0
    set header 0
    set started 0
    set lineNumber 0
    foreach line [Lines $path] {
        incr lineNumber
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] eq "#"} {
            continue
        }
        if {!$started} {
            set started 1
            set names 1
            foreach token $tokens {
                if {[IsNumber $token] || [regexp -nocase $nonfinite $token]} {
                    set names 0
                }
            }
            if {$names} {
                set header 1
                continue
            }
        }
        set row {}
        foreach token $tokens {
            if {![IsNumber $token]} {
                error "spiceread: $path:$lineNumber: '$token' is not a finite number"
            }
            lappend row [expr {double($token)}]
        }
        if {$width == 0} {
            set width [llength $row]
            set firstLine $lineNumber
        } elseif {[llength $row] != $width} {
            error "spiceread: $path:$lineNumber: [llength $row] values where line $firstLine\
                   has $width (truncated file?)"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "spiceread: $path: no data rows"
    }
    if {[llength $rows] < 2} {
        error "spiceread: $path: only one data row"
    }
    if {$columns ne "" && $width != $columns} {
        error "spiceread: $path:$firstLine: $width columns where $columns are expected"
    }
    return $rows
}

# LOGS

# A figure printed more than once must repeat its value (a .meas result echoed again).
proc spiceread::figures {path names} {
    variable trouble
    variable recovered
    variable finished
    set found {}
    set complete 0
    set lineNumber 0
    set singular ""
    foreach line [Lines $path] {
        incr lineNumber
        if {[regexp -- $recovered $line]} {
            set singular ""
        }
        if {$singular eq "" && [regexp -- {^Warning: singular matrix} $line]} {
            set singular "$lineNumber: [string trim $line]"
            continue
        }
        if {[regexp -nocase -- $trouble $line]} {
            error "spiceread: $path:$lineNumber: ngspice reports a failure:\
                   [string trim $line]"
        }
        foreach marker $finished {
            if {[regexp -- $marker $line]} {
                set complete 1
            }
        }
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![IsNumber $value]} {
            error "spiceread: $path:$lineNumber: figure $name is '$value', not a number"
        }
        set value [expr {double($value)}]
        if {[dict exists $found $name]} {
            set earlier [dict get $found $name]
            if {abs($value - $earlier) > 1e-5 * max(abs($value), abs($earlier))} {
                error "spiceread: $path:$lineNumber: figure $name is $value here but\
                       $earlier on an earlier line"
            }
            continue
        }
        dict set found $name $value
    }
    if {$singular ne ""} {
        error "spiceread: $path:$singular, and gmin stepping never finished the operating point"
    }
    if {!$complete} {
        error "spiceread: $path: ends at line $lineNumber before the end of the run"
    }
    set figures {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "spiceread: $path: no line '$name = number'"
        }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

# RUNS

proc spiceread::run {dir deck} {
    set dir [file normalize $dir]
    if {![file isdirectory $dir]} {
        error "spiceread: $dir: no such folder"
    }
    if {[auto_execok ngspice] eq ""} {
        error "spiceread: ngspice is not on the PATH"
    }
    set log [file join $dir run.log]
    file delete $log

    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b $deck >& $log < /dev/null} message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "spiceread: ngspice -b $deck in $dir exited with [lindex $code 2]\
                   (see $log)"
        }
        error "spiceread: ngspice -b $deck in $dir failed: $message"
    }
    if {![file isfile $log]} {
        error "spiceread: ngspice -b $deck in $dir left no $log"
    }
    return $log
}
