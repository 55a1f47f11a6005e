source [file join [file dirname [info script]] setup.tcl]

# pass flags of a ratio as figure over second and as second over figure
proc both_orders {figure second args} {
    list [dict get [::chillvt::proof::compare check $figure $second {*}$args] pass] \
        [dict get [::chillvt::proof::compare check $second $figure {*}$args] pass]
}

test proof-bound {the default bound is 1.10} -body {
    set ::chillvt::proof::bound
} -result 1.10

test proof-just-past {a ratio of 1.1001 fails above and below one} -body {
    list [both_orders 1.1001 1] [both_orders [expr {1 / 1.1001}] 1]
} -result {{0 0} {0 0}}

test proof-just-inside {a ratio of 1.0999 passes above and below one} -body {
    list [both_orders 1.0999 1] [both_orders [expr {1 / 1.0999}] 1]
} -result {{1 1} {1 1}}

test proof-at-bound {a ratio of exactly the bound passes in both orders} -body {
    both_orders 1.1 1
} -result {1 1}

test proof-scale {the ratio and not the difference decides} -body {
    list [both_orders 1.0999e-9 1e-9] [both_orders 1.1001e6 1e6]
} -result {{1 1} {0 0}}

test proof-record {the result names the figures and their ratio} -body {
    set result [::chillvt::proof::compare {inv_1 A capacitance} 2.2 2.0]
    list [dict get $result name] [dict get $result figure] [dict get $result second] \
        [expr {abs([dict get $result ratio] - 1.1) < 1e-12}] [dict get $result limit] [dict get $result pass]
} -result {{inv_1 A capacitance} 2.2 2.0 1 1.10 1}

test proof-limit {an explicit limit replaces the bound} -body {
    list [both_orders 1.19 1 1.2] [both_orders 1.21 1 1.2]
} -result {{1 1} {0 0}}

test proof-garbled-limit {a limit that is not a number above one fails} -body {
    list [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 abc}] 0] \
        [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 0.9}] 0] \
        [lindex [error_of {::chillvt::proof::compare x 1.0 1.0 1.0}] 0]
} -result {{CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT}}

test proof-zero {a zero second or figure fails} -body {
    list [error_of {::chillvt::proof::compare check 1.0 0}] [error_of {::chillvt::proof::compare check 0.0 1.0}]
} -result {{{CHILLVT PROOF INPUT} {check: '0' is not a positive number}} {{CHILLVT PROOF INPUT} {check: '0.0' is not a positive number}}}

test proof-negative {a negative second or figure fails} -body {
    list [error_of {::chillvt::proof::compare check 1.0 -1.0}] [error_of {::chillvt::proof::compare check -1.0 -1.0}]
} -result {{{CHILLVT PROOF INPUT} {check: '-1.0' is not a positive number}} {{CHILLVT PROOF INPUT} {check: '-1.0' is not a positive number}}}

test proof-not-number {a missing or garbled value fails} -body {
    lmap pair {{abc 1.0} {1.0 abc} {{} 1.0} {1.0 {}} {NaN 1.0} {1.0 Inf} {0x10 1.0}} {
        lindex [error_of {::chillvt::proof::compare check {*}$pair}] 0
    }
} -result [lrepeat 7 {CHILLVT PROOF INPUT}]

# ebufn_2 at 1.8 V and its disable arc
proc three_state_setup {} {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    lassign [dict get [::chillvt::cell::get sky130_fd_sc_hd__ebufn_2] arcs] combinational enable disable
    return [list $enable $disable [::chillvt::corner tt_025C_1v80]]
}

proc disable_log {tag on off delay} {
    return "point $tag\noff = $off\non = $on\ndelay = $delay\nfirst = 2e-11\nsecond = 3e-11\nfinal = [expr {$on * 0.01}]\nend $tag\n"
}

# a job of one side state whose point o1 comes from a disable log
proc disable_job {disable corner log} {
    lassign [dict get [::chillvt::spice::parse_log $log {o1} [::chillvt::char::arc_measures $disable]] o1] status data
    if {$status ne "values"} {
        return -code error -errorcode {CHILLVT POINT FAILED} $data
    }
    lassign [::chillvt::char::point_values $disable $corner $data sky130_fd_sc_hd__ebufn_2 {A 0}] status data
    if {$status ne "values"} {
        return -code error -errorcode {CHILLVT POINT FAILED} $data
    }
    return [dict create found [dict create o1 $data]]
}

test proof-judge-share {a table just past 5% of the direct run above or below misses, and just inside passes} -body {
    set table {{0.1 0.2} {0.001 0.002} {{1.0 1.0} {1.0 1.0}}}
    lmap direct {0.95237 0.95239 1.05262 1.05264} {
        lindex [::chillvt::proof::judge [dict create cell_rise $table] {{o1 0.15 0.0015}} \
            [dict create o1 [dict create cell_rise $direct]]] 0 end
    }
} -result {0 1 1 0}

test proof-judge-floor {below 40 ps the bound is 2 ps, just past it in both orders fails} -body {
    set table {{0.1 0.2} {0.001 0.002} {{0.020 0.020} {0.020 0.020}}}
    lmap direct {0.01799 0.01801 0.02199 0.02201} {
        lindex [::chillvt::proof::judge [dict create cell_rise $table] {{o1 0.15 0.0015}} \
            [dict create o1 [dict create cell_rise $direct]]] 0 end
    }
} -result {0 1 1 0}

test proof-judge-one-index {a disable table of one index is looked up at the transition alone} -body {
    set table {{0.1 0.2 0.4} {} {{0.010 0.020 0.060}}}
    set row [lindex [::chillvt::proof::judge [dict create cell_rise $table] {{o3 0.3 0.0032}} \
        [dict create o3 [dict create cell_rise 0.040]]] 0]
    list [lindex $row 3] [format %.6f [lindex $row 4]] [expr {[lindex $row 7] < 1e-9}] [lindex $row end]
} -result {cell_rise 0.040000 1 1}

test proof-judge-missing-table {a table that the direct runs do not give fails} -body {
    set table {{0.1 0.2} {0.001 0.002} {{1.0 1.0} {1.0 1.0}}}
    lindex [error_of {::chillvt::proof::judge [dict create cell_fall $table] {{o1 0.15 0.0015}} \
        [dict create o1 [dict create cell_rise 1.0]]}] 0
} -result {CHILLVT PROOF FAILED}

test proof-off-grid {three off-grid points, the last inside the last interval of both axes} -body {
    set points [::chillvt::proof::off_grid_points {0.1 0.2 0.4 0.8} {1 2 4 8 16} 0.5]
    set last [lindex $points end]
    list [llength $points] [expr {[lindex $last 1] > 0.4 && [lindex $last 1] < 0.8}] \
        [expr {[lindex $last 2] > 8 && [lindex $last 2] < 16}] \
        [lmap point $points {expr {[lindex $point 1] in {0.1 0.2 0.4 0.8} || [lindex $point 2] in {1 2 4 8 16}}}] \
        [lsort -unique [lmap point [::chillvt::proof::off_grid_points {0.1 0.2 0.4 0.8} {} 0.5] {lindex $point 2}]]
} -result {3 1 1 {0 0 0} 0.5}

test proof-disable-worst {the worst of two disable states is taken whichever state comes first} -body {
    lassign [three_state_setup] enable disable corner
    set low [disable_job $disable $corner [disable_log o1 -1e-4 1e-15 3e-11]]
    set high [disable_job $disable $corner [disable_log o1 -1e-4 1e-15 4e-11]]
    list [dict get [::chillvt::char::worst_found [list $low $high]] o1] \
        [dict get [::chillvt::char::worst_found [list $high $low]] o1]
} -result {{cell_rise 0.04} {cell_rise 0.04}}

test proof-disable-missing {a disable log without its delay measure fails} -body {
    lassign [three_state_setup] enable disable corner
    error_of {disable_job $disable $corner "point o1\noff = 1e-15\non = -1e-4\nfirst = 2e-11\nsecond = 3e-11\nfinal = -1e-6\nend o1\n"}
} -result {{CHILLVT POINT FAILED} {point o1 has no value for delay}}

test proof-disable-garbled {a disable log with a value that is not a number fails} -body {
    lassign [three_state_setup] enable disable corner
    error_of {disable_job $disable $corner [disable_log o1 -1e-4 1e-15 3.0e-1x]}
} -result {{CHILLVT POINT FAILED} {delay is not a number: 3.0e-1x}}

test proof-disable-on-off {an on current just short of 1000 times the off current fails, and one just past passes} -body {
    lassign [three_state_setup] enable disable corner
    lmap off {1.0001e-7 0.9999e-7} {
        lindex [::chillvt::char::three_state_values sky130_fd_sc_hd__ebufn_2 $disable {A 0} $corner \
            [dict create on -1e-4 off $off delay 3e-11 final -1e-6]] 0
    }
} -result {failed values}

test proof-disable-sign {a holding current that flows the wrong way for the driven level fails} -body {
    lassign [three_state_setup] enable disable corner
    list [lindex [::chillvt::char::three_state_values sky130_fd_sc_hd__ebufn_2 $disable {A 0} $corner \
            [dict create on 1e-4 off 1e-15 delay 3e-11 final 1e-6]] 0] \
        [lindex [::chillvt::char::three_state_values sky130_fd_sc_hd__ebufn_2 $disable {A 1} $corner \
            [dict create on -1e-4 off 1e-15 delay 3e-11 final -1e-6]] 0]
} -result {failed failed}

test proof-disable-final {a holding current just above 10% of its on value at the end fails, and one just below passes} -body {
    lassign [three_state_setup] enable disable corner
    lmap final {-1.0001e-5 -0.9999e-5} {
        lindex [::chillvt::char::three_state_values sky130_fd_sc_hd__ebufn_2 $disable {A 0} $corner \
            [dict create on -1e-4 off 1e-15 delay 3e-11 final $final]] 0
    }
} -result {failed values}

test proof-enable-released {an enable edge must start within 1% of the supply of its held rail} -body {
    lassign [three_state_setup] enable disable corner
    set measured [dict create delay 5e-11 first 6e-11 second 8e-11 settled 1.8]
    lmap released {0.0179 0.0181} {
        lindex [::chillvt::char::three_state_values sky130_fd_sc_hd__ebufn_2 $enable {A 1} $corner \
            [dict replace $measured released $released]] 0
    }
} -result {values failed}

test proof-three-state-needs-cell {a three-state point without its cell fails} -body {
    lassign [three_state_setup] enable disable corner
    lindex [error_of {::chillvt::char::point_values $disable $corner [dict create on -1e-4 off 1e-15 delay 3e-11 final -1e-6]}] 0
} -result {CHILLVT ARC STATE}

# A made-up library of one cell whose fall_transition is 10 ns over its grid,
# so a lookup anywhere gives 10 ns.
proc case_library {folder} {
    set path [file join $folder case.lib]
    file mkdir $folder
    ::chillvt::write_text $path {library (case) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    lu_table_template (grid) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2");
        index_2 ("0.01, 0.02");
    }
    cell (nokit_buf) {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                fall_transition (grid) {
                    index_1 ("1, 2");
                    index_2 ("0.01, 0.02");
                    values ("10, 10", "10, 10");
                }
            }
        }
    }
}
}
    return $path
}

proc step_case {value} {
    dict create cell nokit_buf corner tt_025C_0v76 related A output X sense positive_unate state {} \
        table fall_transition transition 1.5 load 0.015 value $value
}

test proof-case-bound {a table 0.5% off its fine-step case above or below misses, and just inside passes} -body {
    set path [case_library [file join /tmp chillvt_case_[pid]]]
    lmap value {9.950 9.951 10.050 10.051} {
        dict get [::chillvt::proof::check_case [step_case $value] $path] pass
    }
} -result {0 1 1 0}

test proof-case-garbled {a case without its value, with a garbled value or naming no timing group fails} -body {
    set path [case_library [file join /tmp chillvt_case_[pid]]]
    list [error_of {::chillvt::proof::check_case [dict remove [step_case 10.0] value] $path}] \
        [lindex [error_of {::chillvt::proof::check_case [step_case 10.0x] $path}] 0] \
        [lindex [error_of {::chillvt::proof::check_case [dict replace [step_case 10.0] sense negative_unate] $path}] 0] \
        [lindex [error_of {::chillvt::proof::check_case "cell nokit_buf \{" $path}] 0]
} -cleanup {
    file delete -force [file join /tmp chillvt_case_[pid]]
} -result {{{CHILLVT PROOF INPUT} {the case has no value}} {CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT} {CHILLVT PROOF INPUT}}

# A made-up log of the threshold bench at 1.8 V. The rise takes 0.9 fC to the
# threshold and 1.8 fC to 80%, which are 1 fF and 1.25 fF over their swings.
# The fall takes 0.45 fC to the threshold and 1.008 fC to 20%, which are
# 0.5 fF and 0.7 fF. Both edges take 0.3 ns from 20 to 80%.
proc threshold_log {{fall_charge 0.45e-15} {far_charge 1.008e-15}} {
    set folder [file join /tmp chillvt_threshold_[pid]_[clock clicks]]
    file mkdir $folder
    set lines [list "point rise" "cross = 1e-10" "charge = -0.9e-15" "far_cross = 2e-10" "far_charge = -1.8e-15" \
        "first = 1e-10" "second = 4e-10" "end rise" "point fall" "cross = 1e-10"]
    if {$fall_charge ne ""} {
        lappend lines "charge = $fall_charge"
    }
    lappend lines "far_cross = 2e-10"
    if {$far_charge ne ""} {
        lappend lines "far_charge = $far_charge"
    }
    lappend lines "first = 1e-10" "second = 4e-10" "end fall"
    ::chillvt::write_text [file join $folder run.log] "[join $lines \n]\n"
    return $folder
}

test proof-threshold-values {the threshold bench gives the mean charge over the swings to the threshold and the far slew threshold, rising and falling} -body {
    set corner [::chillvt::corner tt_025C_1v80]
    set figures [::chillvt::proof::threshold_values [threshold_log] {exit 0 user 0.1 system 0 wall 0.1} $corner]
    lmap key {rise fall rise_transition fall_transition} {format %.4g [expr {[dict get $figures $key] * ($key in {rise fall} ? 1000 : 1)}]}
} -result {1.125 0.6 0.3 0.3}

test proof-threshold-missing {a threshold log without the fall's charge or far charge, or with a garbled one, fails} -body {
    set corner [::chillvt::corner tt_025C_1v80]
    list [lindex [error_of {::chillvt::proof::threshold_values [threshold_log {}] {exit 0 user 0.1 system 0 wall 0.1} $corner}] 0] \
        [lindex [error_of {::chillvt::proof::threshold_values [threshold_log 0.45e-15 {}] {exit 0 user 0.1 system 0 wall 0.1} $corner}] 0] \
        [lindex [error_of {::chillvt::proof::threshold_values [threshold_log 0.4x5e-15] {exit 0 user 0.1 system 0 wall 0.1} $corner}] 0]
} -result {{CHILLVT PROOF FAILED} {CHILLVT PROOF FAILED} {CHILLVT PROOF FAILED}}

test proof-threshold-side-level {a threshold bench whose charge point gives no level for a side input fails} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    set point {capacitance 0.002 transition 0.2 load 0.0005 state {}}
    error_of {::chillvt::proof::threshold_deck sky130_fd_sc_hd__ebufn_2 TE_B [::chillvt::corner tt_025C_1v80] $point}
} -result {{CHILLVT PROOF INPUT} {the charge point of sky130_fd_sc_hd__ebufn_2 TE_B gives no level for A}}

cleanupTests
