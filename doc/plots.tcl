set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl combine.tcl]
source [file join $root tcl spiceread.tcl]
source [file join $root tcl butterfly.tcl]

set plots [file join $root doc plots]
# The butterflies are simulation output, so they stay under build/ and are made again when missing.
set data [file join $root build plots]
set corner fs_hot
set rnm_limit 100             ;# mV, read_noise_margin
set offset_budget 45          ;# mV, offset_sigma

# bench, data file, figure its post step prints
set benches {
    butterfly butterfly.dat rnm_mv
    hold      hold.dat      hold_margin_mv
}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# BUTTERFLY DATA

proc rerun {bench file figure} {
    global root corner data
    set command [list signoff sim signoff/damrow.toml $bench --corner $corner --samples 0]
    cd $root
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        fail "'$command' failed: $message"
    }

    # The hold bench is a command whose butterfly step runs in a folder of its own
    set run [file join $root build signoff damrow.sim.$bench spec $bench $corner]
    set log [file join $run post.log]
    set curves [file join $run $file]
    if {$bench eq "hold"} {
        set log [file join $run command.log]
        set curves [file join $run butterfly $file]
    }
    spiceread::table $curves 8
    if {![regexp -line "^\\s*$figure\\s*=\\s*(\\S+)" [slurp $log] -> value]} {
        fail "$log prints no $figure"
    }
    set notes [list "# made by: $command" "# $figure = $value"]
    if {$bench eq "hold"} {
        if {![regexp -line {^retention_mv = (\S+)$} [slurp $log] -> retention]} {
            fail "$log prints no retention voltage"
        }
        lappend notes "# retention_mv = $retention"
    }

    file mkdir $data
    set channel [open [file join $data $file] w]
    puts $channel [join $notes \n]
    puts -nonewline $channel [slurp $curves]
    close $channel
}

# Returns the curves with the figures noted in the data file's comment lines.
proc butterfly_data {file figure} {
    global data
    set path [file join $data $file]
    if {![file isfile $path]} {
        fail "$path is missing (tclsh doc/plots.tcl --rerun makes it)"
    }
    set rows [spiceread::table $path 8]
    set notes {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^#\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set notes $name $value
        }
    }
    if {![dict exists $notes $figure] || ![string is double -strict [dict get $notes $figure]]} {
        fail "$path notes no number for $figure"
    }

    # The noted figure must still belong to the curves, so a hand-edited file is caught.
    set right {}
    set left {}
    set top 0.0
    foreach row $rows {
        lappend right [list [lindex $row 1] [lindex $row 3]]
        lappend left [list [lindex $row 5] [lindex $row 7]]
        set top [expr {max($top, [lindex $row 0])}]
    }
    set margin [expr {1000.0 * [dict get [butterfly::squares $right $left] margin]}]
    if {abs($margin - [dict get $notes $figure]) > 0.01} {
        fail "$path notes $figure = [dict get $notes $figure] but its curves give\
              [format %.2f $margin] mV"
    }
    return [dict merge $notes [dict create path $path top $top]]
}

# FRONTS

proc front {name columns} {
    global root
    set path [file join $root sizing $name]
    set rows [combine::csv_read $path]
    foreach column $columns {
        if {[llength $rows] == 0 || ![dict exists [lindex $rows 0] $column]} {
            fail "$path has no column $column"
        }
    }
    return $path
}

proc chosen_rows {} {
    global root
    set path [file join $root sizing macro_front.csv]
    set rows [combine::csv_read $path]
    set chosen [lmap row $rows {
        if {![dict exists $row chosen] || [dict get $row chosen] != 1} continue
        set row
    }]
    if {[llength $chosen] != 1} {
        fail "$path marks [llength $chosen] rows as chosen, not one"
    }
    return [dict filter [lindex $chosen 0] key bitcell_row sense_amp_row]
}

proc require_row {path index} {
    foreach row [combine::csv_read $path] {
        if {[dict get $row index] == $index} {
            return
        }
    }
    fail "$path has no row $index, the chosen one"
}

# GNUPLOT

proc gnuplot {script output settings} {
    global plots
    set assignments {}
    dict for {name value} [dict merge [dict create output $output] $settings] {
        if {[string is double -strict $value]} {
            lappend assignments "$name = $value"
        } else {
            lappend assignments "$name = '[string map {' ''} $value]'"
        }
    }
    file delete $output
    set status [catch {
        exec gnuplot -e [join $assignments {; }] [file join $plots style.gp] \
            [file join $plots $script] 2>@1
    } message]
    if {$message ne ""} {
        puts stderr $message
    }
    if {$status || ![file isfile $output] || [file size $output] == 0} {
        fail "gnuplot $script made no $output"
    }
    puts "wrote [file join doc [file tail $output]]"
}

# MAIN

set rerun 0
foreach argument $argv {
    switch -- $argument {
        --rerun {set rerun 1}
        default {
            puts stderr "usage: tclsh doc/plots.tcl ?--rerun?"
            exit 2
        }
    }
}

# Errors of the readers already name the file and line.
try {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on the PATH (Debian package gnuplot-nox)"
    }
    foreach {bench file figure} $benches {
        if {![file exists [file join $data $file]]} { set rerun 1 }
    }
    if {$rerun} {
        if {[auto_execok signoff] eq ""} {
            fail "signoff is not on the PATH, which --rerun needs"
        }
        foreach {bench file figure} $benches {
            rerun $bench $file $figure
        }
    }

    set chosen [chosen_rows]
    set cells [front bitcell_front.csv {index leak_na rnm_m3s i_read_ua}]
    set sense_amps [front sense_amp_front.csv {index sigma_mv t_sa_ns e_sa_fj}]
    require_row $cells [dict get $chosen bitcell_row]
    require_row $sense_amps [dict get $chosen sense_amp_row]
    set read [butterfly_data butterfly.dat rnm_mv]
    set hold [butterfly_data hold.dat hold_margin_mv]
    if {![dict exists $hold retention_mv]} {
        fail "[dict get $hold path] notes no retention_mv"
    }

    gnuplot bitcell_front.gp [file join $root doc bitcell_front.png] [dict create \
        data $cells chosen [dict get $chosen bitcell_row] limit $rnm_limit]
    gnuplot sense_amp_front.gp [file join $root doc sense_amp_front.png] [dict create \
        data $sense_amps chosen [dict get $chosen sense_amp_row] budget $offset_budget]
    gnuplot butterfly.gp [file join $root doc butterfly.png] [dict create \
        read_file [dict get $read path] read_top [dict get $read top] \
        read_title [format "read, %s, %.2f V" $corner [dict get $read top]] \
        rnm [dict get $read rnm_mv] \
        hold_file [dict get $hold path] hold_top [expr {[dict get $hold retention_mv] / 1000.0}] \
        hold_title "hold at the retention voltage, $corner" \
        hold_margin [dict get $hold hold_margin_mv] retention [dict get $hold retention_mv]]
} on error message {
    fail $message
}
