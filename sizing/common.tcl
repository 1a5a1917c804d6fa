# Shared pieces of the sizing searches: corners, deck headers, cell netlists with candidate sizes,
# and the run folders.

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

    # CORNERS
    variable corners {
        tt      {process tt vdd 1.2  temp 27}
        ss_cold {process ss vdd 1.08 temp -40}
        ff_hot  {process ff vdd 1.32 temp 85}
        sf_cold {process sf vdd 1.08 temp -40}
        fs_hot  {process fs vdd 1.08 temp 85}
    }
}

proc sizing::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "sizing: unknown corner '$name'"
    }
    return [dict get $corners $name]
}

# DECK HEADER
# Mismatch models at the corner, one seed for every instance of the deck. The searches use seeds
# from 1001 up, so that no candidate is chosen on the samples that sign-off draws.
proc sizing::header {corner seed {mismatch 1}} {
    variable models
    set c [corner $corner]
    set lib [dict get $c process]
    if {$mismatch} { append lib _mismatch }
    set lines {}
    lappend lines ".lib [file join $models models cornerMOSlv.lib] mos_$lib"
    lappend lines ".temp [dict get $c temp]"
    lappend lines ".param vdd=[dict get $c vdd]"
    lappend lines ".option seed=$seed reltol=1e-4"
    return [join $lines \n]
}

proc sizing::spiceinit {dir} {
    variable models
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach osdi {psp103.osdi psp103_nqs.osdi} {
        puts $out "osdi [file join $models osdi $osdi]"
    }
    close $out
}

# CELL NETLISTS
# Reads subcircuit NAME from a project cell file and sets w and l of the named devices, so that
# the search sizes the very topology that the cell file holds.
proc sizing::subckt {file name sizes} {
    variable root
    set path [file join $root $file]
    if {![file readable $path]} {
        error "sizing: cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} { set inside 1 }
        if {!$inside} continue
        set device [lindex [regexp -inline {^\S+} $line] 0]
        if {[dict exists $sizes $device]} {
            foreach {key value} [dict get $sizes $device] {
                if {![regsub -nocase "\\m$key=\\S+" $line "$key=${value}u" line]} {
                    error "sizing: $device in $file has no $key="
                }
            }
            dict unset sizes $device
        }
        lappend body $line
        if {[regexp -nocase {^\.ends} $line]} break
    }
    if {!$inside} {
        error "sizing: no subcircuit $name in $file"
    }
    if {[dict size $sizes]} {
        error "sizing: devices [dict keys $sizes] not found in $name of $file"
    }
    return [join $body \n]
}

# A fresh folder a run, so that no result of an earlier run can be read by mistake
proc sizing::folder {args} {
    variable root
    set dir [file join $root build sizing {*}$args]
    file delete -force $dir
    file mkdir $dir
    spiceinit $dir
    return $dir
}

proc sizing::write {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

proc sizing::mean_sigma {values} {
    set n [llength $values]
    if {$n < 2} {
        error "sizing: need two values or more for a sigma, got $n"
    }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set squares 0.0
    foreach v $values { set squares [expr {$squares + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($n - 1))}]]
}
