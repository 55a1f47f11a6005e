# bin/chillvt check_edge ?CORNER DECK?: the input edge of signoff's arc deck
# beside the bench's edge at the same transition, rising and falling, from
# signoff's inv_1 deck of the fixed sample at tt_025C_0v76 or the deck given,
# with the rows in build/reports/edge_CORNER.tcl
source [root flows sample.tcl]
if {[llength $arguments] == 2} {
    lassign $arguments corner_name deck
} elseif {![llength $arguments]} {
    set corner_name tt_025C_0v76
    set deck [build signoff chillvt models sky130_fd_sc_hd__inv_1 $corner_name arcs1-0.sp]
} else {
    fail USAGE "bin/chillvt check_edge ?CORNER DECK?"
}
# the two edges may differ by signoff's printed digits, far below this share of the span
set bound 1e-3
set corner [corner $corner_name]
set record [edge::read $corner_name]
set found [dict create]
foreach deck_edge [edge::deck_edges [read_text $deck] [dict get $corner vdd]] {
    if {![dict exists $found [dict get $deck_edge edge]]} {
        dict set found [dict get $deck_edge edge] [edge::side_by_side $record $deck_edge]
    }
}
set failed 0
foreach edge {rise fall} {
    if {![dict exists $found $edge]} {
        puts "FAIL  signoff's deck has no $edge edge"
        set failed 1
        continue
    }
    set result [dict get $found $edge]
    puts [format "%s at %.5g ns: largest difference %.2e of the span" $edge [dict get $result transition] [dict get $result worst]]
    foreach row [dict get $result rows] {
        lassign $row share bench signoff
        puts [format "  %-6s bench %.6g ns  signoff %.6g ns" $share [expr {$bench * 1e9}] [expr {$signoff * 1e9}]]
    }
    if {[dict get $result worst] > $bound} {
        puts "FAIL  the $edge edge of signoff's deck differs from the bench's"
        set failed 1
    }
}
write_text [build reports edge_$corner_name.tcl] "[list corner $corner_name deck $deck bound $bound edges $found]\n"
if {$failed} {
    fail {EDGE FAILED} "signoff's input edge is not the bench's"
}
