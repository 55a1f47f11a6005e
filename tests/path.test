source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_path_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work
::chillvt::set_option jobs 2
set corner [::chillvt::corner tt_025C_1v80]
set folder [file join $cases paths]

# A made-up library whose tables hold one value over their grid, so each
# path's delay is the sum of its stages' values.
proc constant_group {related sense type rise fall} {
    return "timing () {
                related_pin : \"$related\";
                timing_sense : $sense;
                timing_type : $type;
                cell_rise (grid) {
                    values (\"$rise, $rise\", \"$rise, $rise\", \"$rise, $rise\");
                }
                cell_fall (grid) {
                    values (\"$fall, $fall\", \"$fall, $fall\", \"$fall, $fall\");
                }
                rise_transition (grid) {
                    values (\"0.09, 0.09\", \"0.09, 0.09\", \"0.09, 0.09\");
                }
                fall_transition (grid) {
                    values (\"0.06, 0.06\", \"0.06, 0.06\", \"0.06, 0.06\");
                }
            }"
}
set library_path [file join $work path_case.lib]
::chillvt::write_text $library_path "library (path_case) {
    delay_model : table_lookup;
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    current_unit : \"1mA\";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    nom_voltage : 1.8;
    lu_table_template (grid) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 (\"0.1, 0.3, 0.9\");
        index_2 (\"0.001, 0.1\");
    }
    cell (sky130_fd_sc_hd__inv_1) {
        pin (A) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Y) {
            direction : output;
            function : \"(!A)\";
            [constant_group A negative_unate combinational 0.17 0.07]
        }
    }
    cell (sky130_fd_sc_hd__nand2_1) {
        pin (A) {
            direction : input;
            capacitance : 0.0023;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0024;
        }
        pin (Y) {
            direction : output;
            function : \"(!A) | (!B)\";
            [constant_group A negative_unate combinational 0.23 0.19]
            [constant_group B negative_unate combinational 0.23 0.19]
        }
    }
    cell (sky130_fd_sc_hd__ebufn_2) {
        pin (A) {
            direction : input;
            capacitance : 0.0013;
        }
        pin (TE_B) {
            direction : input;
            capacitance : 0.0032;
        }
        pin (Z) {
            direction : output;
            function : \"A\";
            three_state : \"TE_B\";
            capacitance : 0.003;
            [constant_group A positive_unate combinational 0.11 0.13]
            [constant_group TE_B negative_unate three_state_enable 0.31 0.29]
            [constant_group TE_B positive_unate three_state_disable 0.05 0.04]
        }
    }
}
"
set library [::chillvt::liberty::read $library_path]

# The side states beside the made-up library. nand2_1 A to Y is given two
# made-up states, B high and a second one, so the choice between them shows.
set grid {index1 {0.1 0.3 0.9} index2 {0.001 0.1}}
set zeros {{0 0} {0 0} {0 0}}
set states_text [list corner tt_025C_1v80 cells [list \
    sky130_fd_sc_hd__inv_1 [list [dict merge [dict create related A output Y type combinational sense negative_unate \
        states {{}} worst [dict create cell_rise $zeros cell_fall $zeros]] $grid]] \
    sky130_fd_sc_hd__nand2_1 [list \
        [dict merge [dict create related A output Y type combinational sense negative_unate \
            states {{B 1} {B 1 C 0}} worst [dict create cell_rise {{0 1} {1 0} {0 0}} cell_fall $zeros]] $grid] \
        [dict merge [dict create related B output Y type combinational sense negative_unate \
            states {{A 1}} worst [dict create cell_rise $zeros cell_fall $zeros]] $grid]] \
    sky130_fd_sc_hd__ebufn_2 [list \
        [dict merge [dict create related A output Z type combinational sense positive_unate \
            states {{TE_B 0}} worst [dict create cell_rise $zeros cell_fall $zeros]] $grid] \
        [dict merge [dict create related TE_B output Z type three_state_enable sense negative_unate \
            states {{A 0} {A 1}} worst [dict create cell_rise {{1 1} {1 1} {1 1}} cell_fall $zeros]] $grid]]]]
::chillvt::write_text [file rootname $library_path].states.tcl "# made up for tests/path.test\n$states_text\n"
set states [::chillvt::path::read_states $library_path tt_025C_1v80]

set paths [::chillvt::path::list_paths [file join $folder paths.tcl]]
lassign [::chillvt::path::applicable $library $paths $folder] applied untimed
set chain [lindex $applied 0]
set enable [lindex $applied 1]

proc run_named {stages name} {
    foreach run [::chillvt::path::runs $stages] {
        if {[dict get $run name] eq $name} {
            return $run
        }
    }
}

# OpenSTA on the made-up library, both paths, each run with B or A high
proc sta_report {path levels} {
    set runs [lmap run [::chillvt::path::runs [dict get $path stages]] {dict merge $run [dict create levels $levels]}]
    set all [dict create]
    foreach run $runs {
        dict set all [dict get $run name] $levels
    }
    set lines [::chillvt::path::sta_lines $::library_path [dict get $path file] [dict get $path name] [dict get $path stages] 0.2 0.01 $runs $all ""]
    return [list $runs [::chillvt::sta::run_script [::chillvt::build tests sta_[dict get $path name]] $lines] $lines]
}
lassign [sta_report $chain {u2_a 1}] chain_runs chain_report chain_lines
lassign [sta_report $enable {u1_a 1}] enable_runs enable_report

test path-limit {10.01% apart fails and 9.99% passes, with OpenSTA above and below ngspice} -body {
    lmap pair {{1.1001 1} {1.0999 1} {0.8999 1} {0.9001 1}} {
        dict get [::chillvt::path::compare rise {*}$pair 0.10] pass
    }
} -result {0 1 0 1}

test path-compare-input {a missing, zero or negative ngspice delay, or a missing OpenSTA delay, fails} -body {
    list [lindex [error_of {::chillvt::path::compare rise 1.0 "" 0.1}] 0] \
        [lindex [error_of {::chillvt::path::compare rise 1.0 0 0.1}] 0] \
        [lindex [error_of {::chillvt::path::compare rise 1.0 -0.5 0.1}] 0] \
        [lindex [error_of {::chillvt::path::compare rise "" 1.0 0.1}] 0]
} -result {{CHILLVT PATH FAILED} {CHILLVT PATH FAILED} {CHILLVT PATH FAILED} {CHILLVT PATH FAILED}}

test path-worst {the worst path is the one of largest difference in size, given in either order} -body {
    set first [dict create path a difference -0.04]
    set second [dict create path b difference 0.03]
    set third [dict create path c difference -0.07]
    list [dict get [::chillvt::path::worst [list $first $second]] path] \
        [dict get [::chillvt::path::worst [list $second $first]] path] \
        [dict get [::chillvt::path::worst [list $third $first $second]] path] \
        [dict get [::chillvt::path::worst [list $second $first $third]] path] \
        [lindex [error_of {::chillvt::path::worst {}}] 0]
} -result {a a c c {CHILLVT PATH INPUT}}

test path-list {the project's list names a netlist for every path, and a garbled list fails} -body {
    set project [::chillvt::path::list_paths]
    set bad [file join $work bad_paths.tcl]
    ::chillvt::write_text $bad "chain {{u1 A Y}}\n"
    set sense [file join $work sense_paths.tcl]
    ::chillvt::write_text $sense "chain {{u1 A Y non_unate}}\n"
    set open [file join $work open_paths.tcl]
    ::chillvt::write_text $open "chain \{\{u1 A Y negative_unate\}\n"
    list [llength [lmap name [dict keys $project] {expr {[file exists [::chillvt::root sta paths $name.v]] ? $name : [continue]}}]] \
        [dict size $project] [lindex [error_of {::chillvt::path::list_paths $bad}] 0] \
        [lindex [error_of {::chillvt::path::list_paths $sense}] 0] [lindex [error_of {::chillvt::path::list_paths $open}] 0]
} -result {17 17 {CHILLVT PATH LIST} {CHILLVT PATH LIST} {CHILLVT PATH LIST}}

test path-netlist {a netlist is read whole, and a garbled statement, an undeclared net or a missing end fails} -body {
    set netlist [::chillvt::path::read_netlist [file join $folder chain.v]]
    set text [::chillvt::read_text [file join $folder chain.v]]
    set cases {}
    foreach {from to} {{.B(n1)} {.B n1} {.B(n1)} {.B(n9)} endmodule {} {wire n1;} {wire n1 n3;}} {
        set file [file join $work netlist_case.v]
        ::chillvt::write_text $file [string map [list $from $to] $text]
        lappend cases [lindex [error_of {::chillvt::path::read_netlist $file}] 0]
    }
    list [dict get $netlist module] [dict get $netlist inputs] [llength [dict get $netlist instances]] \
        [lindex [dict get $netlist instances] 1] $cases
} -result {chain {in u2_a} 4 {u2 sky130_fd_sc_hd__nand2_1 {A u2_a B n1 Y n2}} {{CHILLVT PATH NETLIST} {CHILLVT PATH NETLIST} {CHILLVT PATH NETLIST} {CHILLVT PATH NETLIST}}}

test path-bind {the stages run from in to out with their side ports and inv_1 loads, and a break in the rules fails} -body {
    set text [::chillvt::read_text [file join $folder chain.v]]
    set stages [dict get $paths chain]
    set results [list [lmap stage [dict get $chain stages] {
        list [dict get $stage instance] [dict get $stage net] [dict get $stage sides] [dict get $stage type]}]]
    foreach change {
        {{.A(u2_a)} {.A(in)}}
        {{.A(n2)} {.A(n1)}}
        {{inv_1 load} {nand2_1 load}}
        {{.A(out)} {.A(n2)}}
        {{.A(out)} {.A(u2_a)}}
        {{.Y(load_y)} {.Y(n1)}}
        {{chain(in, u2_a, out)} {chain(in, u2_a, spare, out)} {input u2_a;} "input u2_a;\n  input spare;"}
    } {
        set file [file join $work chain.v]
        ::chillvt::write_text $file [string map $change $text]
        lappend results [error_of {::chillvt::path::bind chain $stages [::chillvt::path::read_netlist $file] $library}]
    }
    set fanout [file join $work fanout.v]
    ::chillvt::write_text $fanout [string map [list endmodule "  wire extra_y;\n  sky130_fd_sc_hd__inv_1 extra (\n    .A(n1),\n    .Y(extra_y)\n  );\nendmodule"] $text]
    lappend results [llength [::chillvt::path::bind chain $stages [::chillvt::path::read_netlist $fanout] $library]]
    lappend results [lindex [error_of {::chillvt::path::bind enable {{u1 TE_B Z positive_unate} {u2 A Y negative_unate}} \
        [::chillvt::path::read_netlist [file join $folder enable.v]] $library}] 1]
    set late [file join $work late.v]
    ::chillvt::write_text $late {module late(in, u2_a, out);
  input in;
  input u2_a;
  output out;
  wire n1;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__ebufn_2 u2 (
    .A(u2_a),
    .TE_B(n1),
    .Z(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
}
    lappend results [lindex [error_of {::chillvt::path::bind late {{u1 A Y negative_unate} {u2 TE_B Z negative_unate}} \
        [::chillvt::path::read_netlist $late] $library}] 1]
} -match glob -result {{{u1 n1 {} combinational} {u2 n2 {A u2_a} combinational} {u3 out {} combinational}} {{CHILLVT PATH NETLIST} {*side input u2 A is on in*}} {{CHILLVT PATH NETLIST} {*u3 A is not on net n2}} {{CHILLVT PATH NETLIST} {*instance load is neither a stage nor an inv_1 load on a stage's net}} {{CHILLVT PATH NETLIST} {*out drives no inv_1 load}} {{CHILLVT PATH NETLIST} {*instance load is neither a stage nor an inv_1 load on a stage's net}} {{CHILLVT PATH NETLIST} {*the unused output net n1 has other pins on it}} {{CHILLVT PATH NETLIST} {*input ports spare drive no side input}} 3 {*is a three_state_disable arc, which moves no path} {*the enable stage u2 must be the first*}}

test path-runs {a chain runs with the input rising and falling, an enable path with its enabling edge and both output edges} -body {
    list [lmap run [::chillvt::path::runs [dict get $chain stages]] {list [dict get $run name] [dict get $run edges]}] \
        [lmap run [::chillvt::path::runs [dict get $enable stages]] {list [dict get $run name] [dict get $run input] [dict get $run edges]}]
} -result {{{rise_fall {fall rise fall}} {fall_rise {rise fall rise}}} {{fall_fall fall {rise fall}} {fall_rise fall {fall rise}}}}

test path-coverage {every timing group but a disable arc must lie on a path, and one list misses what the other times} -body {
    lassign [::chillvt::path::applicable $library [dict filter $paths key chain] $folder] only missing
    list $untimed [llength $only] $missing
} -result {{nand2_1/A-Y/negative_unate ebufn_2/A-Z/positive_unate} 1 {nand2_1/A-Y/negative_unate ebufn_2/A-Z/positive_unate ebufn_2/TE_B-Z/negative_unate}}

test path-state {the state worst at the nearest grid point on a log scale, off the grid in both axes and in the last interval} -body {
    set stage [dict create cell sky130_fd_sc_hd__nand2_1 related A output Y type combinational sense negative_unate sides {B u1_b}]
    lmap point {{0.25 0.05} {0.15 0.05} {0.12 0.002} {0.8 0.08} {0.95 0.0005}} {
        ::chillvt::path::worst_state $states $stage rise {*}$point
    }
} -result {{B 1} {B 1 C 0} {B 1} {B 1} {B 1}}

test path-state-missing {a missing record, another corner, a missing table or cell, a state out of range or without a side pin fails} -body {
    set stage [dict create cell sky130_fd_sc_hd__nand2_1 related A output Y type combinational sense negative_unate sides {B u1_b}]
    set other [file join $work other.lib]
    set garbled [file join $work garbled.lib]
    ::chillvt::write_text [file join $work garbled.states.tcl] "corner tt_025C_1v80 cells \{\n"
    set broken [dict create sky130_fd_sc_hd__nand2_1 [list [dict create related A output Y type combinational \
        sense negative_unate states {{B 1}} index1 {0.1 0.3 0.9} index2 {0.001 0.1} worst {cell_rise {{0 3} {0 0} {0 0}}}]]]
    list [lindex [error_of {::chillvt::path::read_states $other tt_025C_1v80}] 0] \
        [lindex [error_of {::chillvt::path::read_states $garbled tt_025C_1v80}] 0] \
        [lindex [error_of {::chillvt::path::read_states $library_path tt_025C_0v76}] 1] \
        [lindex [error_of {::chillvt::path::worst_state $broken $stage fall}] 1] \
        [lindex [error_of {::chillvt::path::worst_state $broken $stage rise 0.1 0.1}] 1] \
        [lindex [error_of {::chillvt::path::worst_state $states [dict replace $stage cell sky130_fd_sc_hd__inv_2] rise}] 1] \
        [lindex [error_of {::chillvt::path::worst_state $states [dict replace $stage sides {B u1_b D u1_d}] rise}] 1]
} -match glob -result {{CHILLVT PATH STATES} {CHILLVT PATH STATES} {*is of corner tt_025C_1v80, not tt_025C_0v76} {*has no cell_fall of*} {*gives no state at row 0, column 1} {*has no cell sky130_fd_sc_hd__inv_2} {*gives no level for D}}

test path-sta {OpenSTA sums the made-up stages of each run, with the case analysis set and unset around each report} -body {
    set report [::chillvt::path::parse_report $chain_report]
    set enables [::chillvt::path::parse_report $enable_report]
    list [lmap run $chain_runs {format %.6f [dict get [::chillvt::path::sta_run $report $run [dict get $chain stages] 0.2 0.01] delay]}] \
        [lmap run $enable_runs {format %.6f [dict get [::chillvt::path::sta_run $enables $run [dict get $enable stages] 0.2 0.01] delay]}] \
        [lsearch -all -inline -glob $chain_lines *case_analysis*]
} -result {{0.370000 0.530000} {0.380000 0.460000} {{set_case_analysis 1 [get_ports u2_a]} {unset_case_analysis [get_ports u2_a]} {set_case_analysis 1 [get_ports u2_a]} {unset_case_analysis [get_ports u2_a]}}}

test path-report-garbled {a garbled figure, a stray line, a warning, a wrong edge or point fails} -body {
    set run [lindex $chain_runs 0]
    lmap change [list {0.07000000 0.x7000000} "Path Type: max" "Warning: library" {v u1/Y} {v u3/Y}] \
        replacement [list {} "Path Type: max\nnot a report line" "Warning: something odd" {^ u1/Y} {v u9/Y}] {
        if {$change eq {0.07000000 0.x7000000}} {
            set text [regsub {0\.07000000} $chain_report 0.x7000000]
        } else {
            set text [string map [list $change $replacement] $chain_report]
        }
        if {$change eq "Warning: library"} {
            set text "Warning: something odd\n$chain_report"
        }
        lindex [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report $text] $run [dict get $chain stages] 0.2 0.01}] 0
    }
} -result {{CHILLVT STA REPORT} {CHILLVT STA REPORT} {CHILLVT STA REPORT} {CHILLVT STA REPORT} {CHILLVT STA REPORT}}

test path-report-missing {a missing section, point, arrival time or end fails} -body {
    set run [lindex $chain_runs 1]
    set second [string first "chillvt path fall_rise" $chain_report]
    list [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report [string range $chain_report 0 $second-1]] $run [dict get $chain stages] 0.2 0.01}] \
        [lindex [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report [regsub -all -line {^.*u2/Y.*$} $chain_report ""]] $run [dict get $chain stages] 0.2 0.01}] 1] \
        [lindex [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report [regsub -all -line {^.*data arrival time$} $chain_report ""]] $run [dict get $chain stages] 0.2 0.01}] 1] \
        [lindex [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report [string map {{chillvt end} {}} $chain_report]] $run [dict get $chain stages] 0.2 0.01}] 1] \
        [lindex [error_of {::chillvt::path::sta_run [::chillvt::path::parse_report $chain_report] $run [dict get $chain stages] 0.3 0.01}] 1]
} -match glob -result {{{CHILLVT STA REPORT} {the report ends before its last path}} {path fall_rise has 5 points, not 6} {path fall_rise has no data arrival time at the time of out} {the report ends before its last path} {path fall_rise: OpenSTA used transition 0.1999999*, not 0.3}}

test path-lookup {a stage whose OpenSTA delay is 0.11% off its table fails and 0.09% passes} -body {
    set run [lindex $chain_runs 0]
    set figures [lmap delay {0.07 0.23 0.07} {dict create transition 0.2 load 0.004 delay $delay slew 0.06}]
    set close [lreplace $figures 1 1 [dict replace [lindex $figures 1] delay [expr {0.23 * 1.0009}]]]
    set far [lreplace $figures 1 1 [dict replace [lindex $figures 1] delay [expr {0.23 * 1.0011}]]]
    lmap case [list $figures $close $far] {
        lmap row [::chillvt::path::lookup_rows $library [dict get $chain stages] $run [dict create stages $case]] {dict get $row pass}
    }
} -result {{1 1 1} {1 1 1} {1 0 1}}

# measures of a three-stage run at 1.8 V, made up, with the input crossing at 1 ns
set measured [dict create input_time 1e-9 at_0 1.1e-9 first_0 1.05e-9 second_0 1.15e-9 end_0 0.0 \
    at_1 1.3e-9 first_1 1.2e-9 second_1 1.4e-9 end_1 1.8 at_2 1.35e-9 first_2 1.3e-9 second_2 1.4e-9 end_2 0.0]

test path-spice-run {the path and stage delays come from the crossings of each net} -body {
    set result [::chillvt::path::spice_run $corner [dict get $chain stages] [lindex $chain_runs 0] values $measured]
    list [format %.4f [dict get $result delay]] [lmap delay [dict get $result stages] {format %.4f $delay}]
} -result {0.3500 {0.1000 0.2000 0.0500}}

test path-spice-failed {a net that does not switch or settle, a held net off its rail, or a negative delay fails} -body {
    set run [lindex $chain_runs 0]
    set stages [dict get $chain stages]
    set enable_run [lindex [::chillvt::path::runs [dict get $enable stages]] 0]
    set two [dict create input_time 1e-9 released 0.0 at_0 1.1e-9 end_0 1.8 at_1 1.2e-9 end_1 0.0]
    list [lindex [error_of {::chillvt::path::spice_run $corner $stages $run failed "at_1: out of interval"}] 1] \
        [::chillvt::path::spice_run $corner $stages $run values [dict replace $measured end_1 [expr {1.8 * 0.981}]]] \
        [lindex [error_of {::chillvt::path::spice_run $corner $stages $run values [dict replace $measured end_1 [expr {1.8 * 0.979}]]}] 1] \
        [lindex [error_of {::chillvt::path::spice_run $corner $stages $run values [dict replace $measured at_2 0.9e-9]}] 1] \
        [format %.4f [dict get [::chillvt::path::spice_run $corner [dict get $enable stages] $enable_run values [dict replace $two released 0.0179]] delay]] \
        [lindex [error_of {::chillvt::path::spice_run $corner [dict get $enable stages] $enable_run values [dict replace $two released 0.0181]}] 1]
} -match glob -result {{run rise_fall: at_1: out of interval} {delay 0.35* stages *} {run rise_fall: net n2 at 1.762 V, not settled at the end} {*path delay -0.1* ns is not positive} 0.2000 {run fall_fall: the held net was at 0.0181 V when the input started, not at its rail}}

test path-deck {the deck ties each side port to its run's level, holds an enable net, and starts each run from its DC state} -body {
    set runs [lmap run $enable_runs {dict merge $run [dict create levels [dict create u1_a [expr {[dict get $run name] eq "fall_fall"}]]]}]
    set deck [::chillvt::path::deck enable [dict get $enable netlist] [dict get $enable stages] $runs $corner 0.2 {{out 0.01} {n1 0.002}} 1e-9 {1e-12 1e-12}]
    list [regexp -line -inline {^xu1 .*$} $deck] [regexp -all -line -inline {^alterparam (?:level|vhold).*$} $deck] \
        [regexp -all {\nreset\n} $deck] [regexp -line -inline {^shold .*$} $deck] [regexp -all -line -inline {^c\d.*$} $deck] \
        [regexp -line -inline {^vu1_a .*$} $deck]
} -result {{{xu1 u1_a in VGND VNB VPB VPWR n1 sky130_fd_sc_hd__ebufn_2}} {{alterparam level_u1_a=1.8} {alterparam vhold=0} {alterparam level_u1_a=0.0} {alterparam vhold=1.8}} 2 {{shold n1 hold release 0 holding}} {{c0 out 0 1e-14} {c1 n1 0 2e-15}} {{vu1_a u1_a 0 {level_u1_a}}}}

test path-spef {a net's capacitance sits on its driver, each other pin hung by a milliohm, and a net of one pin fails} -body {
    set text [::chillvt::path::spef_text $library [dict get $chain netlist] {n1 0.002}]
    set one [error_of {::chillvt::path::spef_text $library [dict get $chain netlist] {load_y 0.002}}]
    list [string range $text [string first "*D_NET" $text] end] [lindex $one 0]
} -result {{*D_NET n1 0.002
*CONN
*I u1:Y O
*I u2:B I
*CAP
1 u1:Y 0.002
*RES
1 u1:Y u2:B 0.001
*END
} {CHILLVT PATH INPUT}}

test path-spice-netlist {a mapped netlist's buses become SPICE nodes, an open pin a node of its own, and a constant fails} -body {
    set parsed [dict create module top inputs {{a[0]} b} outputs {{y[1]}} assigns {{{y[1]} n.2}} \
        instances {{u1 sky130_fd_sc_hd__nand2_1 {A {a[0]} B b Y n.2}} {u2 sky130_fd_sc_hd__fa_2 {A b B b CIN b COUT {} SUM n3}}}]
    set netlist [::chillvt::path::spice_netlist $parsed]
    set tied [dict replace $parsed instances {{u1 sky130_fd_sc_hd__nand2_1 {A 1'b1 B b Y n2}}}]
    list [dict get $netlist inputs] [dict get $netlist outputs] [dict get $netlist assigns] [dict get $netlist instances] \
        [lindex [error_of {::chillvt::path::spice_netlist $tied}] 1]
} -result {{a_0 b} y_1 {{y_1 n_2}} {{u1 sky130_fd_sc_hd__nand2_1 {A a_0 B b Y n_2}} {u2 sky130_fd_sc_hd__fa_2 {A b B b CIN b COUT open_u2_COUT SUM n3}}} {u1 A is tied to a constant, which the bench does not drive}}

test path-sta-missing {a missing OpenSTA program fails} -body {
    set saved $::chillvt::sta::program
    set ::chillvt::sta::program no_such_sta_program
    set result [error_of {sta_report $chain {u2_a 1}}]
    set ::chillvt::sta::program $saved
    set result
} -match glob -result {{CHILLVT STA MISSING} *no_such_sta_program*}

test path-second-library {OpenSTA that reads the kit's library after the written one times the stages with the kit's tables, and the lookup check fails them} -body {
    set written [::chillvt::root libs chillvt_tt_025C_1v80.lib]
    set written_library [::chillvt::liberty::read $written]
    lassign [::chillvt::path::applicable $written_library [dict filter [::chillvt::path::list_paths] key nand_nor_b]] kit_paths
    set path [lindex $kit_paths 0]
    set run [dict merge [lindex [::chillvt::path::runs [dict get $path stages]] 0] [dict create levels {u1_a 1 u2_a 0 u2_c 0}]]
    set results {}
    foreach extra [list {} [::chillvt::kit::liberty_file tt_025C_1v80]] {
        set lines [::chillvt::path::sta_lines $written [dict get $path file] nand_nor_b [dict get $path stages] 0.282311 0.006 \
            [list $run] [dict create [dict get $run name] [dict get $run levels]] ""]
        if {$extra ne ""} {
            set lines [linsert $lines 1 "read_liberty $extra"]
        }
        set report [::chillvt::path::parse_report [::chillvt::sta::run_script [::chillvt::build tests path_second] $lines]]
        set sta [::chillvt::path::sta_run $report $run [dict get $path stages] 0.282311 0.006]
        lappend results [lmap row [::chillvt::path::lookup_rows $written_library [dict get $path stages] $run $sta] {dict get $row pass}]
    }
    set results
} -result {{1 1 1} {0 0 0}}

test path-kit {one path of the committed 1.8 V sample runs in OpenSTA and ngspice, with every stage switching} -body {
    set kit_library_path [::chillvt::root libs chillvt_tt_025C_1v80.lib]
    set kit_library [::chillvt::liberty::read $kit_library_path]
    lassign [::chillvt::path::applicable $kit_library [dict filter [::chillvt::path::list_paths] key nand_nor_b]] kit_paths
    lassign [::chillvt::path::point $kit_library] transition load
    set rows [::chillvt::path::check $kit_library_path $kit_library [::chillvt::path::read_states $kit_library_path tt_025C_1v80] \
        tt_025C_1v80 [lindex $kit_paths 0] $transition $load [::chillvt::build tests path_kit]]
    lmap row $rows {
        list [dict get $row run] [dict get $row lookup_pass] [llength [dict get $row stages]] \
            [expr {[lsearch -exact [lmap stage [dict get $row stages] {expr {[dict get $stage spice] > 0}}] 0] < 0}] \
            [dict get $row levels]
    }
} -result {{rise_fall 1 3 1 {u1_a 1 u2_a 0 u2_c 0}} {fall_rise 1 3 1 {u1_a 1 u2_a 0 u2_c 0}}}

file delete -force $work
cleanupTests
