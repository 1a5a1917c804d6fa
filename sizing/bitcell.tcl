#!/usr/bin/env tclsh
# Bitcell front: RNM at fs_hot, write-trip voltage at sf_cold, read current at ss_cold and cell
# leakage at the ff_hot retention voltage, each over the same 30 mismatch draws.
#   tclsh sizing/bitcell.tcl POPULATION GENERATIONS WORKERS

set here [file dirname [info script]]
foreach lib {nsga2 pool spiceread butterfly combine} {
    source [file join $here .. tcl $lib.tcl]
}
source [file join $here common.tcl]

lassign $argv population generations workers
foreach {name value} [list population $population generations $generations workers $workers] {
    if {![string is integer -strict $value] || $value < 1} {
        error "usage: tclsh sizing/bitcell.tcl POPULATION GENERATIONS WORKERS ($name is '$value')"
    }
}

# SETTINGS
set samples 30
set seed_mismatch 1001
set seed_search 7
set guard 0.9                 ;# sigma of guard band on both margins
set rnm_limit 100.0           ;# mV
set write_limit 200.0         ;# mV
set leak_limit 0.8            ;# nA per cell
set retention_ff_hot 0.66     ;# V, VDDA of the hold bench at ff_hot

set variables {
    {pd_w 0.15 0.60 0.01}
    {pd_l 0.13 0.20 0.01}
    {ax_w 0.15 0.40 0.01}
    {ax_l 0.13 0.20 0.01}
    {pu_w 0.15 0.30 0.01}
    {pu_l 0.13 0.50 0.01}
}

proc cell_netlist {candidate} {
    set sizes {}
    foreach {side} {1 2} {
        dict set sizes XPD$side [list w [dict get $candidate pd_w] l [dict get $candidate pd_l]]
        dict set sizes XAX$side [list w [dict get $candidate ax_w] l [dict get $candidate ax_l]]
        dict set sizes XPU$side [list w [dict get $candidate pu_w] l [dict get $candidate pu_l]]
    }
    return [sizing::subckt cells/bitcell.sp bitcell $sizes]
}

# DECKS
proc deck_rnm {candidate} {
    global samples seed_mismatch
    set d [list "bitcell read butterflies" [sizing::header fs_hot $seed_mismatch] [cell_netlist $candidate]]
    lappend d "vdd vdda 0 {vdd}" "vbl bl 0 {vdd}" "vwl wl 0 {vdd}" "vsweep drive 0 0"
    set a {}
    set b {}
    set swap {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d "xc$k bl bl wl vdda 0 bitcell" "rq$k drive xc$k.q 1m" "rqb$k drive xc$k.qb 1g"
        lappend a "v(xc$k.qb)"
        lappend b "v(xc$k.q)"
        lappend swap "alter rq$k 1g" "alter rqb$k 1m"
    }
    lappend d ".control" "set wr_singlescale" "let top = @vdd\[dc\]" "dc vsweep 0 \$&top 4m"
    lappend d "wrdata rnm_a.dat [join $a]" {*}$swap "dc vsweep 0 \$&top 4m" "wrdata rnm_b.dat [join $b]"
    lappend d ".endc" ".end"
    return [join $d \n]
}

# A DC sweep would flip every cell at once: the first cell to lose its state sends the solver
# back to a fresh operating point, where the other cells fall too. A slow ramp lets each cell
# flip on its own, about 11 mV/ns against a flip of some 50 ps.
proc deck_write {candidate} {
    global samples seed_mismatch
    set d [list "bitcell write trips" [sizing::header sf_cold $seed_mismatch] [cell_netlist $candidate]]
    lappend d "vdd vdda 0 {vdd}" "vbl bl 0 pwl(0 {vdd} 1n {vdd} 101n 0)" "vwl wl 0 {vdd}"
    set nodes {}
    set vectors {v(bl)}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d "xc$k bl vdda wl vdda 0 bitcell"
        lappend nodes "v(xc$k.q)={vdd} v(xc$k.qb)=0"
        lappend vectors "v(xc$k.q)-v(xc$k.qb)"
    }
    lappend d ".nodeset [join $nodes]"
    lappend d ".control" "set wr_singlescale" "tran 0.1n 101n 0 0.1n"
    lappend d "wrdata write.dat [join $vectors]" ".endc" ".end"
    return [join $d \n]
}

proc deck_read {candidate} {
    global samples seed_mismatch
    set d [list "bitcell read current and bitline load" [sizing::header ss_cold $seed_mismatch] [cell_netlist $candidate]]
    lappend d "vdd vdda 0 {vdd}" "vwl wl 0 {vdd}"
    set nodes {}
    set prints {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d "xc$k bl$k vdda wl vdda 0 bitcell" "vbl$k bl$k 0 {vdd}"
        lappend nodes "v(xc$k.q)=0 v(xc$k.qb)={vdd}"
        lappend prints "let i$k = -i(vbl$k)*1e6" "echo \"iread$k = \$&i$k\""
    }
    # Load of an unselected cell on its bitline, from a 1 MHz test current
    lappend d "xload bc vdda 0 vdda 0 bitcell" "rbias bc vdda 1g" "iac 0 bc dc 0 ac 1"
    lappend d ".nodeset [join $nodes]"
    lappend d ".control" "op" {*}$prints "ac lin 1 1meg 1meg"
    lappend d "let cload = 1e15/(2*pi*1e6*mag(v(bc)))" "echo \"cload = \$&cload\"" ".endc" ".end"
    return [join $d \n]
}

proc deck_leak {candidate} {
    global samples seed_mismatch retention_ff_hot
    set d [list "bitcell leakage at the retention voltage" [sizing::header ff_hot $seed_mismatch] [cell_netlist $candidate]]
    # Bitlines at ground: the collapsed periphery leaves them near VSS in sleep.
    lappend d "vret vdda 0 $retention_ff_hot" "vbl bl 0 0"
    set nodes {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d "xc$k bl bl bl vdda 0 bitcell"
        if {$k % 2} {
            lappend nodes "v(xc$k.q)=$retention_ff_hot v(xc$k.qb)=0"
        } else {
            lappend nodes "v(xc$k.q)=0 v(xc$k.qb)=$retention_ff_hot"
        }
    }
    lappend d ".nodeset [join $nodes]"
    lappend d ".control" "op" "let leak = -i(vret)*1e9/$samples" "echo \"leak = \$&leak\"" ".endc" ".end"
    return [join $d \n]
}

# MEASUREMENTS
# First fall of a column through zero, as the value of column 1 (the bitline) there
proc crossing_down {rows column} {
    for {set i 1} {$i < [llength $rows]} {incr i} {
        set x0 [lindex $rows [expr {$i - 1}] 1]
        set y0 [lindex $rows [expr {$i - 1}] $column]
        set x1 [lindex $rows $i 1]
        set y1 [lindex $rows $i $column]
        if {$y0 > 0 && $y1 <= 0} {
            return [expr {$x0 + ($x1 - $x0) * $y0 / ($y0 - $y1)}]
        }
    }
    error "no write trip in column $column: the cell never flipped"
}

proc measure {dir} {
    global samples guard rnm_limit write_limit leak_limit

    set a [spiceread::table [file join $dir rnm rnm_a.dat] [expr {$samples + 1}]]
    set b [spiceread::table [file join $dir rnm rnm_b.dat] [expr {$samples + 1}]]
    set rnm {}
    for {set k 1} {$k <= $samples} {incr k} {
        set curve_a {}
        set curve_b {}
        foreach row $a { lappend curve_a [list [lindex $row 0] [lindex $row $k]] }
        foreach row $b { lappend curve_b [list [lindex $row 0] [lindex $row $k]] }
        lappend rnm [expr {1000.0 * [dict get [butterfly::squares $curve_a $curve_b] margin]}]
    }

    set rows [spiceread::table [file join $dir write write.dat] [expr {$samples + 2}]]
    set trips {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend trips [expr {1000.0 * [crossing_down $rows [expr {$k + 1}]]}]
    }

    set names {cload}
    for {set k 1} {$k <= $samples} {incr k} { lappend names iread$k }
    set read [spiceread::figures [file join $dir read run.log] $names]
    set currents {}
    for {set k 1} {$k <= $samples} {incr k} { lappend currents [dict get $read iread$k] }
    set leak [dict get [spiceread::figures [file join $dir leak run.log] {leak}] leak]

    lassign [sizing::mean_sigma $rnm] rnm_mean rnm_sigma
    lassign [sizing::mean_sigma $trips] write_mean write_sigma
    lassign [sizing::mean_sigma $currents] read_mean read_sigma
    set rnm_m3s [expr {$rnm_mean - 3 * $rnm_sigma}]
    set write_m3s [expr {$write_mean - 3 * $write_sigma}]

    # Normalised shortfalls against the limits plus the guard band
    set violation 0.0
    set rnm_need [expr {$rnm_limit + $guard * $rnm_sigma}]
    set write_need [expr {$write_limit + $guard * $write_sigma}]
    if {$rnm_m3s < $rnm_need} { set violation [expr {$violation + ($rnm_need - $rnm_m3s) / $rnm_limit}] }
    if {$write_m3s < $write_need} { set violation [expr {$violation + ($write_need - $write_m3s) / $write_limit}] }
    if {$leak > $leak_limit} { set violation [expr {$violation + ($leak - $leak_limit) / $leak_limit}] }

    return [dict create \
        objectives [list [expr {-$rnm_m3s}] [expr {-$write_m3s}] [expr {-$read_mean}] $leak] \
        violation $violation \
        rnm_mean $rnm_mean rnm_sigma $rnm_sigma rnm_m3s $rnm_m3s \
        write_mean $write_mean write_sigma $write_sigma write_m3s $write_m3s \
        i_read_ua $read_mean c_cell_ff [dict get $read cload] leak_na $leak \
        margins_met [expr {$rnm_m3s >= $rnm_need && $write_m3s >= $write_need}]]
}

# SEARCH
set generation 0
proc evaluate {candidates} {
    global generation workers
    set jobs {}
    set dirs {}
    set index 0
    foreach candidate $candidates {
        set dir [file join build sizing bitcell g$generation c$index]
        foreach kind {rnm write read leak} {
            set run [sizing::folder bitcell g$generation c$index $kind]
            sizing::write [file join $run deck.sp] [deck_$kind $candidate]
            lappend jobs [list $run deck.sp]
        }
        lappend dirs [file join $sizing::root $dir]
        incr index
    }
    set codes [pool::run $jobs -workers $workers]
    foreach code $codes job $jobs {
        if {$code != 0} {
            error "ngspice failed (exit $code) on [file join {*}$job]"
        }
    }
    set results {}
    foreach dir $dirs candidate $candidates {
        set point [measure $dir]
        lappend results $point
        lappend ::archive [dict set point vars $candidate]
    }
    incr generation
    return $results
}

set archive {}
set start [clock seconds]
set result [nsga2::run -variables $variables -population $population -generations $generations \
    -seed $seed_search -evaluate evaluate -log stdout]

# FRONT
# Where no candidate meets the leakage bound, the front is taken instead over every candidate
# that meets both margins, with leakage left as an objective only.
set front [lmap point [dict get $result front] { if {[dict get $point violation] > 0} continue; set point }]
set leak_met 1
if {[llength $front] == 0} {
    set leak_met 0
    set pool_points [lmap point $archive { if {![dict get $point margins_met]} continue; dict set point violation 0.0 }]
    if {[llength $pool_points] == 0} {
        error "bitcell: no candidate meets both margins"
    }
    set front [lmap index [lindex [nsga2::sort $pool_points] 0] { lindex $pool_points $index }]
    puts "bitcell: no candidate meets $leak_limit nA; front of the [llength $front] best that meet both margins"
}
set columns {pd_w pd_l ax_w ax_l pu_w pu_l rnm_mean rnm_sigma rnm_m3s write_mean write_sigma write_m3s
    i_read_ua c_cell_ff leak_na margins_met}
set rows {}
set seen {}
set n 0
foreach point [lsort -real -index 1 [lmap p $front {list $p [dict get $p leak_na]}]] {
    set point [lindex $point 0]
    if {[dict get $point vars] in $seen} continue
    lappend seen [dict get $point vars]
    set row [list [incr n]]
    foreach column $columns {
        if {[dict exists $point vars $column]} {
            lappend row [dict get $point vars $column]
        } else {
            lappend row [format %.4g [dict get $point $column]]
        }
    }
    lappend rows $row
}
combine::csv_write [file join $here bitcell_front.csv] [list index {*}$columns] $rows \
    "# generated by sizing/bitcell.tcl ($population x $generations, search seed $seed_search, mismatch seed $seed_mismatch, leakage bound [expr {$leak_met ? "met" : "missed"}]); do not edit"
puts "bitcell front: [llength $rows] points from [dict get $result evaluations] candidates in [expr {[clock seconds] - $start}] s"
