# bin/chillvt fanout: each cell's slowest delay at a fanout of four inv_1
# inputs, driven by inv_1's own transition at that fanout, in the committed
# library at each of its corners with the ratio to tt_025C_1v80, and nor3_4 at
# the lowest supply against a chain of kit netlists in ngspice, with the
# results in build/reports/fanout_library.tcl
source [root flows sample.tcl]
if {[llength $argv]} {
    fail USAGE "bin/chillvt fanout"
}
set_option runs [file join study fanout runs]
set checked_cell sky130_fd_sc_hd__nor3_4
set checked_corner [lindex $library_corners end]

set libraries [lmap check [library_checks library fanout] {
    lassign $check corner path
    list $corner [liberty::read $path]
}]
set result [fanout::table $libraries $library_cells]
foreach corner $library_corners {
    puts [format "inv_1 at a fanout of four at %s: rise transition %.5g ns, fall transition %.5g ns" $corner \
        [dict get $result transitions $corner rise] [dict get $result transitions $corner fall]]
}
foreach cell $library_cells {
    foreach corner $library_corners {
        set delay [dict get $result cells $cell $corner]
        puts [format "%s %s: %s to %s %s, %.5g ns, %.3g times tt_025C_1v80" [matrix::short $cell] $corner \
            [dict get $delay related] [dict get $delay output] [dict get $delay edge] [dict get $delay delay] [dict get $delay ratio]]
    }
}

foreach cell [list sky130_fd_sc_hd__inv_1 $checked_cell] {
    cell::load $cell
}
kit::liberty [list sky130_fd_sc_hd__inv_1 $checked_cell]
set check [fanout::check [root libs library chillvt_$checked_corner.lib] $checked_corner $checked_cell \
    [build [option runs] $checked_corner]]
puts [format "%s  %s %s %s to %s %s at %.5g ns: table %.5g ns, chain %.5g ns, difference %+.2f%%, bound %g%%; other edge %+.2f%%" \
    [expr {[dict get $check pass] ? "pass" : "FAIL"}] $checked_corner [matrix::short $checked_cell] \
    [dict get $check delay related] [dict get $check delay output] [dict get $check delay edge] [dict get $check transition] \
    [dict get $check table] [dict get $check chain] [expr {100 * [dict get $check error]}] [expr {100 * $fanout::bound}] \
    [expr {100 * [dict get $check exchanged_error]}]]
dict set result check $check
write_text [build reports fanout_library.tcl] "$result\n"
if {![dict get $check pass]} {
    fail {PROOF FAILED} "the chain misses the table's delay at a fanout of four, or the other edge would pass as well"
}
