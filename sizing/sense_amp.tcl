#!/usr/bin/env tclsh
# Sense amplifier front: offset sigma at tt over 30 mismatch draws, delay from SAE to Q at a
# six-sigma split at ss_cold, and energy per decision at tt, with the column's bitline and the
# SR latch as load.
#   tclsh sizing/sense_amp.tcl POPULATION GENERATIONS WORKERS

set here [file dirname [info script]]
foreach lib {nsga2 pool spiceread combine} {
    source [file join $here .. tcl $lib.tcl]
}
source [file join $here common.tcl]

lassign $argv population generations workers
foreach {name value} [list population $population generations $generations workers $workers] {
    if {![string is integer -strict $value] || $value < 1} {
        error "usage: tclsh sizing/sense_amp.tcl POPULATION GENERATIONS WORKERS ($name is '$value')"
    }
}

# SETTINGS
set samples 30
set seed_mismatch 2001
set seed_search 11
set steps 9                   ;# bisection steps over +-150 mV, 0.6 mV resolution
set stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set variables {
    {in_w 0.50 3.00 0.01}
    {in_l 0.13 0.40 0.01}
    {ln_w 0.30 2.00 0.01}
    {ln_l 0.13 0.40 0.01}
    {lp_w 0.15 1.20 0.01}
    {foot_w 0.30 2.00 0.01}
}

proc sa_netlist {candidate} {
    set w [dict get $candidate in_w]
    set l [dict get $candidate in_l]
    set sizes [dict create \
        XIN1 [list w $w l $l] XIN2 [list w $w l $l] \
        XLN1 [list w [dict get $candidate ln_w] l [dict get $candidate ln_l]] \
        XLN2 [list w [dict get $candidate ln_w] l [dict get $candidate ln_l]] \
        XLP1 [list w [dict get $candidate lp_w] l [dict get $candidate ln_l]] \
        XLP2 [list w [dict get $candidate lp_w] l [dict get $candidate ln_l]] \
        XFOOT [list w [dict get $candidate foot_w]]]
    set parts [list [sizing::subckt cells/sense_amp.sp sense_amp $sizes]]
    foreach gate {inv nor2} {
        lappend parts [sizing::subckt cells/$gate.sp $gate {}]
    }
    return [join $parts \n]
}

# One sense amplifier with its bitline pair, SR latch load and Q load. The SR latch gets a
# nodeset because its hold state is bistable and the operating point can stall on it.
proc sa_instance {k {bl "{vdd}"} {blb "{vdd}"}} {
    return [list \
        "vbl$k blsource$k 0 $bl" "vblb$k blbsource$k 0 $blb" \
        "rbl$k blsource$k bl$k 5k" "rblb$k blbsource$k blb$k 5k" \
        "cbl$k bl$k 0 20f" "cblb$k blb$k 0 20f" \
        "xsa$k bl$k blb$k sae q$k 0 vddp 0 sense_amp" \
        "cq$k q$k 0 8f" "xload$k qload$k q$k vddp 0 sg13g2_inv_1" \
        ".nodeset v(xsa$k.ql)=0 v(xsa$k.qlb)={vdd}"]
}

# DECKS
proc deck_offset {candidate} {
    global samples seed_mismatch steps stdcells
    set d [list "sense amplifier offsets" [sizing::header tt $seed_mismatch] ".include $stdcells" [sa_netlist $candidate]]
    lappend d "vdd vddp 0 {vdd}" "vsae sae 0 pulse(0 {vdd} 0.2n 100p 100p 2n 10n)"
    set body {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d {*}[sa_instance $k]
        lappend body "let split = (low$k + high$k) / 2" "let negative = split lt 0" \
            "let vb = top + split * negative" "let vbb = top - split * (1 - negative)" \
            "alter vbl$k dc = \$&vb" "alter vblb$k dc = \$&vbb"
    }
    set decide {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend decide "meas tran qend find v(q$k) at=1.7n > meas.log" \
            "let split = (low$k + high$k) / 2" "let up = qend gt top / 2" \
            "let high$k = split * up + high$k * (1 - up)" "let low$k = split * (1 - up) + low$k * up"
    }
    lappend d ".control" "set noaskquit" "let top = @vdd\[dc\]"
    for {set k 1} {$k <= $samples} {incr k} { lappend d "let low$k = -0.15" "let high$k = 0.15" }
    lappend d "repeat $steps" {*}$body "tran 10p 1.8n 0 25p" {*}$decide "destroy all" "end"
    for {set k 1} {$k <= $samples} {incr k} {
        lappend d "let offset = 500 * (low$k + high$k)" "echo \"offset$k = \$&offset\""
    }
    lappend d ".endc" ".end"
    return [join $d \n]
}

# Delay at a six-sigma split, both polarities, and the VDDP charge of one decision and its reset.
# A first decision of the other polarity at 2 ns sets Q, so the one at 12 ns must move it.
proc deck_delay {candidate corner split} {
    global stdcells
    set d [list "sense amplifier delay and energy" [sizing::header $corner 1 0] ".include $stdcells" [sa_netlist $candidate]]
    lappend d "vdd vddp 0 {vdd}" "vsae sae 0 pulse(0 {vdd} 2n 100p 100p 4n 10n)"
    set first "pwl(0 {vdd} 7n {vdd} 7.1n {vdd-$split})"
    set second "pwl(0 {vdd-$split} 7n {vdd-$split} 7.1n {vdd})"
    foreach k {1 2} bl [list $first $second] blb [list $second $first] {
        lappend d {*}[sa_instance $k $bl $blb]
    }
    lappend d ".control" "let top = @vdd\[dc\]" "let half = top / 2"
    lappend d "tran 5p 22n 0 10p"
    lappend d "meas tran rise trig v(sae) val=\$&half td=11n rise=1 targ v(q2) val=\$&half td=11n rise=1 > meas.log"
    lappend d "meas tran fall trig v(sae) val=\$&half td=11n rise=1 targ v(q1) val=\$&half td=11n fall=1 > meas.log"
    lappend d "let delay = 1e9 * (rise + fall + abs(rise - fall)) / 2" "echo \"delay = \$&delay\""
    lappend d "meas tran charge integ i(vdd) from=11.5n to=21.5n > meas.log"
    lappend d "let energy = -1e15 * charge * top / 2" "echo \"energy = \$&energy\""
    lappend d ".endc" ".end"
    return [join $d \n]
}

# SEARCH
set generation 0
proc evaluate {candidates} {
    global generation workers samples
    set dirs {}
    set jobs {}
    set index 0
    foreach candidate $candidates {
        set dir [sizing::folder sense_amp g$generation c$index offset]
        sizing::write [file join $dir deck.sp] [deck_offset $candidate]
        lappend jobs [list $dir deck.sp]
        lappend dirs [file dirname $dir]
        incr index
    }
    check_runs $jobs [pool::run $jobs -workers $workers]

    set names {}
    for {set k 1} {$k <= $samples} {incr k} { lappend names offset$k }
    set sigmas {}
    set jobs {}
    foreach candidate $candidates dir $dirs {
        set figures [spiceread::figures [file join $dir offset run.log] $names]
        lassign [sizing::mean_sigma [dict values $figures]] mean sigma
        lappend sigmas [list $mean $sigma]
        set split [format %.4f [expr {6e-3 * $sigma}]]
        foreach kind {delay energy} corner {ss_cold tt} {
            set run [sizing::folder sense_amp [file tail [file dirname $dir]] [file tail $dir] $kind]
            sizing::write [file join $run deck.sp] [deck_delay $candidate $corner $split]
            lappend jobs [list $run deck.sp]
        }
    }
    check_runs $jobs [pool::run $jobs -workers $workers]

    set results {}
    foreach dir $dirs statistics $sigmas {
        lassign $statistics mean sigma
        set delay [dict get [spiceread::figures [file join $dir delay run.log] {delay}] delay]
        set energy [dict get [spiceread::figures [file join $dir energy run.log] {energy}] energy]
        lappend results [dict create objectives [list $sigma $delay $energy] violation 0.0 \
            offset_mean_mv $mean sigma_mv $sigma t_sa_ns $delay e_sa_fj $energy]
    }
    incr generation
    return $results
}

proc check_runs {jobs codes} {
    foreach code $codes job $jobs {
        if {$code != 0} {
            error "ngspice failed (exit $code) on [file join {*}$job]"
        }
    }
}

set start [clock seconds]
set result [nsga2::run -variables $variables -population $population -generations $generations \
    -seed $seed_search -evaluate evaluate -log stdout]

# FRONT
set columns {in_w in_l ln_w ln_l lp_w foot_w sigma_mv offset_mean_mv t_sa_ns e_sa_fj}
set rows {}
set seen {}
set n 0
foreach point [lsort -real -index 1 [lmap p [dict get $result front] {list $p [dict get $p sigma_mv]}]] {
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
combine::csv_write [file join $here sense_amp_front.csv] [list index {*}$columns] $rows \
    "# generated by sizing/sense_amp.tcl ($population x $generations, search seed $seed_search, mismatch seed $seed_mismatch); do not edit"
puts "sense amplifier front: [llength $rows] points from [dict get $result evaluations] candidates in [expr {[clock seconds] - $start}] s"
