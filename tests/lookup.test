source [file join [file dirname [info script]] setup.tcl]

set tables [::chillvt::liberty::read [file join $cases liberty lookup.lib]]
set timing [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group $tables cell one] pin Y] timing]
set cell_rise [::chillvt::liberty::table [::chillvt::liberty::group $timing cell_rise]]
set written [file join $root libs chillvt_tt_025C_1v80.lib]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-12 * max(1.0, abs($expected))}
}

# Each expected value below is the bilinear weight sum of the four entries
# around the point, written out with its fractions: f1 on index_1, f2 on index_2.
proc weighted {f1 f2 y00 y01 y10 y11} {
    expr {(1 - $f1) * (1 - $f2) * $y00 + (1 - $f1) * $f2 * $y01 + $f1 * (1 - $f2) * $y10 + $f1 * $f2 * $y11}
}

test lookup-grid-points {on a grid point lookup gives the entry, first, inner and last} -body {
    lmap point {{0.1 0.001} {0.4 0.003} {0.8 0.009} {0.8 0.001}} {
        ::chillvt::liberty::lookup $cell_rise {*}$point
    }
} -result {1.0 4.9 17.9 4.1}

test lookup-inside {off the grid in both axes, inside} -body {
    # 0.25 is a quarter from 0.2 to 0.4, and 0.0025 three quarters from 0.001 to 0.003
    set expected [weighted 0.25 0.75 1.5 3.1 2.6 4.9]
    list [near [::chillvt::liberty::lookup $cell_rise 0.25 0.0025] $expected] [near $expected 3.10625]
} -result {1 1}

test lookup-last-interval {inside the last interval of each axis, and of both} -body {
    # 0.7 is three quarters from 0.4 to 0.8, and 0.006 half way from 0.003 to 0.009
    set both [weighted 0.75 0.5 4.9 11.3 8.0 17.9]
    # 0.6 is half way from 0.4 to 0.8, and 0.0015 a quarter from 0.001 to 0.003
    set first [weighted 0.5 0.25 2.6 4.9 4.1 8.0]
    # 0.15 is half way from 0.1 to 0.2, and 0.0075 three quarters from 0.003 to 0.009
    set second [weighted 0.5 0.75 2.0 5.0 3.1 7.2]
    list [near [::chillvt::liberty::lookup $cell_rise 0.7 0.006] $both] \
        [near [::chillvt::liberty::lookup $cell_rise 0.6 0.0015] $first] \
        [near [::chillvt::liberty::lookup $cell_rise 0.15 0.0075] $second] \
        [near $both 11.7375] [near $first 4.125] [near $second 5.2125]
} -result {1 1 1 1 1 1}

test lookup-outside {outside the grid on both sides of each axis, from the two nearest points} -body {
    # above both: 1.0 is 1.5 spans of 0.4 to 0.8 past 0.4, and 0.012 1.5 spans of 0.003 to 0.009 past 0.003
    set above [weighted 1.5 1.5 4.9 11.3 8.0 17.9]
    # below both: 0.05 is half a span of 0.1 to 0.2 below 0.1, and 0.0005 a quarter span of 0.001 to 0.003 below 0.001
    set below [weighted -0.5 -0.25 1.0 2.0 1.5 3.1]
    # below the first axis and above the second
    set mixed [weighted -0.5 1.5 2.0 5.0 3.1 7.2]
    # above the first axis and below the second
    set crossed [weighted 1.5 -0.25 2.6 4.9 4.1 8.0]
    list [near [::chillvt::liberty::lookup $cell_rise 1.0 0.012] $above] \
        [near [::chillvt::liberty::lookup $cell_rise 0.05 0.0005] $below] \
        [near [::chillvt::liberty::lookup $cell_rise 0.05 0.012] $mixed] \
        [near [::chillvt::liberty::lookup $cell_rise 1.0 0.0005] $crossed] \
        [near $above 27.025] [near $below 0.575] [near $mixed 5.125] [near $crossed 3.675]
} -result {1 1 1 1 1 1 1 1}

test lookup-one-index {a table of one index, inside, in the last interval and outside} -body {
    set table [::chillvt::liberty::table [::chillvt::liberty::group $timing rise_transition]]
    lmap value {0.15 0.3 0.075 0.6 0.4} {
        format %.10g [::chillvt::liberty::lookup $table $value]
    }
} -result {2 3.5 0.5 5 4}

test lookup-one-point-axis {an axis of one point holds the value along it} -body {
    set table {{0.5} {0.001 0.003} {{1.0 3.0}}}
    list [::chillvt::liberty::lookup $table 0.9 0.002] [::chillvt::liberty::lookup $table 0.1 0.004] \
        [::chillvt::liberty::lookup {{0.5} {} {{7.0}}} 3.0]
} -result {2.0 4.0 7.0}

test lookup-template-order {a template with the load on index_1 gives the transposed table the same value} -body {
    set point {input_net_transition 0.25 total_output_net_capacitance 0.0025}
    set rise [::chillvt::liberty::table_value $tables [::chillvt::liberty::group $timing cell_rise] $point]
    set fall [::chillvt::liberty::table_value $tables [::chillvt::liberty::group $timing cell_fall] $point]
    set outside {input_net_transition 1.0 total_output_net_capacitance 0.0005}
    list [near $rise 3.10625] [near $fall 3.10625] \
        [near [::chillvt::liberty::table_value $tables [::chillvt::liberty::group $timing cell_fall] $outside] 3.675]
} -result {1 1 1}

test lookup-template-index {a power table takes its index from its template, and scalar holds one value} -body {
    set power [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group \
        [::chillvt::liberty::group $tables cell one] pin A] internal_power] rise_power]
    list [format %.10g [::chillvt::liberty::table_value $tables $power {input_transition_time 0.3}]] \
        [::chillvt::liberty::table_value $tables [::chillvt::liberty::group $timing fall_transition] {}]
} -result {3.5 0.25}

test lookup-missing-variable {a point without the template's variable fails} -body {
    error_of {::chillvt::liberty::table_value $tables [::chillvt::liberty::group $timing cell_rise] {input_net_transition 0.2}}
} -match glob -result {{CHILLVT LIBERTY LOOKUP} *indexed by total_output_net_capacitance*}

test lookup-missing-template {a table whose template is not in the library fails} -body {
    set group [list cell_rise no_such_template {} {}]
    error_of {::chillvt::liberty::table_value $tables $group {input_net_transition 0.2}}
} -match glob -result {{CHILLVT LIBERTY MISSING} *no template no_such_template*}

test lookup-not-increasing {an index that does not increase fails} -body {
    list [error_of {::chillvt::liberty::lookup {{0.1 0.4 0.2} {} {{1 2 3}}} 0.3}] \
        [error_of {::chillvt::liberty::lookup {{0.1 0.1} {} {{1 2}}} 0.3}]
} -match glob -result {{{CHILLVT LIBERTY TABLE} {*does not increase}} {{CHILLVT LIBERTY TABLE} {*does not increase}}}

test lookup-garbled-point {a value that is not a number, or a wrong count of values, fails} -body {
    list [error_of {::chillvt::liberty::lookup $cell_rise 0.2 abc}] \
        [error_of {::chillvt::liberty::lookup $cell_rise 0.2}] \
        [error_of {::chillvt::liberty::lookup {{0.1 0.2} {} {{1 2}}} 0.1 0.2}]
} -match glob -result {{{CHILLVT LIBERTY LOOKUP} {"abc" is not a number}} {{CHILLVT USAGE} {*two values*}} {{CHILLVT USAGE} {*one value*}}}

# The points are placed on the written inv_1 grid, which is checked first: inside,
# in the last interval of both axes, and outside on each side of each axis. The
# point in the last interval is placed from the grid, which refinement can change.
proc last_interval {index share} {
    expr {[lindex $index end-1] + $share * ([lindex $index end] - [lindex $index end-1])}
}
set inv_library [::chillvt::liberty::read $written -cells sky130_fd_sc_hd__inv_1]
set inv_timing [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group $inv_library cell sky130_fd_sc_hd__inv_1] pin Y] timing]
lassign [::chillvt::liberty::template_table $inv_library [::chillvt::liberty::group $inv_timing cell_rise]] inv_index1 inv_index2
set sta_points [list \
    inside {0.2 0.007} \
    last [list [last_interval $inv_index1 0.7] [last_interval $inv_index2 0.4]] \
    above {2.0 0.2} \
    below {0.005 0.0003} \
    below_above {0.005 0.25} \
    above_below {2.0 0.0003}]

test lookup-sta-points {the OpenSTA points lie where their names say on the written grid} -body {
    set library [::chillvt::liberty::read $written -cells sky130_fd_sc_hd__inv_1]
    set timing [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group $library cell sky130_fd_sc_hd__inv_1] pin Y] timing]
    lassign [::chillvt::liberty::template_table $library [::chillvt::liberty::group $timing cell_rise]] index1 index2
    set places {}
    dict for {name point} $sta_points {
        set place {}
        foreach index [list $index1 $index2] value $point {
            lassign [::chillvt::liberty::axis_position $index $value] segment fraction
            if {$fraction < 0} {
                lappend place below
            } elseif {$fraction > 1} {
                lappend place above
            } elseif {$fraction > 0 && $fraction < 1} {
                lappend place [expr {$segment == [llength $index] - 2 ? "last" : "inside"}]
            } else {
                lappend place grid
            }
        }
        lappend places $name $place
    }
    set places
} -result {inside {inside inside} last {last last} above {above above} below {below below} below_above {below above} above_below {above below}}

test lookup-sta {lookup agrees with OpenSTA's delay calculation within 0.1% on a written library} -body {
    set library [::chillvt::liberty::read $written -cells sky130_fd_sc_hd__inv_1]
    set timing [::chillvt::liberty::group [::chillvt::liberty::group [::chillvt::liberty::group $library cell sky130_fd_sc_hd__inv_1] pin Y] timing]
    set blocks [::chillvt::sta::delay_calculation $written sky130_fd_sc_hd__inv_1 A Y [dict values $sta_points] \
        [::chillvt::build tests sta_lookup]]
    set names [dict keys $sta_points]
    set misses {}
    set count 0
    foreach block $blocks {
        set name [lindex $names [dict get $block point]]
        lassign [dict get $sta_points $name] transition load
        # OpenSTA holds its values in single precision
        foreach {key value} [list transition $transition load $load] {
            if {abs([dict get $block $key] / $value - 1.0) > 1e-6} {
                lappend misses "$name: OpenSTA used $key [dict get $block $key], not $value"
            }
        }
        set point [dict create input_net_transition $transition total_output_net_capacitance $load]
        foreach table [dict get $block tables] key {delay slew} {
            set value [::chillvt::liberty::table_value $library [::chillvt::liberty::group $timing $table] $point]
            set check [::chillvt::proof::relative "$name $table" $value [dict get $block $key] 0.001]
            if {![dict get $check pass]} {
                lappend misses "$name $table: lookup $value, OpenSTA [dict get $block $key]"
            }
            incr count
        }
    }
    list $count $misses
} -result {24 {}}

test lookup-sta-report {a report_dcalc output is read point by point} -body {
    set blocks [::chillvt::sta::parse_dcalc [::chillvt::read_text [file join $cases sta dcalc_two_points.txt]] 2]
    lmap block $blocks {
        list [dict get $block point] [dict get $block edge] [dict get $block tables] [dict get $block delay] [dict get $block slew]
    }
} -result {{0 ^ {cell_rise rise_transition} 0.14928678 0.09812394} {0 v {cell_fall fall_transition} 0.07978527 0.06351015} {1 ^ {cell_rise rise_transition} 0.33991748 0.19008644} {1 v {cell_fall fall_transition} -0.07220799 0.16792886}}

test lookup-sta-report-garbled {a report with a lost figure, a stray line, a warning or a short end fails} -body {
    set text [::chillvt::read_text [file join $cases sta dcalc_two_points.txt]]
    set first [string first "Delay = " $text]
    list [error_of {::chillvt::sta::parse_dcalc [string replace $text $first [expr {$first + 5}] "Dealy "] 2}] \
        [error_of {::chillvt::sta::parse_dcalc [string map {"Arc type: combinational" "Arc type: odd\nsomething else"} $text] 2}] \
        [error_of {::chillvt::sta::parse_dcalc "Warning: 1144 no default\n$text" 2}] \
        [error_of {::chillvt::sta::parse_dcalc [string map {"chillvt end" ""} $text] 2}] \
        [error_of {::chillvt::sta::parse_dcalc $text 3}] \
        [error_of {::chillvt::sta::parse_dcalc "" 1}]
} -match glob -result {{{CHILLVT STA REPORT} {unparsed line "Dealy = *"}} {{CHILLVT STA REPORT} {unparsed line "something else"}} {{CHILLVT STA REPORT} {OpenSTA says: Warning*}} {{CHILLVT STA REPORT} {*ends before*}} {{CHILLVT STA REPORT} {point 2 has no output edge*}} {{CHILLVT STA REPORT} {*ends before*}}}

test lookup-sta-missing {a missing program fails} -body {
    set saved $::chillvt::sta::program
    set ::chillvt::sta::program no_such_sta_program
    set result [error_of {::chillvt::sta::delay_calculation $written sky130_fd_sc_hd__inv_1 A Y {{0.2 0.007}} \
        [::chillvt::build tests sta_missing]}]
    set ::chillvt::sta::program $saved
    set result
} -match glob -result {{CHILLVT STA MISSING} *no_such_sta_program*}

test lookup-relative-limit {0.11% fails and 0.09% passes, above and below, for either sign} -body {
    lmap pair {{1.0011 1} {0.9989 1} {1.0009 1} {0.9991 1} {-1.0011 -1} {-0.9991 -1} {1 1.0011} {1 0.9989}} {
        dict get [::chillvt::proof::relative check {*}$pair 0.001] pass
    }
} -result {0 0 1 1 0 1 0 0}

test lookup-relative-sign {a value of the other sign fails} -body {
    dict get [::chillvt::proof::relative check 0.0722 -0.0722 0.001] pass
} -result 0

test lookup-relative-input {a missing value or a zero reference fails} -body {
    list [error_of {::chillvt::proof::relative check "" 1 0.001}] [error_of {::chillvt::proof::relative check 1 0 0.001}] \
        [error_of {::chillvt::proof::relative check 1 1 0}]
} -match glob -result {{{CHILLVT PROOF INPUT} {*not a number}} {{CHILLVT PROOF INPUT} {*reference is zero}} {{CHILLVT PROOF INPUT} {*not a positive number}}}

test lookup-grid-place {a value on a point, between points, in the last interval and outside} -body {
    set axis {0.1 0.2 0.4 0.8}
    lmap value {0.1 0.4 0.8 0.15 0.5 0.05 1.0} {::chillvt::liberty::grid_place $axis $value}
} -result {{point 1} {point 3} {point 4} {between 1 2} {between 3 4} {below 1} {above 4}}

test lookup-find-numbers {numbers near a target are found in tables and attributes, and only those} -body {
    set found [::chillvt::liberty::find_numbers $tables 4.9 1e-9]
    list [llength $found] [lindex $found 0 1] [lindex $found 0 2] [lindex $found 0 0 end] \
        [::chillvt::liberty::find_numbers $tables 4.95 1e-9] \
        [llength [::chillvt::liberty::find_numbers $tables 0.25 1e-9]] \
        [llength [::chillvt::liberty::find_numbers $tables 4.9 0.11]]
} -result {2 values 4.9 {cell_rise ("transition_by_load")} {} 1 4}

cleanupTests
