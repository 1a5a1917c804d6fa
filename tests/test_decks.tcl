test decks_compose {
    set root [pwd]
    set lines [decks::compose tests/cases/deck_compose.sp $root header.spice \
                   tests/cases/deck_netlist.spice [list ".param retention=0.5"]]
    check {[lindex $lines 0] eq "deck with includes, to compose"} "title first: [lindex $lines 0]"
    check {[lrange $lines 1 3] eq [list ".include header.spice" \
               ".include tests/cases/deck_netlist.spice" ".param retention=0.5"]} \
        "header, netlist and parameters after the title: [lrange $lines 1 3]"
    check {[lsearch -glob $lines "*cells/inv.sp*"] < 0} "the netlist's cell is not included again"
    check {[lsearch -exact $lines ".param path=\"$root/build\""] >= 0} "include copied in with the root resolved"
    check {[lsearch -glob $lines "*\$ROOT*"] < 0} "no \$ROOT left"
}

test decks_compose_refuses_missing_files {
    expect_error {decks::compose tests/cases/no_such_deck.sp [pwd] header.spice tests/cases/deck_netlist.spice} \
        {*no_such_deck.sp: no such file} "missing deck accepted"
    expect_error {decks::compose tests/cases/deck_compose.sp [pwd] header.spice tests/cases/no_such.spice} \
        {*no_such.spice: no such file} "missing netlist accepted"
}
