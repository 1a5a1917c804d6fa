# Read access at each corner: the blocks extracted one by one, the flat extracted macro and the
# model, from two sign-offs: signoff/damrow.toml, whose read rows give the blocks' figure and whose
# model bench printed the model's access time, and signoff/macro.toml. Writes
# build/plots/read_access.dat and doc/read_access.png.
#
#   tclsh doc/read_access.tcl ?DAMROW_SIGNOFF_FOLDER? ?MACRO_SIGNOFF_FOLDER?

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spiceread.tcl]
set signoff [file normalize [lindex [concat $argv build/signoff/damrow] 0]]
set flat [file normalize [lindex [concat [lrange $argv 1 end] build/signoff/macro] 0]]
set corners {tt ss_cold ff_hot sf_cold fs_hot}

proc fail {message} {
    puts stderr "read_access: $message"
    exit 1
}

# Value of a row at a corner in a values.csv ('where' may carry --at settings after the corner)
proc row_value {path row corner} {
    if {[catch {spiceread::Lines $path} lines]} {
        fail $lines
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] name where value
        if {$name eq $row && [lindex $where 0] eq $corner} {
            if {![spiceread::IsNumber $value]} {
                fail "$path: $row at $corner is '$value'"
            }
            return $value
        }
    }
    fail "$path: no row $row at $corner"
}

proc printed {path name} {
    if {[catch {spiceread::Lines $path} lines]} {
        fail $lines
    }
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value] && [spiceread::IsNumber $value]} {
            return $value
        }
    }
    fail "$path: no line '$name = number'"
}

file mkdir [file join $root build plots]
set data [file join $root build plots read_access.dat]
set channel [open $data w]
puts $channel "# corner blocks flat model (ns); written by doc/read_access.tcl"
set index 0
foreach corner $corners {
    set ext [row_value [file join $signoff spec values.csv] read_access $corner]
    set mac [row_value [file join $flat spec values.csv] read_access $corner]
    set mod [printed [file join $signoff spec model $corner command.log] model_access_ns]
    puts $channel "$index $corner $ext $mac $mod"
    incr index
}
close $channel

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not on the PATH (make gnuplot installs it)"
}
set output [file join $root doc read_access.png]
exec gnuplot -e "data='$data'; output='$output'" [file join $root doc plots style.gp] \
    [file join $root doc plots read_access.gp] 2>@1
puts "read_access: wrote $output from $signoff and $flat"
