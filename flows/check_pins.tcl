# bin/chillvt check_pins: the pin figures of inv_1, the capacitance of ebufn_2 Z and the threshold capacitance of ebufn_2 TE_B against their second methods
source [root flows sample.tcl]
set_option tables lib/tables
set failed 0
foreach corner $sample_corners {
    set checks [check_pins $corner sky130_fd_sc_hd__inv_1 A]
    lappend checks [check_output_capacitance $corner sky130_fd_sc_hd__ebufn_2 Z] \
        {*}[check_threshold_capacitance $corner sky130_fd_sc_hd__ebufn_2 TE_B]
    write_text [build reports pins_$corner.tcl] "$checks\n"
    foreach check $checks {
        set verdict [expr {[dict get $check pass] ? "pass" : "FAIL"}]
        puts [format "%s  %s: %.5g written, %.5g second method, ratio %.4f, bound %.2f" $verdict \
            [dict get $check name] [dict get $check figure] [dict get $check second] [dict get $check ratio] [dict get $check limit]]
        if {![dict get $check pass]} {
            set failed 1
        }
    }
}
if {$failed} {
    fail {PROOF FAILED} "a pin figure misses its second method"
}
