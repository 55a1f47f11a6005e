source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_synth_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work
set here [file join $cases synth]
set library [file join $here cells.lib]
set cells [::chillvt::synth::library_cells [::chillvt::liberty::read $library]]

# The ABC pass of a Yosys 0.69 log of synth/small.v on libs/chillvt_tt_025C_1v80.lib, to the end of the script.
set log [::chillvt::read_text [file join $here yosys.txt]]
set notice {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}

# The first OpenSTA 3.1.0 run of critical_path on the same netlist at 0.282311 ns and 0.008225755556 pF,
# its slews cut to the input pins of the path.
set report [::chillvt::read_text [file join $here sta.txt]]

set tiny [::chillvt::read_text [file join $here tiny.v]]
set sdf [::chillvt::read_text [file join $here chain.sdf]]

proc netlist_cells {text} {
    ::chillvt::synth::check_netlist cells.lib $::cells [::chillvt::synth::parse_netlist $text]
}

proc write_case {name text} {
    set path [file join $::work $name]
    ::chillvt::write_text $path $text
    return $path
}

# A path of the chain in chain.sdf: u1 nand2_1 B to Y, whose cell_rise and
# cell_fall lie 5.6% apart, then u2 inv_1 A to Y, 0.17 and 0.07 ns.
set chain [dict create startpoint b endpoint y start_edge rise end_edge rise stages [list \
    [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 from B to Y from_edge rise to_edge fall \
        pin_slews {rise 0.2 fall 0.2} loads {rise 0.002 fall 0.002}] \
    [dict create instance u2 cell sky130_fd_sc_hd__inv_1 from A to Y from_edge fall to_edge rise \
        pin_slews {rise 0.04 fall 0.05} loads {rise 0.01 fall 0.0095}]]]

proc sdf_rows {text} {
    set rows [::chillvt::synth::sdf_check $::library [write_case chain.sdf $text] $::chain]
    lmap row $rows {
        list [dict get $row instance] [dict get $row edge] [format %.6f [dict get $row sdf]] \
            [format %.6f [dict get $row liberty]] [format %.5f [dict get $row difference]] [dict get $row pass]
    }
}

# a path of tiny.v from b rising through u1, u2 and u3 to y, u2's output edge given
proc tiny_path {edge} {
    set back [expr {$edge eq "rise" ? "fall" : "rise"}]
    dict create startpoint b endpoint y start_edge rise end_edge $back stages [list \
        [dict create instance u1 cell sky130_fd_sc_hd__nand2_1 from B to Y from_edge rise to_edge fall] \
        [dict create instance u2 cell sky130_fd_sc_hd__xnor2_1 from A to Y from_edge fall to_edge $edge] \
        [dict create instance u3 cell sky130_fd_sc_hd__nand2_1 from A to Y from_edge $edge to_edge $back]]
}

# Paths of choice.v, where n2 is b, so that a reaches y through no levels.
# b rising passes u1 and u2 with a = 0 and u3 with c = 1, and c rising
# passes u3 with b = 1.
set stage_u1 [dict create instance u1 cell sky130_fd_sc_hd__xnor2_1 to Y]
set stage_u2 [dict create instance u2 cell sky130_fd_sc_hd__xnor2_1 from A to Y]
set stage_u3 [dict create instance u3 cell sky130_fd_sc_hd__nand2_1 to Y]
proc false_path {edge} {
    set back [expr {$edge eq "rise" ? "fall" : "rise"}]
    dict create startpoint a endpoint y start_edge $edge end_edge $back stages [list \
        [dict replace $::stage_u1 from A from_edge $edge to_edge $back] \
        [dict replace $::stage_u2 from_edge $back to_edge $edge] \
        [dict replace $::stage_u3 from A from_edge $edge to_edge $back]]
}
set from_b [dict create startpoint b endpoint y start_edge rise end_edge fall stages [list \
    [dict replace $stage_u1 from B from_edge rise to_edge fall] \
    [dict replace $stage_u2 from_edge fall to_edge rise] \
    [dict replace $stage_u3 from A from_edge rise to_edge fall]]]
set from_c [dict create startpoint c endpoint y start_edge rise end_edge fall stages [list \
    [dict replace $stage_u3 from B from_edge rise to_edge fall]]]

# the paths given with arrivals of 0.9, 0.8 ns and on, slowest first
proc ranked {args} {
    set rank 0
    lmap path $args {
        dict replace $path arrival [format %.2f [expr {1.0 - 0.1 * [incr rank]}]]
    }
}

proc choose {paths} {
    set choice [::chillvt::synth::first_sensitized $::library [file join $::here choice.v] $paths]
    list [dict get $choice rank] [dict get $choice path startpoint] [dict get $choice levels]
}

test synth-log {the known notice of abc passes, and any other warning fails} -body {
    list [::chillvt::synth::check_log $log] [llength [lsearch -all -exact [split $log \n] $notice]] \
        [error_of {::chillvt::synth::check_log "Warning: Replacing memory \\mem with list of registers.\n$log"}] \
        [error_of {::chillvt::synth::check_log "$log\nABC: Warning: Detected 1 multi-output cells (for example, \"sky130_fd_sc_hd__fa_2\")."}] \
        [error_of {::chillvt::synth::check_log [string map [list $notice "$notice "] $log]}] \
        [error_of {::chillvt::synth::check_log [string map {"Re-integrating ABC results." "ERROR: ABC failed."} $log]}]
} -match glob -result {{} 1 {{CHILLVT SYNTH LOG} {Yosys says: Warning: Replacing memory*}} {{CHILLVT SYNTH LOG} {Yosys says: ABC: Warning: Detected 1 multi-output cells*}} {{CHILLVT SYNTH LOG} {Yosys says: ABC: Warning: The network is combinational*}} {{CHILLVT SYNTH LOG} {Yosys says: 3.1.2. ERROR: ABC failed.}}}

test synth-log-path {a folder whose name holds warning or error in a path of the log passes, and the words alone fail} -body {
    list [::chillvt::synth::check_log "1. Executing Verilog-2005 frontend: /tmp/abc_warnings/errors_x/small.v\n$log"] \
        [lindex [error_of {::chillvt::synth::check_log "warning\n$log"}] 0] \
        [lindex [error_of {::chillvt::synth::check_log "Error (ABC)\n$log"}] 0]
} -result {{} {CHILLVT SYNTH LOG} {CHILLVT SYNTH LOG}}

test synth-log-end {a log that stops before the end of its script fails} -body {
    error_of {::chillvt::synth::check_log [string range $log 0 [string first "End of script" $log]-1]}
} -result {{CHILLVT SYNTH LOG} {the Yosys log ends before the end of its script}}

test synth-script {the script keeps fa_2 from abc and maps constants only with a tie cell} -body {
    set plain [::chillvt::synth::script /lib/x.lib $cells /out/mapped.v]
    set ties [dict create sky130_fd_sc_hd__conb_1 [dict create \
        HI [dict create direction output tree {const 1} three_state {} capacitance {}] \
        LO [dict create direction output tree {const 0} three_state {} capacitance {}]]]
    set tied [::chillvt::synth::script /lib/x.lib $ties /out/mapped.v]
    list [lrange [split $plain \n] 1 end] [regexp -line -inline {^hilomap.*$} $tied]
} -result {{{synth -top datapath -flatten} {abc -liberty /lib/x.lib -dont_use sky130_fd_sc_hd__fa_2} opt_clean {write_verilog -noattr -noexpr /out/mapped.v} {}} {{hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO}}}

test synth-netlist {a netlist in Yosys's layout gives its ports, instances and the bits of a concatenated assign} -body {
    set netlist [::chillvt::synth::parse_netlist $tiny]
    list [dict get $netlist module] [dict get $netlist inputs] [dict get $netlist outputs] \
        [lindex [dict get $netlist instances] 2] [dict get $netlist assigns] [netlist_cells $tiny]
} -result {tiny {a b c d e} {y z} {u3 sky130_fd_sc_hd__nand2_1 {A n2 B d Y {pair[0]}}} {{z {pair[1]}} {y {pair[0]}}} {sky130_fd_sc_hd__nand2_1 3 sky130_fd_sc_hd__xnor2_1 1}}

test synth-netlist-cells {a cell the library lacks, a Yosys cell, fa_2, a constant or an expression fails} -body {
    list [error_of {netlist_cells [string map {"sky130_fd_sc_hd__xnor2_1 u2" "sky130_fd_sc_hd__and2_1 u2"} $tiny]}] \
        [error_of {netlist_cells [string map {"sky130_fd_sc_hd__xnor2_1 u2" "\\$_XNOR_  u2"} $tiny]}] \
        [error_of {netlist_cells [string map {"sky130_fd_sc_hd__xnor2_1 u2 (\n    .A(n1),\n    .B(c),\n    .Y(n2)"
            "sky130_fd_sc_hd__fa_2 u2 (\n    .A(n1),\n    .B(c),\n    .CIN(a),\n    .SUM(n2)"} $tiny]}] \
        [error_of {netlist_cells [string map {".B(d)," ".B(1'h1),"} $tiny]}] \
        [error_of {netlist_cells [string map {"assign { z, y } = pair;" "assign { z, y } = { 1'h0, pair[0] };"} $tiny]}] \
        [error_of {netlist_cells [string map {"assign { z, y } = pair;" "assign { z, y } = { e & a, pair[0] };"} $tiny]}] \
        [error_of {netlist_cells [string map {".B(d)," ".C(d),"} $tiny]}]
} -result {{{CHILLVT SYNTH CELL} {instance u2 is sky130_fd_sc_hd__and2_1, which cells.lib does not define}} {{CHILLVT SYNTH CELL} {instance u2 is Yosys's $_XNOR_, which is not a library cell}} {{CHILLVT SYNTH CELL} {instance u2 is sky130_fd_sc_hd__fa_2, which abc was told not to use}} {{CHILLVT SYNTH CONSTANT} {the mapped netlist ties u3/B to 1, which needs a constant driver cell, and cells.lib has none}} {{CHILLVT SYNTH CONSTANT} {the mapped netlist ties z to 0, which needs a constant driver cell, and cells.lib has none}} {{CHILLVT SYNTH NETLIST} {"assign { z, y } = { e & a, pair[0] };" is logic that is not a library cell, or an unparsed assign}} {{CHILLVT SYNTH CELL} {instance u3 connects C, which sky130_fd_sc_hd__nand2_1 has not}}}

test synth-netlist-garbled {an unparsed line, an undeclared net or a second module fails} -body {
    list [error_of {::chillvt::synth::parse_netlist [string map {"  wire n1;" "  wire n1 = a;"} $tiny]}] \
        [error_of {::chillvt::synth::parse_netlist [string map {".A(n1)," ".A(m1),"} $tiny]}] \
        [error_of {::chillvt::synth::parse_netlist "$tiny\nmodule other(a);\nendmodule"}] \
        [error_of {::chillvt::synth::parse_netlist [string map {endmodule ""} $tiny]}]
} -result {{{CHILLVT SYNTH NETLIST} {unparsed line "wire n1 = a;"}} {{CHILLVT SYNTH NETLIST} {net m1 is not declared}} {{CHILLVT SYNTH NETLIST} {line "module other(a);" after endmodule}} {{CHILLVT SYNTH NETLIST} {the netlist holds no whole module}}}

test synth-map-missing {a missing Yosys, a failing one and one that writes no netlist all fail} -body {
    set saved $::chillvt::synth::program
    set quiet [write_case quiet_yosys "#!/bin/sh\necho 'End of script. Logfile hash: 0'\n"]
    set failing [write_case failing_yosys "#!/bin/sh\necho 'ERROR: no such pass'\nexit 1\n"]
    file attributes $quiet -permissions 0755
    file attributes $failing -permissions 0755
    set result {}
    foreach program [list no_such_yosys_program $failing $quiet] {
        set ::chillvt::synth::program $program
        lappend result [error_of {::chillvt::synth::map $library [file join $work map]}]
    }
    set ::chillvt::synth::program $saved
    set result
} -match glob -result {{{CHILLVT SYNTH MISSING} {no_such_yosys_program is not on the PATH}} {{CHILLVT SYNTH FAILED} {*failing_yosys failed in *ERROR: no such pass*}} {{CHILLVT SYNTH FAILED} {*quiet_yosys wrote no mapped netlist */map/mapped.v}}}

test synth-report {the captured report gives the path from a[0] to equal with each stage and its slews} -body {
    set path [lindex [dict get [::chillvt::synth::parse_report $report {path slews}] paths] 0]
    set stages [dict get $path stages]
    list [dict get $path startpoint] [dict get $path start_edge] [dict get $path endpoint] [dict get $path end_edge] \
        [dict get $path transition] [dict get $path arrival] [llength $stages] [lindex $stages 0] \
        [dict get [lindex $stages end] instance] [dict get [::chillvt::synth::parse_report $report {path slews}] slews _061_/B]
} -result {{a[0]} fall equal rise 0.28231099 1.16902530 13 {instance _052_ cell sky130_fd_sc_hd__inv_1 from A to Y from_edge fall to_edge rise slew 0.28231099 load 0.00380998 delay 0.14892614 arrival 0.14892614 output_slew 0.08831404} _105_ {rise 0.16680354 fall 0.07587641}}

test synth-report-paths {two paths in a row give two paths in their order, and a path with two endpoints fails} -body {
    set first [string first "Startpoint:" $report]
    set block [string range $report $first [string first "chillvt slews" $report]-1]
    set second [string map {{Startpoint: a[0]} {Startpoint: b[0]} {a[0] (in)} {b[0] (in)}} $block]
    set paths [dict get [::chillvt::synth::parse_report \
        "[string range $report 0 $first-1]$second[string range $report $first end]" {path slews}] paths]
    list [lmap path $paths {dict get $path startpoint}] \
        [error_of {::chillvt::synth::parse_report [string map {"Path Group:" "Endpoint: other (output port)\nPath Group:"} $report] {path slews}}]
} -result {{{b[0]} {a[0]}} {{CHILLVT STA REPORT} {the path has a second endpoint line "Endpoint: other (output port)"}}}

test synth-report-garbled {a garbled figure or slew, a stray line, a warning or a stage that breaks off fails} -body {
    list [error_of {::chillvt::synth::parse_report [string map {"0.05881742" "0.0588x742"} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"_061_/B ^ 0.06769601:0.16680354" "_061_/B ^ 0.06769601 0.16680354"} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"Path Type: max" "Path Type: min"} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"(Path is unconstrained)" "(Path is unconstrained)\nsomething else"} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report "chillvt path\nWarning: mapped.v line 3, module not found\n[string range $report 13 end]" {path slews}}] \
        [error_of {::chillvt::synth::parse_report [regsub -all -line {^.*(_062_/Y|_065_/A) .*$} $report ""] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"0.06269212    0.00000000    0.32138762 v _062_/B" "0.06269212    0.00000000    0.32138762 ^ _062_/B"} $report] {path slews}}]
} -match glob -result {{{CHILLVT STA REPORT} {unparsed line "*0.0588x742*"}} {{CHILLVT STA REPORT} {unparsed line "_061_/B ^ 0.06769601 0.16680354*"}} {{CHILLVT STA REPORT} {unparsed line "Path Type: min"}} {{CHILLVT STA REPORT} {unparsed line "something else"}} {{CHILLVT STA REPORT} {OpenSTA says: Warning: mapped.v*}} {{CHILLVT STA REPORT} {"_062_/B (sky130_fd_sc_hd__nand2_1)" and "_065_/Y (sky130_fd_sc_hd__nand2_1)" are not the input and output of one stage}} {{CHILLVT STA REPORT} {_062_/B does not take the slew and edge of the point before it}}}

test synth-report-missing {a missing section, end, arrival time, figure or endpoint fails} -body {
    set slews [string first "chillvt slews" $report]
    set end [string first "chillvt end" $report]
    list [error_of {::chillvt::synth::parse_report [string replace $report $slews [expr {$end - 1}]] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string range $report $slews end] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"chillvt end" ""} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [regsub -line {^ +1.16902530 +data arrival time$} $report ""] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [string map {"   0.00380998    0.08831404" "                 0.08831404"} $report] {path slews}}] \
        [error_of {::chillvt::synth::parse_report [regsub -line {^Endpoint: .*$} $report ""] {path slews}}] \
        [error_of {::chillvt::synth::parse_report "" {path slews}}]
} -match glob -result {{{CHILLVT STA REPORT} {the report has the sections "path", not "path slews"}} {{CHILLVT STA REPORT} {the report has the sections "slews", not "path slews"}} {{CHILLVT STA REPORT} {the report ends before its last section}} {{CHILLVT STA REPORT} {the path has no arrival}} {{CHILLVT STA REPORT} {the path has no cap at _052_/Y (sky130_fd_sc_hd__inv_1)}} {{CHILLVT STA REPORT} {the path has no endpoint}} {{CHILLVT STA REPORT} {the report ends before its last section}}}

test synth-sdf-parse {the SDF gives its timescale and the IOPATH lines of each instance, a single figure for all three} -body {
    set parsed [::chillvt::synth::parse_sdf $sdf]
    set single [::chillvt::synth::parse_sdf [string map {"(0.170000::0.170000) (0.070000::0.070000)" "(0.17) (0.07)"} $sdf]]
    list [dict get $parsed timescale] [dict get $parsed design] [dict get $parsed cells u2] [dict get $single cells u2 iopaths] \
        [dict get [::chillvt::synth::parse_sdf [string map {"(TIMESCALE 1ns)" "(TIMESCALE 100ps)"} $sdf]] timescale]
} -result {1.0 chain {celltype sky130_fd_sc_hd__inv_1 iopaths {{A Y {{0.170000 {} 0.170000} {0.070000 {} 0.070000}}}}} {{A Y {{0.17 0.17 0.17} {0.07 0.07 0.07}}}} 0.1}

test synth-sdf-garbled {an unparsable line, a figure that is no number, a block out of place or a missing timescale fails} -body {
    list [error_of {::chillvt::synth::parse_sdf [string map {"(0.170000::0.170000)" "(0.17x000::0.170000)"} $sdf]}] \
        [error_of {::chillvt::synth::parse_sdf [string map {"(IOPATH A Y (0.170000" "(COND A (IOPATH A Y (0.170000"} $sdf]}] \
        [error_of {::chillvt::synth::parse_sdf [string map {"(INSTANCE u2)" "(INSTANCE u2"} $sdf]}] \
        [error_of {::chillvt::synth::parse_sdf [string map {"(0.170000::0.170000)" "(0.17:0.17)"} $sdf]}] \
        [error_of {::chillvt::synth::parse_sdf [string map {" (TIMESCALE 1ns)\n" ""} $sdf]}] \
        [error_of {::chillvt::synth::parse_sdf [string range $sdf 0 end-3]}]
} -match glob -result {{{CHILLVT SDF SYNTAX} {figure (0.17x000::0.170000) is not a value or a triple*}} {{CHILLVT SDF SYNTAX} {unparsed line "(COND A (IOPATH*"}} {{CHILLVT SDF SYNTAX} {unparsed line "(INSTANCE u2"}} {{CHILLVT SDF SYNTAX} {figure (0.17:0.17) is not a value or a triple*}} {{CHILLVT SDF SYNTAX} {the SDF has no TIMESCALE}} {{CHILLVT SDF SYNTAX} {the SDF ends before its DELAYFILE block is closed}}}

test synth-sdf-exchanged {the check takes inv_1, not nand2_1, and rise and fall exchanged fail while the right order passes} -body {
    list [sdf_rows $sdf] [sdf_rows [string map {"(0.170000::0.170000) (0.070000::0.070000)" "(0.070000::0.070000) (0.170000::0.170000)"} $sdf]]
} -result {{{u2 rise 0.170000 0.170000 0.00000 1} {u2 fall 0.070000 0.070000 0.00000 1}} {{u2 rise 0.070000 0.170000 0.58824 0} {u2 fall 0.170000 0.070000 1.42857 0}}}

test synth-sdf-bound {an SDF figure 1.001% off its table fails and 0.999% off passes, above and below, in a 100 ps timescale} -body {
    lmap figure {0.171702 0.171698 0.168298 0.168302} {
        lindex [sdf_rows [string map [list "(TIMESCALE 1ns)" "(TIMESCALE 100ps)" "(0.170000::0.170000)" "(::[expr {10 * $figure}])" \
            "(0.070000::0.070000)" "(0.7::0.7)" "(0.090000::0.090000)" "(0.9::0.9)" "(0.085000::0.085000)" "(0.85::0.85)"] $sdf]] 0 end
    }
} -result {0 1 0 1}

test synth-sdf-no-stage {a path with no stage whose rise and fall lie 10% apart fails} -body {
    set saved $chain
    dict set chain stages [lrange [dict get $chain stages] 0 0]
    set result [error_of {sdf_rows $sdf}]
    set chain $saved
    set result
} -result {{CHILLVT SYNTH SDF} {no stage of the path has one unate arc whose cell_rise and cell_fall lie more than 10% apart}}

test synth-sensitize {the levels of tiny.v are those of the hand calculation, the first in binary counting} -body {
    # u1 passes b only with a = 1 and u3 passes n2 only with d = 1. u2 inverts n1 with c = 0
    # and passes it with c = 1. e reaches only z, so it takes 0, the first count.
    set netlist [write_case tiny.v $tiny]
    list [::chillvt::synth::sensitize $library $netlist [tiny_path rise]] \
        [::chillvt::synth::sensitize $library $netlist [tiny_path fall]]
} -result {{a 1 c 0 d 1 e 0} {a 1 c 1 d 1 e 0}}

test synth-sensitize-false {a path that no levels make switch, or one that leaves the netlist's nets, fails} -body {
    set record [dict create startpoint a endpoint y start_edge rise end_edge rise stages [list \
        [dict create instance u1 cell sky130_fd_sc_hd__inv_1 from A to Y from_edge rise to_edge fall] \
        [dict create instance u2 cell sky130_fd_sc_hd__nand2_1 from B to Y from_edge fall to_edge rise]]]
    set broken [tiny_path rise]
    dict set broken stages [lreplace [dict get $broken stages] 1 1 \
        [dict create instance u2 cell sky130_fd_sc_hd__xnor2_1 from B to Y from_edge fall to_edge rise]]
    list [error_of {::chillvt::synth::sensitize $library [file join $here false.v] $record}] \
        [error_of {::chillvt::synth::sensitize $library [write_case tiny.v $tiny] $broken}]
} -result {{{CHILLVT SYNTH FALSE PATH} {no levels of the other inputs make every net of the path from a to y switch as the report gives. At best the first 2 of its 3 nets do, and then net y does not rise}} {{CHILLVT SYNTH SENSITIZE} {u2/B is not on the net n1 of the stage before}}}

test synth-choose {the slowest path that levels sensitize is chosen, whatever its start, with its rank and levels} -body {
    list [choose [ranked [false_path rise] $from_b $from_c]] [choose [ranked [false_path rise] $from_c $from_b]] \
        [choose [ranked $from_c [false_path rise] $from_b]]
} -result {{2 b {a 0 c 1}} {2 c {a 0 b 1}} {1 c {a 0 b 1}}}

test synth-choose-none {paths that no levels sensitize, paths out of order and a path off the netlist fail} -body {
    list [error_of {choose [ranked [false_path rise] [false_path fall]]}] \
        [error_of {choose [lreverse [ranked $from_b $from_c]]}] \
        [error_of {choose [ranked [false_path rise] [tiny_path rise] $from_b]}] \
        [error_of {choose {}}]
} -result {{{CHILLVT SYNTH SENSITIZE} {none of the 2 slowest paths, from 0.90 ns to 0.80 ns, has levels of the other inputs that make every net of it switch as the report gives}} {{CHILLVT SYNTH SENSITIZE} {path 2 arrives at 0.90 ns, after path 1 at 0.80 ns, so the paths are not slowest first}} {{CHILLVT SYNTH SENSITIZE} {instance u1 is sky130_fd_sc_hd__xnor2_1 in the netlist, not sky130_fd_sc_hd__nand2_1}} {{CHILLVT SYNTH SENSITIZE} {no paths to sensitize}}}

test synth-run {Yosys maps synth/small.v onto the committed library, and OpenSTA's SDF of its path agrees with the tables} -body {
    set path [::chillvt::root libs chillvt_tt_025C_1v80.lib]
    set mapped [::chillvt::synth::map $path [::chillvt::build tests synth yosys]]
    lassign [::chillvt::synth::point $path] transition load
    set record [::chillvt::synth::critical_path $path [dict get $mapped netlist] $transition $load [::chillvt::build tests synth sta]]
    set rows [::chillvt::synth::sdf_check $path [dict get $record sdf] $record]
    list $transition $load [dict keys [dict get $mapped cells]] [dict get $record startpoint] [dict get $record endpoint] \
        [dict get $record arrival] [llength [dict get $record stages]] \
        [lmap row $rows {list [dict get $row instance] [dict get $row edge] [dict get $row pass]}] \
        [lmap path [lrange [dict get $record paths] 0 2] {dict get $path arrival}] [llength [dict get $record paths]]
} -result {0.282311 0.008225222224 {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor3_4 sky130_fd_sc_hd__xnor2_1} {a[0]} equal 1.19286728 13 {{_052_ rise 1} {_052_ fall 1}} {1.19286728 1.18591034 1.16529417} 20}

file delete -force $work
cleanupTests
