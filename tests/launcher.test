source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_launcher_[pid]_[clock clicks]]
file mkdir $work

# the parse of each command line, or the message of its refusal
proc parses {args} {
    lmap line $args {
        if {[catch {::chillvt::launcher::parse $line} result options]} {
            list [dict get $options -errorcode] $result
        } else {
            set result
        }
    }
}

# bin/chillvt run on words with a build folder of its own, which no refused line may make
proc launch {args} {
    global work
    set build [file join $work build]
    set status 0
    if {[catch {exec [info nameofexecutable] [::chillvt::root bin chillvt] -build $build {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split $output \n] 0] [file exists $build]
}

test launcher-flows {the table of flows names each flow script but the cell lists of flows/sample.tcl} -body {
    set scripts [lmap path [glob -directory [::chillvt::root flows] *.tcl] {file rootname [file tail $path]}]
    list [expr {[lsort $scripts] eq [lsort [concat [::chillvt::launcher::flow_names] sample]]}] \
        [expr {"sample" in [::chillvt::launcher::flow_names]}]
} -result {1 0}

test launcher-option-misspelt {a misspelt option after the flow is refused by name, and the spelt one is taken} -body {
    parses {fits -job 2} {fits -jobs 2} {ci -job 2} {ci -jobs 2} {fits --bogus}
} -result {{{CHILLVT USAGE} {fits has no option -job. usage: bin/chillvt fits}} {{jobs 2} fits {}} {{CHILLVT USAGE} {ci has no option -job. usage: bin/chillvt ci}} {{jobs 2} ci {}} {{CHILLVT USAGE} {fits has no option --bogus. usage: bin/chillvt fits}}}

test launcher-option-before-flow {an unknown option before the flow is refused, and the options of bin/chillvt are taken there} -body {
    parses {--bogus fits} {-build folder fits} {-build} {-build folder}
} -result {{{CHILLVT USAGE} {unknown option --bogus, the options before a flow are -jobs and -build}} {{build folder} fits {}} {{CHILLVT USAGE} {-build needs a value}} {{CHILLVT USAGE} {no flow given, one of check_cases, check_edge, check_path, check_pins, check_synth, check_three_state, choose_edge, ci, device_sweep, devices, disable_study, driver_matrix, estimate_report, fanout, fits, fits_report, liberty_report, library, library_report, report, review_cases, round_trip, step_study, tables}}}

test launcher-unknown-flow {sample and a misspelt flow are refused, and each listed flow is taken} -body {
    list [parses sample fit] [lsort -unique [lmap line [parses check_cases ci fits] {lindex $line 0}]]
} -result {{{{CHILLVT USAGE} {unknown flow "sample", one of check_cases, check_edge, check_path, check_pins, check_synth, check_three_state, choose_edge, ci, device_sweep, devices, disable_study, driver_matrix, estimate_report, fanout, fits, fits_report, liberty_report, library, library_report, report, review_cases, round_trip, step_study, tables}} {{CHILLVT USAGE} {unknown flow "fit", one of check_cases, check_edge, check_path, check_pins, check_synth, check_three_state, choose_edge, ci, device_sweep, devices, disable_study, driver_matrix, estimate_report, fanout, fits, fits_report, liberty_report, library, library_report, report, review_cases, round_trip, step_study, tables}}} {{}}}

test launcher-argument-count {one value past each form is refused by name, and each form is taken} -body {
    parses {fits extra} {report a b} {report a} {round_trip in} {round_trip in out} {round_trip in out inv_1 buf_1} \
        {check_pins library extra} {check_pins library}
} -result {{{CHILLVT USAGE} {fits does not take the argument "extra". usage: bin/chillvt fits}} {{CHILLVT USAGE} {report does not take the argument "b". usage: bin/chillvt report, bin/chillvt report PATH, bin/chillvt report -before REVISION, bin/chillvt report PATH -before REVISION or bin/chillvt report -before REVISION PATH}} {{} report a} {{CHILLVT USAGE} {round_trip lacks its argument OUTPUT. usage: bin/chillvt round_trip INPUT OUTPUT or bin/chillvt round_trip INPUT OUTPUT CELL ...}} {{} round_trip {in out}} {{} round_trip {in out inv_1 buf_1}} {{CHILLVT USAGE} {check_pins does not take the argument "extra". usage: bin/chillvt check_pins or bin/chillvt check_pins library}} {{} check_pins library}}

test launcher-library-forms {a check flow takes no argument, three or the word library, and refuses one or two other words} -body {
    lmap line [parses {check_path foo} {check_path library x} {check_path library} {check_path tt_025C_0v76 lib.lib lib} {check_path}] {
        expr {[lindex $line 0] eq {CHILLVT USAGE} ? [lindex [split [lindex $line 1] .] 0] : [lindex $line 2]}
    }
} -result {{check_path lacks its argument LIBRARY} {check_path lacks its argument NAME} library {tt_025C_0v76 lib.lib lib} {}}

test launcher-built-forms {the checks take the word built, check_synth alone takes library mapping, and a third word is refused} -body {
    lmap line [parses {check_path built} {check_three_state built} {check_synth built} {check_synth library mapping} \
            {check_path library mapping} {check_synth built mapping}] {
        expr {[lindex $line 0] eq {CHILLVT USAGE} ? [lindex [split [lindex $line 1] .] 0] : [lindex $line 2]}
    }
} -result {built built built {library mapping} {check_path lacks its argument NAME} {check_synth lacks its argument NAME}}

test launcher-before {-before needs its revision and takes it on either side of PATH} -body {
    lmap line [parses {report -before} {report -before abc} {report out.md -before abc} {report -before abc out.md} {library_report -before abc out.md extra}] {
        expr {[lindex $line 0] eq {CHILLVT USAGE} ? [lindex [split [lindex $line 1] .] 0] : [lindex $line 2]}
    }
} -result {{report lacks its argument REVISION} {-before abc} {out.md -before abc} {-before abc out.md} {library_report does not take the argument "extra"}}

test launcher-tables {tables needs a cell after its corner} -body {
    parses {tables tt_025C_1v80} {tables tt_025C_1v80 inv_1 sky130_fd_sc_hd__buf_1}
} -result {{{CHILLVT USAGE} {tables lacks its argument CELL. usage: bin/chillvt tables CORNER CELL ...}} {{} tables {tt_025C_1v80 inv_1 sky130_fd_sc_hd__buf_1}}}

test launcher-refused-first {bin/chillvt exits with 2 on a refused line before it makes its build folder} -body {
    list [launch fits -job 2] [launch ci -job 2] [launch sample] [launch --bogus fits]
} -result {{2 {chillvt: fits has no option -job. usage: bin/chillvt fits} 0} {2 {chillvt: ci has no option -job. usage: bin/chillvt ci} 0} {2 {chillvt: unknown flow "sample", one of check_cases, check_edge, check_path, check_pins, check_synth, check_three_state, choose_edge, ci, device_sweep, devices, disable_study, driver_matrix, estimate_report, fanout, fits, fits_report, liberty_report, library, library_report, report, review_cases, round_trip, step_study, tables} 0} {2 {chillvt: unknown option --bogus, the options before a flow are -jobs and -build} 0}}

test launcher-tables-names {tables takes a cell by its short and by its full name, and neither gains the prefix twice} -body {
    list [launch tables tt_025C_1v80 nokit] [launch tables tt_025C_1v80 sky130_fd_sc_hd__nokit]
} -result {{1 {chillvt tables: no cell script cells/nokit.tcl for sky130_fd_sc_hd__nokit} 0} {1 {chillvt tables: no cell script cells/nokit.tcl for sky130_fd_sc_hd__nokit} 0}}

# a child tclsh that loads the package, runs script and prints its result
proc child {script} {
    exec [info nameofexecutable] << "lappend auto_path [list [::chillvt::root lib]]\npackage require chillvt\nputs \[eval [list $script]\]\n"
}

test launcher-trap {the signal trap keeps the core lassign, which takes no variable, and a missing TclX fails with the core lassign put back} -body {
    list [child {list [::chillvt::trap_signals] [lassign {a b}] [llength [info commands ::signal]]}] \
        [child {package forget Tclx; package unknown {}; list [catch ::chillvt::trap_signals message options] [dict get $options -errorcode] [lassign {a b}]}]
} -result {{{} {a b} 1} {1 {CHILLVT TOOL MISSING} {a b}}}

file delete -force $work
cleanupTests
