source [file join [file dirname [info script]] setup.tcl]

proc signoff_case {name} {
    global cases
    return [::chillvt::report::read_signoff [file join $cases signoff $name.json]]
}

proc summary {worst} {
    list [dict get $worst name] [format %.3f [dict get $worst share]] [format %.2f [dict get $worst error_ps]] \
        [dict get $worst ngspice_ps] [dict get $worst items]
}

# 3 ps on 100 ps is 0.6 of its 5 ps bound, and 1 ps on 19 ps is 0.5 of the 2 ps floor
test report-worst {the worst item is the largest share of the bound over every ngspice figure} -body {
    summary [::chillvt::report::worst_arc [signoff_case two_items]]
} -result {cell/delay/first 0.600 3.00 100.0 2}

test report-worst-reversed {the same worst with the items in the other order} -body {
    summary [::chillvt::report::worst_arc [signoff_case two_items_reversed]]
} -result {cell/delay/first 0.600 3.00 100.0 2}

test report-worst-negative {a negative delay near zero is judged against the 2 ps floor} -body {
    summary [::chillvt::report::worst_arc [signoff_case negative_delay]]
} -result {cell/delay/between 0.780 1.56 -1.56 2}

test report-median {the kit median of the corner} -body {
    ::chillvt::report::reference_median [signoff_case two_items] tt_025C_1v80
} -result 14.5

test report-median-other-corner {a corner signoff did not judge fails} -body {
    error_of {::chillvt::report::reference_median [signoff_case two_items] tt_025C_0v74}
} -result {{CHILLVT REPORT GARBLED} {the signoff report has no figure kit_median_error_tt_025C_0v74_plain_pct}}

test report-reference-note {a corner with a median has no note, one that signoff did not compare gives its note, and one with neither fails} -body {
    set report [signoff_case uncompared]
    list [::chillvt::report::reference_note $report tt_025C_1v80] [::chillvt::report::reference_note $report tt_025C_0v61] \
        [error_of {::chillvt::report::reference_note $report tt_025C_0v92}]
} -result {{} {corner tt_025C_0v61 was not compared: the kit ships none of its cells at tt, 0.61 V, 25 C} {{CHILLVT REPORT GARBLED} {the signoff report has neither a median figure nor a note for tt_025C_0v92}}}

test report-temperature {corners at both ends of -40 to 125 C are within it, one a degree past either end is named} -body {
    list [lindex [::chillvt::report::temperature_lines {tt_025C_1v80 tt_025C_0v61}] 1] \
        [lindex [::chillvt::report::temperature_lines {tt_n40C_1v80 tt_125C_0v76}] 1] \
        [lindex [::chillvt::report::temperature_lines {tt_n41C_1v80 tt_025C_0v76 tt_126C_0v76}] 1]
} -result {{Every corner lies at 25 C, within the -40 to 125 C of the device sweeps and the kit's corners, so no point is extrapolated in temperature.} {Every corner lies at -40 and 125 C, within the -40 to 125 C of the device sweeps and the kit's corners, so no point is extrapolated in temperature.} {tt_n41C_1v80 (-41 C), tt_126C_0v76 (126 C) lie outside the -40 to 125 C of the device sweeps and the kit's corners, so their points are extrapolated in temperature.}}

test report-fanout-record {a missing fanout record, or one without a corner's delay, fails} -body {
    set path [file join /tmp chillvt_report_fanout_[pid].tcl]
    ::chillvt::write_text $path "transitions {tt_025C_1v80 {rise 0.05 fall 0.04}} loads {tt_025C_1v80 {rise 0.004 fall 0.004}} cells {sky130_fd_sc_hd__inv_1 {tt_025C_1v80 {delay 0.1 ratio 1.0}}} check {pass 1}\n"
    set result [list [lindex [error_of {::chillvt::report::fanout_section /tmp/chillvt_absent.tcl {tt_025C_1v80} {sky130_fd_sc_hd__inv_1} /tmp/plot.png}] 0] \
        [error_of {::chillvt::report::fanout_section $path {tt_025C_1v80 tt_025C_0v61} {sky130_fd_sc_hd__inv_1} /tmp/plot.png}] \
        [error_of {::chillvt::report::fanout_section $path {tt_025C_1v80} {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1} /tmp/plot.png}]]
    file delete $path
    set result
} -match glob -result {{CHILLVT REPORT MISSING} {{CHILLVT REPORT GARBLED} {* has no transitions at tt_025C_0v61}} {{CHILLVT REPORT GARBLED} {* has no delay of sky130_fd_sc_hd__buf_1 at tt_025C_1v80}}}

test report-garbled-number {an ngspice figure that is not a number fails} -body {
    error_of {::chillvt::report::worst_arc [signoff_case garbled_number]}
} -result {{CHILLVT REPORT GARBLED} {arcs item cell/delay/first: ngspice figure '1O0.0' is not a number}}

test report-no-sections {a report without arcs or reference fails} -body {
    list [error_of {::chillvt::report::worst_arc [signoff_case no_sections]}] \
        [lindex [error_of {::chillvt::report::reference_median [signoff_case no_sections] tt_025C_1v80}] 0]
} -result {{{CHILLVT REPORT GARBLED} {the signoff report has no arcs items}} {CHILLVT REPORT GARBLED}}

test report-truncated {a cut-off report fails} -body {
    lindex [error_of {signoff_case truncated}] 0
} -result {CHILLVT REPORT GARBLED}

test report-missing {a missing report fails} -body {
    lindex [error_of {signoff_case absent}] 0
} -result {CHILLVT REPORT MISSING}

test report-arc-value {a written delay at a point off the grid, by the arc's related pin} -body {
    set library [::chillvt::liberty::read [file join $cases liberty lookup.lib]]
    list [format %.5f [::chillvt::report::arc_value $library one Y A cell_rise 0.25 0.0025]] \
        [error_of {::chillvt::report::arc_value $library one Y B cell_rise 0.25 0.0025}]
} -result {3.10625 {{CHILLVT REPORT INPUT} {one has no timing group from B to Y}}}

test report-table-point-cpu {the CPU per table point of each corner of an earlier report, and a missing or garbled one fails} -body {
    set text "| figure | tt_025C_1v80 | tt_025C_0v76 |\n|---|---|---|\n| CPU per table | 19.7 s | 30.1 s |\n| CPU per table point | 0.24 s | 0.19 s |\n"
    list [::chillvt::report::table_point_cpu $text] \
        [::chillvt::report::table_point_cpu "| figure | tt_025C_1v80 |\n| CPU per table point | 0.40 s |\n"] \
        [error_of {::chillvt::report::table_point_cpu "| figure | tt_025C_1v80 |\n| CPU per table | 19.7 s |\n"}] \
        [error_of {::chillvt::report::table_point_cpu "| figure | tt_025C_1v80 |\n| CPU per table point | fast |\n"}] \
        [lindex [error_of {::chillvt::report::table_point_cpu "| figure | tt_025C_1v80 |\n| CPU per table point | 0.24 s | 0.19 s |\n"}] 0] \
        [lindex [error_of {::chillvt::report::table_point_cpu "| CPU per table point | 0.40 s |\n"}] 0]
} -result {{tt_025C_1v80 0.24 tt_025C_0v76 0.19} {tt_025C_1v80 0.40} {{CHILLVT REPORT GARBLED} {the report gives no CPU per table point}} {{CHILLVT REPORT GARBLED} {the CPU per table point at tt_025C_1v80 is "fast"}} {CHILLVT REPORT GARBLED} {CHILLVT REPORT GARBLED}}

test report-whole-run {the CPU, wall time and runs at once of an earlier report's whole run, and a missing or garbled line fails} -body {
    set line "The whole run took 37329.4 CPU s of ngspice and 6232 s of wall time, with 7 ngspice runs at once on 8 processors."
    list [::chillvt::report::whole_run "## Cost\n\n$line\n"] \
        [error_of {::chillvt::report::whole_run "## Cost\n"}] \
        [error_of {::chillvt::report::whole_run [string map {37329.4 many} $line]}] \
        [error_of {::chillvt::report::whole_run [string map {"6232 s" "0 s"} $line]}]
} -result {{cpu 37329.4 wall 6232 jobs 7} {{CHILLVT REPORT GARBLED} {the report gives no CPU and wall time of the whole run}} {{CHILLVT REPORT GARBLED} {the whole run's CPU is "many"}} {{CHILLVT REPORT GARBLED} {the whole run's wall time is "0"}}}

test report-worst-corner {the worst item of each corner, and a corner with no item fails} -body {
    set report [signoff_case two_corners]
    list [summary [::chillvt::report::worst_arc $report */tt_025C_1v80/*]] [summary [::chillvt::report::worst_arc $report */tt_025C_0v76/*]] \
        [summary [::chillvt::report::worst_arc $report]] [error_of {::chillvt::report::worst_arc $report */tt_025C_0v61/*}]
} -result {{cell/tt_025C_1v80/delay/A-Y/fall/grid 0.400 2.00 100.0 1} {cell/tt_025C_0v76/delay/A-Y/fall/grid 0.600 300.00 10000.0 1} {cell/tt_025C_0v76/delay/A-Y/fall/grid 0.600 300.00 10000.0 2} {{CHILLVT REPORT GARBLED} {the signoff report has no delay or slew item named */tt_025C_0v61/*}}}

test report-reference-by-cell {the median error of each cell, odd and even counts, entries in either order} -body {
    set text "cell,arc,timing_type,table,index,own_ps,kit_ps\none,A-Y,combinational,cell_rise,0 0,110,100\none,A-Y,combinational,cell_rise,0 1,95,100\none,A-Y,combinational,cell_rise,0 2,130,100\ntwo,A-Y,combinational,cell_rise,0 0,90,100\ntwo,A-Y,combinational,cell_rise,0 1,102,100\n"
    set lines [split [string trim $text] \n]
    set reversed [join [concat [lrange $lines 0 0] [lreverse [lrange $lines 1 end]]] \n]
    set results {}
    foreach case [list $text $reversed] {
        set figures [::chillvt::report::reference_by_cell $case]
        lappend results [format "%.1f %d %.1f %d" [dict get $figures one median] [dict get $figures one entries] \
            [dict get $figures two median] [dict get $figures two entries]]
    }
    set results
} -result {{10.0 3 6.0 2} {10.0 3 6.0 2}}

test report-reference-garbled {a wrong header, a short line, a word for a figure or no entry fails} -body {
    set header "cell,arc,timing_type,table,index,own_ps,kit_ps"
    lmap text [list "cell,arc\n" "$header\none,A-Y,combinational,cell_rise,0 0,110\n" \
        "$header\none,A-Y,combinational,cell_rise,0 0,fast,100\n" "$header\n"] {
        lindex [error_of {::chillvt::report::reference_by_cell $text}] 1
    }
} -match glob -result {{the reference CSV has the header "cell,arc"} {unparsed reference line*} {unparsed reference line*} {the reference CSV has no entry}}

test report-difference {the figures between two readings, key by key} -body {
    ::chillvt::report::difference {decks 3 cpu 10.5} {decks 7 cpu 12.0}
} -result {decks 4 cpu 1.5}

test report-worst-states {a table is set against the slowest side state, whichever order signoff lists them in} -body {
    set items {}
    foreach figures {{53.87 137.37} {137.37 53.87}} {
        set report [dict create checks [dict create arcs [dict create items [list \
            [dict create name cell/tt_025C_1v80/delay/C1-Y/rise table_ps 137.38 ngspice_ps $figures]]]]]
        lappend items [summary [::chillvt::report::worst_arc $report]]
    }
    set items
} -result {{cell/tt_025C_1v80/delay/C1-Y/rise 0.001 0.01 137.37 1} {cell/tt_025C_1v80/delay/C1-Y/rise 0.001 0.01 137.37 1}}

test report-difference-cells {the figures of each cell between two readings, a cell new in the second counting from zero} -body {
    ::chillvt::report::difference {decks 3 cells {inv_1 {decks 2 cpu 1.5}}} \
        {decks 7 cells {inv_1 {decks 5 cpu 2.0} ebufn_2 {decks 4 cpu 3.0}}}
} -result {decks 4 cells {inv_1 {decks 3 cpu 0.5} ebufn_2 {decks 4 cpu 3.0}}}

test report-cell-cost {the cost of each cell, and a record that lacks a cell or its table points fails} -body {
    set figures {decks 4 cpu 10.0 table_points 20 table_cpu 5.0}
    set run [dict create corners tt_025C_1v80 cells {sky130_fd_sc_hd__inv_1} \
        by_corner [dict create tt_025C_1v80 [dict create cells [dict create inv_1 $figures]]]]
    set lines [::chillvt::report::cell_cost_lines $run]
    set results [list [lindex $lines end]]
    dict set run cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1}
    lappend results [lindex [error_of {::chillvt::report::cell_cost_lines $run}] 1]
    dict set run cells {sky130_fd_sc_hd__inv_1}
    dict set run by_corner tt_025C_1v80 cells inv_1 table_points 0
    lappend results [lindex [error_of {::chillvt::report::cell_cost_lines $run}] 1]
} -result {{| inv_1 | 4 | 20 | 0.25 | 10.0 |} {the run record has no cost of buf_1 at tt_025C_1v80} {the run record gives inv_1 no table point at tt_025C_1v80}}

test report-folder-cell {the cell of a run folder, and other for a folder outside the runs} -body {
    list [::chillvt::char::folder_cell build/runs/tt_025C_1v80/ebufn_2/Z_A_positive_unate_TE_B0/refine1] \
        [::chillvt::char::folder_cell other/runs/tt_025C_0v76/inv_1/pins] [::chillvt::char::folder_cell build/review/held] \
        [::chillvt::char::folder_cell build/runs/tt_025C_1v80]
} -result {ebufn_2 inv_1 other other}

test report-read-run {a run record lacking a figure of a corner, a missing one or a garbled one fails} -body {
    set dir [file join /tmp chillvt_run_[pid]]
    file mkdir $dir
    set figures {decks 1 points 1 retries 0 step_reruns 0 cpu 1.0 wall 1.0 elapsed 1.0 tables 1 table_decks 1 table_points 1 table_cpu 1.0 model_loads 1 cells {} left_out {}}
    set run [dict merge $figures [dict create revision r run lib-1 started s jobs 1 processors 1 command c cells x \
        corners {tt_025C_1v80 tt_025C_0v76} by_corner [dict create tt_025C_1v80 $figures tt_025C_0v76 [dict remove $figures retries]]]]
    ::chillvt::write_text [file join $dir short.tcl] $run
    ::chillvt::write_text [file join $dir broken.tcl] "\{ unclosed"
    set results [list [lindex [error_of {::chillvt::report::read_run [file join $dir short.tcl] "bin/chillvt ci"}] 1] \
        [lindex [error_of {::chillvt::report::read_run [file join $dir absent.tcl] "bin/chillvt ci"}] 1] \
        [lindex [error_of {::chillvt::report::read_run [file join $dir broken.tcl] "bin/chillvt ci"}] 1]]
    dict set run by_corner tt_025C_0v76 $figures
    ::chillvt::write_text [file join $dir full.tcl] $run
    lappend results [dict get [::chillvt::report::read_run [file join $dir full.tcl] "bin/chillvt ci"] command]
    file delete -force $dir
    set results
} -match glob -result {{*short.tcl has no retries at tt_025C_0v76} {no run record *absent.tcl: run bin/chillvt ci first} {*broken.tcl is not a run record} c}

test report-run-extrapolated {the run table names the run, and a corner outside -40 to 125 C is written as extrapolated} -body {
    set run [dict create command c revision r run lib-1 started s cells sky130_fd_sc_hd__inv_1 jobs 2 processors 2 \
        corners {tt_025C_1v80 tt_126C_0v76}]
    lrange [::chillvt::report::run_lines $run] 9 end
} -result {{| run identifier | lib-1 |} {| ngspice runs at once | 2, on 2 processors |} {} {tt_126C_0v76: Extrapolated: 126 C lies outside the -40 to 125 C of the device sweeps and the kit's corners.} {}}

test report-three-state {each timing group's worst row, whichever order the rows come in, and a garbled record fails} -body {
    set dir [file join /tmp chillvt_three_state_[pid]]
    file mkdir $dir
    set small {{ebufn_2 A to Z combinational} o1 0.1 0.005 cell_rise 0.100 0.101 -0.001 0.20 1}
    set large {{ebufn_2 A to Z combinational} o2 0.2 0.008 cell_fall 0.200 0.190 0.010 1.05 0}
    set results {}
    foreach rows [list [list $small $large] [list $large $small]] {
        ::chillvt::write_text [file join $dir record.tcl] [list path x rows $rows]
        lappend results [lindex [::chillvt::report::three_state_lines [file join $dir record.tcl] tt_025C_1v80] end]
    }
    ::chillvt::write_text [file join $dir short.tcl] [list path x rows [list [lrange $small 0 8]]]
    ::chillvt::write_text [file join $dir empty.tcl] [list path x rows {}]
    lappend results [lindex [error_of {::chillvt::report::three_state_lines [file join $dir short.tcl] tt_025C_1v80}] 1] \
        [lindex [error_of {::chillvt::report::three_state_lines [file join $dir empty.tcl] tt_025C_1v80}] 1] \
        [lindex [error_of {::chillvt::report::three_state_lines [file join $dir absent.tcl] tt_025C_1v80}] 0]
    file delete -force $dir
    set results
} -match glob -result {{| tt_025C_1v80 | ebufn_2 A to Z combinational | 2 | cell_fall | 0.2, 0.008 | 0.2 | 0.19 | 1.05 |} {| tt_025C_1v80 | ebufn_2 A to Z combinational | 2 | cell_fall | 0.2, 0.008 | 0.2 | 0.19 | 1.05 |} {*has a row of 9 fields} {*holds no rows} {CHILLVT REPORT MISSING}}

test report-disable-hold {a capacitor hold record gives one row a state, and a garbled, empty or missing record fails} -body {
    set dir [file join /tmp chillvt_disable_hold_[pid]]
    file mkdir $dir
    set row {{ebufn_2 TE_B to Z three_state_disable} A1 cell_fall 0.4399 1.6544 1.6649 0.13 9.31 1}
    ::chillvt::write_text [file join $dir record.tcl] [list path x rows [list $row]]
    ::chillvt::write_text [file join $dir short.tcl] [list path x rows [list [lrange $row 0 7]]]
    ::chillvt::write_text [file join $dir empty.tcl] [list path x rows {}]
    set results [::chillvt::report::disable_hold_lines [file join $dir record.tcl] tt_025C_0v76]
    lappend results [lindex [error_of {::chillvt::report::disable_hold_lines [file join $dir short.tcl] tt_025C_0v76}] 1] \
        [lindex [error_of {::chillvt::report::disable_hold_lines [file join $dir empty.tcl] tt_025C_0v76}] 1] \
        [lindex [error_of {::chillvt::report::disable_hold_lines [file join $dir absent.tcl] tt_025C_0v76}] 0]
    file delete -force $dir
    set results
} -match glob -result {{| tt_025C_0v76 | cell_fall | A1 | 0.4399 | 1.6544 | 1.6649 | 0.13 | 9.31 |} {*has a row of 8 fields} {*holds no rows} {CHILLVT REPORT MISSING}}

test report-worst-tool {an item that stands as a 'tool:' row is counted apart and is not the worst, in either order} -body {
    set tool [dict create name cell/delay/tool table_ps 100.0 ngspice_ps {130.0} pending "tool: another load"]
    set other [dict create name cell/delay/other table_ps 100.0 ngspice_ps {101.0} pending "a row of another kind"]
    set judged [dict create name cell/delay/judged table_ps 100.0 ngspice_ps {102.0}]
    lmap items [list [list $tool $other $judged] [list $judged $other $tool]] {
        set worst [::chillvt::report::worst_arc [dict create checks [dict create arcs [dict create items $items]]]]
        list [dict get $worst name] [dict get $worst items] [dict get $worst tool_items]
    }
} -result {{cell/delay/judged 2 1} {cell/delay/judged 2 1}}

test report-path {a path row gives OpenSTA's difference from ngspice with its sign, the worst by name in either order, and a row without a figure fails} -body {
    set dir [file join /tmp chillvt_path_report_[pid]]
    file mkdir $dir
    set row {corner tt_025C_1v80 path chain spef 0 run rise_fall sta 0.19 spice 0.2 difference -0.05 bound 0.10 pass 1 stages {a b c}}
    set other [dict replace $row path other run fall_rise difference 0.06 sta 0.212]
    ::chillvt::write_text [file join $dir good.tcl] [list path x untimed {} rows [list $row $other]]
    ::chillvt::write_text [file join $dir reverse.tcl] [list path x untimed {inv_1/A-Y/negative_unate} rows [list $other $row]]
    ::chillvt::write_text [file join $dir short.tcl] [list path x untimed {} rows [list [dict remove $row spice]]]
    ::chillvt::write_text [file join $dir empty.tcl] [list path x untimed {} rows {}]
    set results [list [::chillvt::report::path_lines [file join $dir good.tcl]] \
        [lrange [::chillvt::report::path_lines [file join $dir reverse.tcl]] 2 end] \
        [lindex [error_of {::chillvt::report::path_lines [file join $dir short.tcl]}] 1] \
        [lindex [error_of {::chillvt::report::path_lines [file join $dir empty.tcl]}] 0] \
        [lindex [error_of {::chillvt::report::path_lines [file join $dir absent.tcl]}] 0]]
    file delete -force $dir
    set results
} -match glob -result {{{| tt_025C_1v80 | chain | rise to fall | 3 | 0.19 | 0.2 | -5.00% |} {| tt_025C_1v80 | other | fall to rise | 3 | 0.212 | 0.2 | +6.00% |} {| tt_025C_1v80 | worst: other | fall to rise | | | | +6.00% |}} {{| tt_025C_1v80 | worst: other | fall to rise | | | | +6.00% |} {| tt_025C_1v80 | no path through inv_1/A-Y/negative_unate | | | | | |}} {*has a row without spice} {CHILLVT REPORT GARBLED} {CHILLVT REPORT MISSING}}

test report-synth {a check_synth row gives the cells, the critical path and the timed path against ngspice, and a record without its ngspice row fails} -body {
    set dir [file join /tmp chillvt_synth_report_[pid]]
    file mkdir $dir
    set record {cells {inv_1 15 nand2_1 27} path {arrival 1.169} rank 3 spice {sta 1.09876 spice 1.08385 difference 0.01375}}
    ::chillvt::write_text [file join $dir good.tcl] $record
    ::chillvt::write_text [file join $dir failed.tcl] [dict replace $record spice {}]
    set results [list [::chillvt::report::synth_line tt_025C_1v80 [file join $dir good.tcl]] \
        [lindex [error_of {::chillvt::report::synth_line tt_025C_1v80 [file join $dir failed.tcl]}] 1] \
        [lindex [error_of {::chillvt::report::synth_line tt_025C_1v80 [file join $dir absent.tcl]}] 0]]
    file delete -force $dir
    set results
} -match glob -result {{| tt_025C_1v80 | 42 | 1.169 | 3 | 1.0988 | 1.0838 | +1.38% |} {*has no spice} {CHILLVT REPORT MISSING}}

test report-cases {a case row gives the table's difference from its fine-step run, and a row without a figure or an empty record fails} -body {
    set dir [file join /tmp chillvt_case_report_[pid]]
    file mkdir $dir
    set row {corner tt_025C_0v76 name {buf_1 A to X fall_transition at 388.2265 ns, 0.0514623 pF} figure 16.70 second 16.671 difference 0.00174 limit 0.005 pass 1}
    ::chillvt::write_text [file join $dir good.tcl] [list $row]
    ::chillvt::write_text [file join $dir short.tcl] [list [dict remove $row difference]]
    ::chillvt::write_text [file join $dir empty.tcl] ""
    set results [list [lindex [::chillvt::report::case_lines [file join $dir good.tcl]] 0] \
        [lindex [error_of {::chillvt::report::case_lines [file join $dir short.tcl]}] 1] \
        [lindex [error_of {::chillvt::report::case_lines [file join $dir empty.tcl]}] 1] \
        [lindex [error_of {::chillvt::report::case_lines [file join $dir absent.tcl]}] 0]]
    file delete -force $dir
    set results
} -match glob -result {{| tt_025C_0v76 | buf_1 A to X fall_transition at 388.2265 ns, 0.0514623 pF | 16.7 | 16.671 | +0.174% | 0.5% |} {*has a row without difference} {*holds no rows} {CHILLVT REPORT MISSING}}

test report-before {-before takes the revision after it from anywhere in the arguments, and fails without one} -body {
    list [::chillvt::report::before_option {out.md -before abc123}] [::chillvt::report::before_option {-before abc123 out.md}] \
        [::chillvt::report::before_option {out.md}] [error_of {::chillvt::report::before_option {out.md -before}}]
} -result {{abc123 out.md} {abc123 out.md} {{} out.md} {{CHILLVT USAGE} {-before needs a source revision}}}

cleanupTests
