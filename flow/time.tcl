# Run from the project root with FLOW_CORNER set to slow or fast
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set work build/flow
set results $work/results/ihp-sg13g2/damrow_ctrl/base
array set liberty {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# The kit's OpenRCX rules are nominal only. Capacitance is scaled by the spread of its other rule
# sets, up at the slow corner and down at the fast one.
array set spread {slow 1.12 fast 0.88}

# LOAD ONE CORNER
read_liberty $platform/lib/$liberty($corner)
read_db $results/5_route.odb
read_sdc flow/damrow_ctrl.sdc

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
set raw $work/timing/$corner.raw.spef
file mkdir $work/timing
write_spef $raw
set file [open $raw]
set text [read $file]
close $file
if {[regsub {\*C_UNIT 1 PF} $text "*C_UNIT $spread($corner) PF" text] != 1 || ![string match "*\*D_NET*" $text]} {
    error "flow: $raw holds no routed net or no C_UNIT of 1 PF"
}
set spef $work/timing/$corner.spef
set file [open $spef w]
puts -nonewline $file $text
close $file
read_spef $spef

set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# PRE GATE
# pre must stay one two-input gate whose inputs come, through buffers at most, from two flops
proc driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { return $iterm }
    }
    error "flow: net [$net getName] has no driving cell"
}
proc behind_buffers {net} {
    set iterm [driver $net]
    while {[regexp {^sg13g2_(buf|dlygate)} [[[$iterm getInst] getMaster] getName]]} {
        set iterm [driver [[[$iterm getInst] findITerm A] getNet]]
    }
    return [$iterm getInst]
}
set gate [behind_buffers [[[ord::get_db_block] findBTerm pre] getNet]]
set sources {}
foreach iterm [$gate getITerms] {
    if {[$iterm isInputSignal]} { lappend sources [behind_buffers [$iterm getNet]] }
}
set flops [lsearch -all -inline -regexp [lmap inst $sources { [$inst getMaster] getName }] {^sg13g2_(df|sdf)}]
if {[llength $sources] != 2 || [llength $flops] != 2 || [lindex $sources 0] eq [lindex $sources 1]} {
    error "flow: pre is driven by [[$gate getMaster] getName] [$gate getName], not by one gate fed by two flops"
}
puts [string map {\\ {}} "pre gate: [[$gate getMaster] getName] [$gate getName], fed by [join [lmap inst $sources { $inst getName }] { and }]"]

# SLACK
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
foreach {check type} {setup max hold min} {
    set slack [sta::worst_slack -$type]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "flow: no constrained $check path at the $corner corner"
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
}
