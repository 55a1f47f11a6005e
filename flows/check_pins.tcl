# bin/chillvt check_pins ?library?: the pin figures of inv_1, the capacitance of ebufn_2 Z and the
# threshold capacitance of ebufn_2 TE_B against their second methods, in the fixed sample's build at
# each of its corners with the rows in build/reports/pins_CORNER.tcl, or in the library's build at
# each of its corners with the rows in build/reports/pins_library_CORNER.tcl
source [root flows sample.tcl]
if {$argv eq "library"} {
    set_option tables library/tables
    set corners $library_corners
    set prefix pins_library_
} elseif {![llength $argv]} {
    set_option tables lib/tables
    set corners $sample_corners
    set prefix pins_
} else {
    fail USAGE "bin/chillvt check_pins ?library?"
}
set failed 0
foreach corner $corners {
    set checks [check_pins $corner sky130_fd_sc_hd__inv_1 A]
    lappend checks [check_output_capacitance $corner sky130_fd_sc_hd__ebufn_2 Z] \
        {*}[check_threshold_capacitance $corner sky130_fd_sc_hd__ebufn_2 TE_B]
    write_text [build reports $prefix$corner.tcl] "$checks\n"
    foreach check $checks {
        set verdict [expr {[dict get $check pass] ? "pass" : "FAIL"}]
        puts [format "%s  %s %s: %.5g written, %.5g second method, ratio %.4f, bound %.2f" $verdict $corner \
            [dict get $check name] [dict get $check figure] [dict get $check second] [dict get $check ratio] [dict get $check limit]]
        if {![dict get $check pass]} {
            set failed 1
        }
    }
}
if {$failed} {
    fail {PROOF FAILED} "a pin figure misses its second method"
}
