namespace eval decks {}

# A project deck as a command bench runs it: the corner's header and the listed cells after the
# title line, each include of a cell that the netlist defines dropped, and every other include
# under the project copied in with $ROOT resolved. Lines of PARAMETERS go after the netlist.
proc decks::compose {deck root header netlist {parameters {}}} {
    set defined {}
    foreach line [spiceread::Lines $netlist] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            lappend defined [string tolower $cell]
        }
    }
    set lines [Resolve $deck $root $defined]
    if {[llength $lines] == 0} {
        error "decks: $deck is empty"
    }
    return [linsert $lines 1 ".include $header" ".include $netlist" {*}$parameters]
}

proc decks::Resolve {path root defined} {
    set lines {}
    foreach line [spiceread::Lines $path] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)$} $line -> file]} {
            if {[regexp {^cells/([a-z0-9_]+)\.sp$} $file -> cell] && $cell in $defined} {
                continue
            }
            lappend lines {*}[Resolve [file join $root $file] $root $defined]
            continue
        }
        lappend lines [string map [list \$ROOT $root] $line]
    }
    return $lines
}

# Writes the composed deck to FOLDER/run.sp, runs it there and returns the log's path
proc decks::simulate {folder lines} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return [spiceread::run $folder run.sp]
}
