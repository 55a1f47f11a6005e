source [file join [file dirname [info script]] setup.tcl]

set corner tt_025C_0v90
set cell sky130_fd_sc_hd__inv_1
set record_file [file join $cases tables $corner inv_1.tcl]
set work [file join /tmp chillvt_writer_[pid]_[clock clicks]]
file mkdir $work
# the corners of these cases have no written edge, so each takes a straight ramp
foreach name {tt_025C_0v90 tt_999C_0v90 tt_125C_0v90} {
    ::chillvt::edge::use $name [::chillvt::edge::ramp_record $name]
}

# The case file opens with a comment line, which read_tables would take as
# part of the record, so the copy keeps only the lines after the comments.
proc record_text {path} {
    set lines [split [::chillvt::read_text $path] \n]
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
    }
    return [join $lines \n]
}

# a fresh build folder holding one record, then the library written from it
proc write_case {name text} {
    global work corner cell
    set build [file join $work $name]
    ::chillvt::write_text [file join $build tables $corner $cell.tcl] $text
    ::chillvt::set_option build $build
    return [::chillvt::write_liberty $corner [list $cell] [file join $build lib $corner.lib] -run test]
}

proc timing_of {library} {
    set cellgroup [::chillvt::liberty::group $library cell sky130_fd_sc_hd__inv_1]
    return [::chillvt::liberty::group [::chillvt::liberty::group $cellgroup pin Y] timing]
}

proc voltage_of {library supply} {
    foreach statement [::chillvt::liberty::statements $library] {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name eq "voltage_map" && [lindex $arguments 0] eq $supply} {
            return [lindex $arguments 1]
        }
    }
    return "no voltage_map for $supply"
}

set record [record_text $record_file]
set written [write_case good $record]
set library [::chillvt::liberty::read $written]

test writer-read-back {the written library parses and holds the one cell} -body {
    list [::chillvt::liberty::name $library] \
        [lmap group [::chillvt::liberty::groups $library cell] {::chillvt::liberty::name $group}]
} -result {chillvt_tt_025C_0v90 sky130_fd_sc_hd__inv_1}

test writer-corner {operating conditions, nominal voltage and supply levels follow the corner} -body {
    set conditions [::chillvt::liberty::groups $library operating_conditions]
    set group [::chillvt::liberty::group $library operating_conditions tt_025C_0v90]
    list [::chillvt::liberty::attribute $library default_operating_conditions] \
        [llength $conditions] \
        [expr {[::chillvt::liberty::attribute $group voltage] == 0.9}] \
        [expr {[::chillvt::liberty::attribute $group temperature] == 25}] \
        [expr {[::chillvt::liberty::attribute $library nom_voltage] == 0.9}] \
        [expr {[::chillvt::liberty::attribute $library nom_temperature] == 25}] \
        [expr {[voltage_of $library VPWR] == 0.9}] \
        [expr {[voltage_of $library VGND] == 0}]
} -result {tt_025C_0v90 1 1 1 1 1 1 1}

test writer-timing-arc {the Y timing group is related to A and negative unate} -body {
    set timing [timing_of $library]
    list [::chillvt::liberty::attribute $timing related_pin] \
        [::chillvt::liberty::attribute $timing timing_sense] \
        [::chillvt::liberty::attribute $timing timing_type]
} -result {A negative_unate combinational}

test writer-tables {each table carries the record's grid and values in place} -body {
    set timing [timing_of $library]
    set group [lindex [dict get $record groups] 0]
    set wrong {}
    foreach name {cell_rise cell_fall rise_transition fall_transition} {
        lassign [::chillvt::liberty::table [::chillvt::liberty::group $timing $name]] index1 index2 rows
        set expected [concat [dict get $group index1] [dict get $group index2] {*}[dict get $group tables $name]]
        foreach have [concat $index1 $index2 {*}$rows] want $expected {
            if {$have eq "" || $want eq "" || $have != $want} {
                lappend wrong $name
                break
            }
        }
    }
    set wrong
} -result {}

# first row is the fastest input transition, second column the largest load
test writer-off-diagonal {off-diagonal entries catch a transposed table} -body {
    set timing [timing_of $library]
    lassign [::chillvt::liberty::table [::chillvt::liberty::group $timing cell_rise]] index1 index2 rise
    lassign [::chillvt::liberty::table [::chillvt::liberty::group $timing fall_transition]] - - fall
    list $index1 $index2 [lindex $rise 0 1] [lindex $rise 1 0] [lindex $fall 0 1] [lindex $fall 1 0]
} -result {{0.01 0.5} {0.0005 0.05} 0.1837 0.0874 0.1043 0.0618}

test writer-missing-table {a record without cell_fall fails and writes no file} -body {
    set group [lindex [dict get $record groups] 0]
    dict unset group tables cell_fall
    set short $record
    dict set short groups [list $group]
    set result [error_of {write_case missing_table $short}]
    list [lindex $result 0 0] [file exists [file join $work missing_table lib $corner.lib]]
} -result {CHILLVT 0}

test writer-garbled {a record cut off inside its groups fails and writes no file} -body {
    set text [record_text [file join $cases tables $corner inv_1_garbled.tcl]]
    set result [error_of {write_case garbled $text}]
    list [string is list $text] [lindex $result 0 0] [file exists [file join $work garbled lib $corner.lib]]
} -result {0 CHILLVT 0}

test writer-other-corner {a record of another corner under this corner's folder fails} -body {
    set other $record
    dict set other corner tt_025C_1v80
    set result [error_of {write_case other_corner $other}]
    list [lindex $result 0] [file exists [file join $work other_corner lib $corner.lib]]
} -match glob -result {{CHILLVT TABLE MISSING} 0}

test writer-no-leakage {a record without leakage states fails} -body {
    set empty $record
    dict set empty leakage {}
    set result [error_of {write_case no_leakage $empty}]
    list $result [file exists [file join $work no_leakage lib $corner.lib]]
} -result {{{CHILLVT TABLE MISSING} {sky130_fd_sc_hd__inv_1 has no leakage state}} 0}

test writer-no-record {a corner without a record fails and writes no file} -body {
    set build [file join $work absent]
    file mkdir $build
    ::chillvt::set_option build $build
    list [error_of {::chillvt::write_liberty $corner [list $cell] [file join $build lib $corner.lib] -run test}] \
        [file exists [file join $build lib $corner.lib]]
} -match glob -result {{{CHILLVT TABLE MISSING} {no tables for sky130_fd_sc_hd__inv_1 at tt_025C_0v90: *}} 0}

file delete -force $work
# a record of ebufn_2 with an enable group and a disable group of one load
proc three_state_record {{capacitance {}}} {
    set grid {index1 {0.01 0.5} index2 {0.0032537 0.05}}
    set two {{0.05 0.30} {0.09 0.40}}
    set a [dict merge $grid [dict create output Z related A sense positive_unate type combinational states {{TE_B 0}} \
        tables [dict create cell_rise $two cell_fall $two rise_transition $two fall_transition $two] worst {} refinement {}]]
    set enable [dict merge $grid [dict create output Z related TE_B sense negative_unate type three_state_enable \
        states {{A 0} {A 1}} tables [dict create cell_rise $two cell_fall $two rise_transition $two fall_transition $two] \
        worst {} refinement {}]]
    set disable [dict create output Z related TE_B sense positive_unate type three_state_disable states {{A 0} {A 1}} \
        index1 {0.01 0.5} index2 {0.0032537} tables [dict create cell_rise {{0.045} {0.060}} cell_fall {{0.023} {-0.010}}] \
        worst {} refinement {}]
    set pin {capacitance 0.002 rise_capacitance 0.002 fall_capacitance 0.002}
    set pins [dict create A $pin TE_B $pin]
    if {$capacitance ne ""} {
        dict set pins Z [dict create capacitance $capacitance]
    }
    return [dict create cell sky130_fd_sc_hd__ebufn_2 corner $::corner left_out {} groups [list $a $enable $disable] \
        capacitance $pins leakage {{{A 0 TE_B 0} 0.01} {{A 1 TE_B 0} 0.02} {{A 0 TE_B 1} 0.03} {{A 1 TE_B 1} 0.04}}]
}

proc write_three_state {name record} {
    global work corner
    set build [file join $work $name]
    ::chillvt::write_text [file join $build tables $corner sky130_fd_sc_hd__ebufn_2.tcl] $record
    ::chillvt::set_option build $build
    return [::chillvt::write_liberty $corner {sky130_fd_sc_hd__ebufn_2} [file join $build lib $corner.lib] -run test]
}

test writer-three-state {Z carries three_state and its capacitance, the disable tables one index and zero scalar transitions} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    set written [::chillvt::liberty::read [write_three_state three_state [three_state_record 0.0028]]]
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $written cell sky130_fd_sc_hd__ebufn_2] pin Z]
    set disable [lindex [::chillvt::liberty::groups $pin timing] 2]
    list [::chillvt::liberty::attribute $pin three_state] [::chillvt::liberty::attribute $pin capacitance] \
        [::chillvt::liberty::attribute $disable timing_type] \
        [lrange [::chillvt::liberty::template_table $written [::chillvt::liberty::group $disable cell_fall]] 0 4] \
        [::chillvt::liberty::table_value $written [::chillvt::liberty::group $disable cell_rise] \
            {input_net_transition 0.255 total_output_net_capacitance 0.1}] \
        [lmap name {rise_transition fall_transition} {
            ::chillvt::liberty::table_value $written [::chillvt::liberty::group $disable $name] {}
        }]
} -result {TE_B 0.0028 three_state_disable {{0.01 0.5} {} {{0.023 -0.01}} input_net_transition {}} 0.0525 {0.0 0.0}}

test writer-three-state-no-capacitance {a three-state output without its capacitance fails} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    lindex [error_of {write_three_state no_capacitance [three_state_record]}] 0
} -result {CHILLVT TABLE MISSING}

test writer-extrapolated {a library of a corner outside -40 to 125 C says in its comment that it is extrapolated, and one inside does not} -body {
    set build [file join $work extrapolated]
    set text [record_text $record_file]
    ::chillvt::write_text [file join $build tables tt_999C_0v90 $cell.tcl] [dict replace $text corner tt_999C_0v90]
    ::chillvt::write_text [file join $build tables tt_125C_0v90 $cell.tcl] [dict replace $text corner tt_125C_0v90]
    ::chillvt::set_option build $build
    set hot [::chillvt::read_text [::chillvt::write_liberty tt_999C_0v90 [list $cell] [file join $build lib hot.lib] -run test]]
    set edge [::chillvt::read_text [::chillvt::write_liberty tt_125C_0v90 [list $cell] [file join $build lib edge.lib] -run test]]
    list [lrange [split $hot \n] 1 5] [lrange [split $edge \n] 1 4]
} -result {{{ * Generated by chillvt write_liberty, do not edit.} { * Corner tt_999C_0v90: process tt, 0.9 V, 999 C.} { * Extrapolated: 999 C lies outside the -40 to 125 C of the device sweeps and the kit's corners.} { * Tables from test.} { * Every input is driven by the corner's ramp edge, written as normalized_driver_waveform.}} {{ * Generated by chillvt write_liberty, do not edit.} { * Corner tt_125C_0v90: process tt, 0.9 V, 125 C.} { * Tables from test.} { * Every input is driven by the corner's ramp edge, written as normalized_driver_waveform.}}}

test writer-waveform {the library carries the corner's edge as its waveforms, and the input pin names both} -body {
    set pin [::chillvt::liberty::group [::chillvt::liberty::group $library cell $cell] pin A]
    list [expr {[::chillvt::edge::difference [::chillvt::edge::from_library $library $corner] [::chillvt::edge::read $corner]] < 1e-9}] \
        [::chillvt::liberty::attribute $pin driver_waveform_rise] [::chillvt::liberty::attribute $pin driver_waveform_fall]
} -result {1 input_edge_rise input_edge_fall}

cleanupTests
