source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_spice_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work
::chillvt::set_option jobs 3
set corner [::chillvt::corner tt_025C_1v80]
set simulator $::chillvt::spice::simulator
set steps $::chillvt::char::steps

proc parse_case {name tags} {
    ::chillvt::spice::parse_log [::chillvt::read_text [file join $::cases logs $name]] \
        $tags $::chillvt::char::measures
}

# the first job of a cell cut down to the given rows and columns of its grid,
# with its points renamed as arc_jobs names them
proc grid_job {cell rows columns folder} {
    ::chillvt::cell::load $cell
    set job [lindex [::chillvt::char::arc_jobs [list $cell] $::corner] 0]
    set pending [dict get $job pending]
    set chosen {}
    foreach row $rows i [lsearch -all $rows *] {
        foreach column $columns j [lsearch -all $columns *] {
            set point [lindex $pending [lsearch -index 0 $pending p${row}_$column]]
            lappend chosen [lreplace $point 0 0 p${i}_$j]
        }
    }
    dict set job index1 [lmap row $rows {lindex [dict get $job index1] $row}]
    dict set job index2 [lmap column $columns {lindex [dict get $job index2] $column}]
    dict set job pending $chosen
    dict set job folder $folder
    return $job
}

proc prepare_job {job} {
    set cell [dict get $job cell]
    ::chillvt::spice::prepare [dict get $job folder] \
        [::chillvt::char::arc_deck $cell [dict get $job arc] [dict get $job state] $::corner [dict get $job pending]] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
    return [dict get $job folder]
}

# two figures agree when they differ by at most 0.5% of the smaller
proc agree {first second} {
    if {![::chillvt::is_number $first] || ![::chillvt::is_number $second]} {
        return 0
    }
    expr {abs($first - $second) <= 0.005 * min(abs($first), abs($second))}
}

# The thread count of a run of tests/cases/decks/threads.sp, from the Threads
# line that its shell prints. The count must be one, as a whole number alone.
proc thread_count {log} {
    set lines [regexp -all -inline -line {^.*Threads:.*$} $log]
    if {[llength $lines] != 1 || ![regexp {Threads:\s*(\d+)\s*$} [lindex $lines 0] -> count]} {
        error "no single Threads line with a count in the log"
    }
    return $count
}

# runs the thread deck in folder, with the .spiceinit that spiceinit gives or with spiceinit text
proc threads_run {folder {spiceinit {}}} {
    ::chillvt::spice::prepare $folder [::chillvt::spice::fill [::chillvt::read_text [file join $::cases decks threads.sp]] \
        [dict create MODELS [::chillvt::kit::cell_models tt sky130_fd_sc_hd__inv_1]]] \
        [dict create threads.sh [::chillvt::read_text [file join $::cases decks threads.sh]]]
    if {$spiceinit ne ""} {
        ::chillvt::write_text [file join $folder .spiceinit] $spiceinit
    }
    set result [dict get [::chillvt::spice::run [list $folder]] $folder]
    if {[dict get $result exit] != 0} {
        error "ngspice exited with [dict get $result exit] in $folder"
    }
    return [thread_count [::chillvt::read_text [file join $folder run.log]]]
}

test spice-log-good {two tagged points come back as numbers} -body {
    set points [parse_case two_points.txt {p0_0 p0_1}]
    list [dict get $points p0_0] [dict get $points p0_1 values delay2] \
        [expr {[dict get $points p0_1 values second1] == 3.605037e-11}]
} -result {{values {delay1 1.025297e-11 first1 2.656e-11 second1 3.109676e-11 settled1 -8.19822e-5 delay2 1.71951e-11 first2 1.062588e-9 second2 1.073893e-9 settled2 1.8}} 2.423288e-11 1}

test spice-log-missing-tag {a point not in the log fails and the others stand} -body {
    set points [parse_case two_points.txt {p0_0 p0_2}]
    list [lindex [dict get $points p0_0] 0] [dict get $points p0_2]
} -result {values {failed {point p0_2 is missing from the log}}}

test spice-log-garbled {a garbled number fails its point} -body {
    set points [parse_case garbled_number.txt {p0_0 p0_1}]
    list [lindex [dict get $points p0_0] 0] [dict get $points p0_1]
} -result {values {failed {delay1 is not a number: 1.2.3e-9}}}

test spice-log-measure-failed {a measure that printed failed fails its point} -body {
    set points [parse_case measure_failed.txt {p0_0 p0_1}]
    list [lindex [dict get $points p0_0] 0] [dict get $points p0_1]
} -result {values {failed {Error: measure  second2  when(WHEN) : out of interval}}}

test spice-log-unfinished {a point without its end line fails} -body {
    set points [parse_case unfinished.txt {p0_0 p0_1}]
    list [lindex [dict get $points p0_0] 0] [dict get $points p0_1]
} -result {values {failed {point p0_1 did not finish}}}

test spice-log-twice {a tag printed twice is an error} -body {
    error_of {parse_case twice.txt {p0_0}}
} -result {{CHILLVT RUN LOG} {point p0_0 is printed twice}}

test spice-point-settled {an output 1.9% of the supply off its rail passes, 2.1% fails} -body {
    set arc {output Y related A sense negative_unate type combinational states {{}}}
    set measured [dict get [parse_case two_points.txt p0_0] p0_0 values]
    set results {}
    foreach {name value} {settled1 0.0342 settled1 0.0378 settled2 1.7658 settled2 1.7622} {
        lappend results [lindex [::chillvt::char::point_values $arc $corner \
            [dict replace $measured $name $value]] 0]
    }
    lappend results [::chillvt::char::point_values $arc $corner [dict replace $measured settled2 1.7622]]
} -result {values failed values failed {failed {output at 1.762 V, not settled at the end of edge 2}}}

test spice-point-values {delays and transitions in ns, a reversed edge fails} -body {
    set arc {output Y related A sense negative_unate type combinational states {{}}}
    set measured [dict get [parse_case two_points.txt p0_0] p0_0 values]
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    lassign [::chillvt::char::point_values $arc $corner $measured] status values
    list $status [lmap name {cell_fall fall_transition cell_rise rise_transition} {
            format %.6g [dict get $values $name]
        }] \
        [expr {[dict get $values fall_transition] == (3.109676e-11 - 2.656e-11) / $derate * 1e9}] \
        [::chillvt::char::point_values $arc $corner [dict replace $measured first1 3.109676e-11 second1 2.656e-11]]
} -result {values {0.010253 0.00453676 0.0171951 0.011305} 1 {failed {transition of edge 1 is not positive}}}

test spice-jobs {one job a side state, every grid point pending} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__nor3_4
    set jobs [::chillvt::char::arc_jobs sky130_fd_sc_hd__nor3_4 $corner]
    set first [lindex $jobs 0]
    list [llength $jobs] [lmap job $jobs {dict get $job state}] \
        [lmap job $jobs {llength [dict get $job pending]}] \
        [string equal [dict get $first folder] [file join $work runs tt_025C_1v80 nor3_4 Y_A_negative_unate_B0_C0]] \
        [lindex [dict get $first pending] 0 0] \
        [expr {[lindex [dict get $first pending] 0 3] == [::chillvt::char::settle_time sky130_fd_sc_hd__nor3_4 \
            [dict get $first arc] [dict get $first state] $corner [lindex [dict get $first pending] 0 1] 0.0005]}]
} -result {3 {{B 0 C 0} {A 0 C 0} {A 0 B 0}} {49 49 49} 1 p0_0 1}

test spice-run-exit {a non-zero exit fails the run} -body {
    set ::chillvt::spice::simulator false
    set job [grid_job sky130_fd_sc_hd__inv_1 0 0 [file join $work exit]]
    error_of {::chillvt::char::run_tables [list $job] $corner}
} -cleanup {
    set ::chillvt::spice::simulator $simulator
} -match glob -result {{CHILLVT RUN FAILED} {ngspice exited with 1 in */exit: run.log is empty}}

test spice-run-exit-zero {a zero exit with an empty log leaves every point missing} -body {
    set ::chillvt::spice::simulator true
    set folder [prepare_job [grid_job sky130_fd_sc_hd__inv_1 0 0 [file join $work empty]]]
    set results [::chillvt::spice::run [list $folder]]
    list [dict get $results $folder exit] \
        [::chillvt::char::run_points $folder [dict get $results $folder] p0_0 $::chillvt::char::measures]
} -cleanup {
    set ::chillvt::spice::simulator $simulator
} -result {0 {p0_0 {failed {point p0_0 is missing from the log}}}}

test spice-run-missing {a simulator not on PATH fails} -body {
    set ::chillvt::spice::simulator nospice
    set job [grid_job sky130_fd_sc_hd__inv_1 0 0 [file join $work missing]]
    error_of {::chillvt::char::run_tables [list $job] $corner}
} -cleanup {
    set ::chillvt::spice::simulator $simulator
} -result {{CHILLVT TOOL MISSING} {nospice is not on PATH}}

test spice-run-space {a run folder whose name holds a space runs} -body {
    set ::chillvt::spice::simulator true
    set folder [prepare_job [grid_job sky130_fd_sc_hd__inv_1 0 0 [file join $work "with space"]]]
    dict get [::chillvt::spice::run [list $folder]] $folder exit
} -cleanup {
    set ::chillvt::spice::simulator $simulator
} -result 0

test spice-run-error-before-points {an ngspice error in a log with no point fails the run} -body {
    set folder [file join $work error_only]
    file mkdir $folder
    ::chillvt::write_text [file join $folder run.log] "Circuit: * deck\nError: unknown subckt: x1 a y sky130_fd_sc_hd__nokit\n"
    error_of {::chillvt::char::run_points $folder {exit 0 user 0.1 system 0.0 wall 0.1} p0_0 $::chillvt::char::measures}
} -match glob -result {{CHILLVT RUN FAILED} {ngspice: Error: unknown subckt: * in */error_only/run.log}}

test spice-run-cause-timestep {a device at 999 C stops the run on ngspice's timestep error, past the warnings of the steps before it} -body {
    set folder [file join $work hot]
    ::chillvt::spice::prepare $folder [::chillvt::spice::fill [::chillvt::read_text [file join $cases decks hot.sp]] \
        [dict create MODELS [::chillvt::kit::cell_models tt sky130_fd_sc_hd__inv_1]]] {}
    error_of {::chillvt::spice::run [list $folder]}
} -result "{CHILLVT RUN FAILED} {ngspice exited with 1 in [file join $work hot]: Error: Transient op failed, timestep too small}"

test spice-run-cause-error {an unknown subcircuit stops the run on ngspice's error line} -body {
    set folder [file join $work unknown_cell]
    ::chillvt::spice::prepare $folder "* unknown cell\nx1 a 0 sky130_fd_sc_hd__nokit\nva a 0 1\n.tran 1n 10n\n.end\n" {}
    error_of {::chillvt::spice::run [list $folder]}
} -result "{CHILLVT RUN FAILED} {ngspice exited with 1 in [file join $work unknown_cell]: Error: unknown subckt: x1 a 0 sky130_fd_sc_hd__nokit}"

# the cause of a failed run in logs of the given text
proc log_causes {args} {
    set folder [file join $::work causes]
    file mkdir $folder
    lmap text $args {
        ::chillvt::write_text [file join $folder run.log] $text
        ::chillvt::spice::log_cause $folder
    }
}

test spice-log-cause {the first error line after any warning, each kind of failure, and a log that names none} -body {
    log_causes \
        "Warning: singular matrix at step 1\ndoAnalyses: OP: Timestep too small\nError: later\n" \
        "Circuit: * deck\n  singular matrix:  check node y\n" \
        "tran: no convergence in transient step\nError: later\n" \
        "Checking parameters for BSIM 4.5 model xp\nFatal: Vsat at current temperature = -56671.1 is not positive.\nFatal error: detected during parameter checking\n" \
        "Note: No compatibility mode selected!\nWarning: an error in the options\nCircuit: * deck\n" \
        "\n  \n"
} -result {{doAnalyses: OP: Timestep too small} {singular matrix:  check node y} {tran: no convergence in transient step} {Fatal: Vsat at current temperature = -56671.1 is not positive.} {run.log names no error, its last line is "Circuit: * deck"} {run.log is empty}}

test spice-log-cause-missing {a run that left no log says so} -body {
    set folder [file join $work no_log]
    file mkdir $folder
    ::chillvt::spice::log_cause $folder
} -result {it left no run.log}

test spice-run-no-time {a run without its recorded times fails} -body {
    set folder [file join $work no_time]
    file mkdir $folder
    file copy -force [file join $cases logs two_points.txt] [file join $folder run.log]
    error_of {::chillvt::char::run_points $folder {exit 0 user {} system {} wall {}} {p0_0 p0_1} $::chillvt::char::measures}
} -match glob -result {{CHILLVT RUN FAILED} {no run time was recorded in */no_time/time.txt}}

test spice-run-values {a finished run gives the values of its points, and a failed measure or a missing point stops it} -body {
    set arc {output Y related A sense negative_unate type combinational states {{}}}
    set result {exit 0 user 0.1 system 0.0 wall 0.1}
    foreach name {two_points measure_failed} {
        file mkdir [file join $work values_$name]
        file copy -force [file join $cases logs $name.txt] [file join $work values_$name run.log]
    }
    set values [::chillvt::char::run_values [file join $work values_two_points] $result {p0_0 p0_1} $arc $corner]
    list [dict keys $values] [format %.6g [dict get $values p0_0 cell_fall]] \
        [lindex [error_of {::chillvt::char::run_values [file join $work values_measure_failed] $result {p0_0 p0_1} $arc $corner}] 0] \
        [error_of {::chillvt::char::run_values [file join $work values_two_points] $result {p0_0 p0_2} $arc $corner}]
} -match glob -result {{p0_0 p0_1} 0.010253 {CHILLVT RUN FAILED} {{CHILLVT RUN FAILED} {*values_two_points p0_2: point p0_2 is missing from the log}}}

# aborted_last.txt is the log of a one-point table deck of fa_2 at 1.8 V whose
# second transient stopped on ngspice's timestep error, so ngspice exited with 1.
test spice-run-aborted-last {a run whose last analysis was aborted is judged by its points, and an unfinished point, another exit, an earlier abort or one after the last point stops it} -body {
    set text [::chillvt::read_text [file join $cases logs aborted_last.txt]]
    set earlier [string map {"point r1_30" "point r1_29" "end r1_30" "end r1_29"} $text]
    append earlier [string map {r1_29 r1_30} [lindex [regexp -inline {point r1_29\n.*?\nsettled1[^\n]*\n} $earlier] 0]] \
        "delay2 = 1e-10\nfirst2 = 1e-10\nsecond2 = 2e-10\nsettled2 = 0.0\nend r1_30\n"
    set after [string map {"end r1_30" "delay2 = 1e-10\nfirst2 = 1e-10\nsecond2 = 2e-10\nsettled2 = 0.0\nend r1_30"} \
        [regsub {\ndoAnalyses.*?\n\nend r1_30\n} $text "\nend r1_30\n"]]
    append after "doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    foreach {name log tags} [list aborted $text r1_30 unfinished $text {r1_30 r1_31} earlier $earlier {r1_29 r1_30} \
            after $after r1_30] {
        file mkdir [file join $work $name]
        ::chillvt::write_text [file join $work $name run.log] $log
        ::chillvt::write_text [file join $work $name deck.sp] [join [lmap tag $tags {format {echo "point %s"} $tag}] \n]\n
    }
    set failed {exit 1 user 0.1 system 0.0 wall 0.1}
    set measures $::chillvt::char::measures
    list [::chillvt::char::run_points [file join $work aborted] $failed r1_30 $measures] \
        [::chillvt::char::run_points [file join $work aborted] [dict replace $failed exit 0] r1_30 $measures] \
        [lindex [error_of {::chillvt::char::run_points [file join $work unfinished] $failed {r1_30 r1_31} $measures}] 0] \
        [lindex [error_of {::chillvt::char::run_points [file join $work aborted] [dict replace $failed exit 2] r1_30 $measures}] 0] \
        [lindex [error_of {::chillvt::char::run_points [file join $work earlier] $failed {r1_29 r1_30} $measures}] 0] \
        [lindex [error_of {::chillvt::char::run_points [file join $work after] $failed r1_30 $measures}] 0] \
        [::chillvt::char::run_points [file join $work after] [dict replace $failed exit 0] r1_30 $measures] \
        [::chillvt::spice::last_aborted [file join $work missing] $failed]
} -result {{r1_30 {failed {tran simulation(s) aborted}}} {r1_30 {failed {tran simulation(s) aborted}}} {CHILLVT RUN FAILED} {CHILLVT RUN FAILED} {CHILLVT RUN FAILED} {CHILLVT RUN FAILED} {r1_30 {values {delay1 3.596035e-10 first1 1.608969e-9 second1 1.68787e-9 settled1 1.8 delay2 1e-10 first2 1e-10 second2 2e-10 settled2 0.0}}} 0}

test spice-run-no-jobs {no table and no other folder runs nothing} -body {
    ::chillvt::char::run_tables {} $corner
} -result {{} {}}

# Three ngspice runs in turn. A wrong sense misses its output edges however long
# the settling time, so every retry fails too.
test spice-run-never-crosses {a wrong sense fails its table after two retries} -body {
    set folder [file join $work wrong_sense]
    set job [grid_job sky130_fd_sc_hd__inv_1 0 0 $folder]
    dict set job arc sense positive_unate
    set outcome [error_of {::chillvt::char::run_tables [list $job] $corner}]
    set settles {}
    foreach deck [list $folder/deck.sp $folder/pass1/deck.sp $folder/pass2/deck.sp] {
        regexp -line {^alterparam tsettle=(\S+)$} [::chillvt::read_text $deck] -> settle
        lappend settles $settle
    }
    list $::chillvt::char::retries [lindex $outcome 0] \
        [string match "tables failed after 2 retries at tt_025C_1v80:\ninv_1 A to Y state none: 1 points, p0_0: *" \
            [lindex $outcome 1]] \
        [file isdirectory $folder/pass1] [file isdirectory $folder/pass2] [file exists $folder/pass3] \
        [format %.3f [expr {[lindex $settles 1] / [lindex $settles 0]}]] [format %.3f [expr {[lindex $settles 2] / [lindex $settles 0]}]]
} -result {2 {CHILLVT TABLE FAILED} 1 1 1 0 4.000 16.000}

test spice-agree {0.51% apart disagrees and 0.49% agrees, in both orders} -body {
    list [agree 1.0 1.0051] [agree 1.0051 1.0] [agree 1.0 1.0049] [agree 1.0049 1.0] \
        [agree -1.0 -1.0051] [agree {} 1.0] [agree 1.2.3 1.0]
} -result {0 0 1 1 0 0 0}

# Finding R12 asks that a tenth of the internal step move no delay or transition
# by more than 0.5%. Both runs share one pool.
test spice-steps {nor3_4 at 1000 and 10000 steps an edge agrees within 0.5%} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__nor3_4
    set job [lindex [::chillvt::char::arc_jobs sky130_fd_sc_hd__nor3_4 $corner] 0]
    set last1 [expr {[llength [dict get $job index1]] - 1}]
    set last2 [expr {[llength [dict get $job index2]] - 1}]
    set tags [list p0_$last2 p[expr {$last1 / 2}]_[expr {$last2 / 2}] p${last1}_0]
    dict set job pending [lmap tag $tags {
        lindex [dict get $job pending] [lsearch -index 0 [dict get $job pending] $tag]
    }]

    set folders {}
    foreach count {1000 10000} {
        set ::chillvt::char::steps $count
        lappend folders [prepare_job [dict replace $job folder [file join $work steps$count]]]
    }
    set results [::chillvt::spice::run $folders]

    set figures {}
    foreach folder $folders {
        set points [::chillvt::char::run_points $folder [dict get $results $folder] $tags $::chillvt::char::measures]
        foreach tag $tags {
            lassign [dict get $points $tag] status data
            if {$status eq "values"} {
                lassign [::chillvt::char::point_values [dict get $job arc] $corner $data] status data
            }
            dict set figures $folder $tag [list $status $data]
        }
    }
    set disagreements {}
    foreach tag $tags {
        lassign [dict get $figures [lindex $folders 0] $tag] status coarse
        lassign [dict get $figures [lindex $folders 1] $tag] fine_status fine
        if {$status ne "values" || $fine_status ne "values"} {
            lappend disagreements "$tag: $coarse, $fine"
            continue
        }
        foreach name {cell_rise cell_fall rise_transition fall_transition} {
            if {![agree [dict get $coarse $name] [dict get $fine $name]]} {
                lappend disagreements "$tag $name: [dict get $coarse $name] at 1000, [dict get $fine $name] at 10000"
            }
        }
    }
    list $tags $disagreements
} -cleanup {
    set ::chillvt::char::steps $steps
} -result {{p0_6 p3_3 p6_0} {}}

test spice-thread-count {the thread count is one whole number on one Threads line, and a missing or garbled line fails} -body {
    list [thread_count "x\nThreads:\t1\ny"] [thread_count "Threads:\t2"] [error_of {thread_count "no line"}] \
        [error_of {thread_count "Threads:\ttwo"}] [error_of {thread_count "Threads:\t1\nThreads:\t1"}]
} -match glob -result {1 2 {NONE {no single Threads line*}} {NONE {no single Threads line*}} {NONE {no single Threads line*}}}

# Finding R6 found runs on a second thread. The count is read from the running
# ngspice process, so a busy machine cannot change it.
test spice-threads {a run of the pool holds one thread, and the same run with two threads shows two} -body {
    list [threads_run [file join $work threads]] [string match "*set num_threads=1*" \
        [::chillvt::read_text [file join $work threads .spiceinit]]] \
        [threads_run [file join $work threads_two] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=2\n"]
} -result {1 1 2}

# The failing case of the review after the first cells (T1): nor3_4 A to Y rise
# with B and C low, at 0.122474 ns and 0.0005 pF, tt, 1.8 V, 25 C.
proc t1_deck {folder settle} {
    set cell sky130_fd_sc_hd__nor3_4
    ::chillvt::cell::load $cell
    foreach arc [dict get [::chillvt::cell::get $cell] arcs] {
        if {[dict get $arc related] eq "A"} {
            break
        }
    }
    ::chillvt::spice::prepare $folder \
        [::chillvt::char::arc_deck $cell $arc {B 0 C 0} $::corner [list [list t1 0.122474 0.0005 $settle]]] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
    return [list $folder $arc]
}

proc t1_cell_rise {folder arc result} {
    set measured [::chillvt::char::run_points $folder $result t1 $::chillvt::char::measures]
    lassign [dict get $measured t1] status data
    if {$status ne "values"} {
        error "$folder: $data"
    }
    lassign [::chillvt::char::point_values $arc $::corner $data] status values
    if {$status ne "values"} {
        error "$folder: $values"
    }
    return [dict get $values cell_rise]
}

test spice-settle-estimate {the settling time is four times the estimated delay and transition of the slower edge, with a floor} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__inv_1
    set arc [lindex [dict get [::chillvt::cell::get sky130_fd_sc_hd__inv_1] arcs] 0]
    set fits [::chillvt::estimate::fits]
    set results {}
    foreach load {0.0005 0.1} {
        set longest 0.0
        foreach rising {1 0} {
            set estimate [::chillvt::estimate::arc sky130_fd_sc_hd__inv_1 A Y {} $rising 1.8 $load $fits fit 0.1]
            set longest [expr {max($longest, abs([dict get $estimate delay]) + [dict get $estimate transition])}]
        }
        set expected [expr {max(4.0 * $longest * 1e-9, 50e-12)}]
        lappend results [expr {abs([::chillvt::char::settle_time sky130_fd_sc_hd__inv_1 $arc {} $corner 0.1 $load] - $expected) < 1e-18}]
    }
    set saved $::chillvt::char::settle_floor
    set ::chillvt::char::settle_floor 1e-6
    lappend results [::chillvt::char::settle_time sky130_fd_sc_hd__inv_1 $arc {} $corner 0.1 0.0005]
    set ::chillvt::char::settle_floor $saved
    set results
} -result {1 1 1e-6}

# the three runs of the T1 case, made once for the two tests below
proc t1_figures {} {
    global work cases corner steps t1
    if {[info exists t1]} {
        return $t1
    }
    # the one-edge deck drives a straight ramp, so the table decks drive the same
    set written [::chillvt::edge::read tt_025C_1v80]
    ::chillvt::edge::use tt_025C_1v80 [::chillvt::edge::ramp_record tt_025C_1v80]
    lassign [t1_deck [file join $work t1_short] 1e-9] short arc
    lassign [t1_deck [file join $work t1_long] 100e-9] long
    set ramp [::chillvt::char::ramp 0.122474 fall tt_025C_1v80]
    ::chillvt::edge::use tt_025C_1v80 $written
    set step [expr {($ramp + 1e-9) / $steps}]
    set one [file join $work t1_one_edge]
    ::chillvt::spice::prepare $one [::chillvt::spice::fill [::chillvt::read_text [file join $cases decks one_edge.sp]] \
        [dict create MODELS [::chillvt::kit::model_file] SECTION [::chillvt::kit::section tt] RAMP $ramp LOAD 0.5f \
            STEP [::chillvt::spice::number $step] STOP [::chillvt::spice::number [expr {10e-12 + $ramp + 1e-9}]]]] \
        [dict create cell.sp [dict get [::chillvt::kit::subcircuit sky130_fd_sc_hd__nor3_4] text]]
    set results [::chillvt::spice::run [list $short $long $one]]

    set measured [::chillvt::spice::parse_log [::chillvt::read_text [file join $one run.log]] one_edge delay]
    lassign [dict get $measured one_edge] status data
    if {$status ne "values"} {
        error "$one: $data"
    }
    set t1 [dict create short [t1_cell_rise $short $arc [dict get $results $short]] \
        long [t1_cell_rise $long $arc [dict get $results $long]] one_edge [expr {[dict get $data delay] * 1e9}]]
    return $t1
}

test spice-dc-start {the table deck gives the T1 cell_rise of a one-edge deck started from the DC state, within 0.5%} -body {
    set figures [t1_figures]
    list [agree [dict get $figures short] [dict get $figures one_edge]] \
        [format "%.4f %.4f" [dict get $figures short] [dict get $figures one_edge]]
} -match glob -result {1 *}

test spice-settle-free {the T1 cell_rise of the table deck after a settle of 1 ns and of 100 ns agree within 0.5%} -body {
    set figures [t1_figures]
    list [agree [dict get $figures short] [dict get $figures long]] \
        [format "%.4f %.4f" [dict get $figures short] [dict get $figures long]]
} -match glob -result {1 *}

test spice-model-subset {a deck on the model subset prints the same measures, to the last digit, as on the whole section} -body {
    set job [grid_job sky130_fd_sc_hd__nor3_4 {0 6} {0} [file join $work subset]]
    set folder [prepare_job $job]
    set deck [::chillvt::read_text [file join $folder deck.sp]]
    set subset [::chillvt::kit::cell_models tt sky130_fd_sc_hd__nor3_4]
    set whole [file join $work whole]
    ::chillvt::spice::prepare $whole [string map [list ".include \"$subset\"" \
        ".lib \"[::chillvt::kit::model_file]\" tt"] $deck] [dict create cell.sp [::chillvt::read_text [file join $folder cell.sp]]]
    set results [::chillvt::spice::run [list $folder $whole]]
    set logs [lmap run [list $folder $whole] {
        regexp -all -inline -line {^(?:point|delay|first|second|settled)\S*\s.*$} [::chillvt::read_text [file join $run run.log]]
    }]
    list [expr {[lindex $logs 0] eq [lindex $logs 1]}] [llength [lindex $logs 0]] \
        [string match "*sky130.lib.spice*" [::chillvt::read_text [file join $whole deck.sp]]]
} -result {1 18 1}

test spice-missing-vector {a point that reads a measure of an earlier plot fails on ngspice's warning} -body {
    set folder [file join $work missing_vector]
    ::chillvt::spice::prepare $folder [::chillvt::read_text [file join $cases decks missing_vector.sp]] {}
    set results [::chillvt::spice::run [list $folder]]
    dict get [::chillvt::char::run_points $folder [dict get $results $folder] late {first1 second1}] late
} -result {failed {Warning from checkvalid: vector second1 is not available or has zero length.}}

file delete -force $work
test spice-enable-released {ebufn_2 Z starts within 1% of the held rail as TE_B starts to fall, at both levels of A} -body {
    set cell sky130_fd_sc_hd__ebufn_2
    ::chillvt::cell::load $cell
    set enable [lindex [dict get [::chillvt::cell::get $cell] arcs] 1]
    ::chillvt::char::set_output_capacitance tt_025C_1v80 $cell Z 0.0028
    set folders {}
    foreach state {{A 0} {A 1}} {
        set folder [file join $work enable_[::chillvt::cell::state_name $state]]
        ::chillvt::spice::prepare $folder [::chillvt::char::arc_deck $cell $enable $state $corner \
            [list [list e1 0.0531329 0.0059071700 2e-10]]] [dict create cell.sp [dict get [::chillvt::kit::subcircuit $cell] text]]
        lappend folders $folder
    }
    set results [::chillvt::spice::run $folders]
    lmap state {{A 0} {A 1}} folder $folders {
        lassign [dict get [::chillvt::char::run_points $folder [dict get $results $folder] e1 \
            [::chillvt::char::arc_measures $enable]] e1] status data
        set held [expr {[dict get $state A] ? 0.0 : 1.8}]
        list [expr {abs([dict get $data released] - $held) <= 0.018}] \
            [lindex [::chillvt::char::point_values $enable $corner $data $cell $state] 0]
    }
} -result {{1 values} {1 values}}

test spice-bench-load {a three-state output's bench takes its written capacitance off the index, and an index at or below it fails} -body {
    set cell sky130_fd_sc_hd__ebufn_2
    ::chillvt::cell::load $cell
    ::chillvt::cell::load sky130_fd_sc_hd__inv_1
    ::chillvt::char::set_output_capacitance tt_025C_1v80 $cell Z 0.0028
    list [format %.7f [::chillvt::char::bench_load $cell Z tt_025C_1v80 0.0032537]] \
        [::chillvt::char::bench_load sky130_fd_sc_hd__inv_1 Y tt_025C_1v80 0.0005] \
        [lindex [error_of {::chillvt::char::bench_load $cell Z tt_025C_1v80 0.0028}] 0] \
        [lindex [error_of {::chillvt::char::bench_load $cell Z tt_025C_0v61 0.0032537}] 0] \
        [lindex [error_of {::chillvt::char::set_output_capacitance tt_025C_1v80 $cell Z -0.001}] 0]
} -result {0.0004537 0.0005 {CHILLVT TABLE INPUT} {CHILLVT TABLE INPUT} {CHILLVT TABLE INPUT}}

test spice-run-tables-cells {a three-state table and another cell's table after it, in one pool, each take their own cell} -body {
    set cell sky130_fd_sc_hd__ebufn_2
    ::chillvt::char::set_output_capacitance tt_025C_1v80 $cell Z 0.0028
    set jobs {}
    foreach name [list $cell sky130_fd_sc_hd__inv_1] {
        set job [lindex [::chillvt::char::arc_jobs [list $name] $corner] [expr {$name eq $cell ? 1 : 0}]]
        dict set job pending [list [list p0_0 0.0531329 0.0059071700 2e-10]]
        dict set job grid [dict create {0.0531329 0.0059071700} p0_0]
        dict set job index1 0.0531329
        dict set job index2 0.0059071700
        dict set job folder [file join $work cells_[::chillvt::char::short $name]]
        lappend jobs $job
    }
    lassign [::chillvt::char::run_tables $jobs $corner] done
    lmap job $done {lsort [dict keys [dict get $job found p0_0]]}
} -result {{cell_fall fall_transition} {cell_fall cell_rise fall_transition rise_transition}}

test spice-run-stops {the first run that fails stops the pool at once: the running ones are stopped and no further one starts} -body {
    set stand_in [file join $work stand_in.sh]
    ::chillvt::write_text $stand_in "#!/bin/sh\ncase \"\$PWD\" in\n*slow*) exec sleep 60 ;;\n*fail*) exit 4 ;;\nesac\nexit 0\n"
    file attributes $stand_in -permissions 0755
    set ::chillvt::spice::simulator $stand_in
    ::chillvt::set_option jobs 2
    set folders [lmap name {slow fail later} {::chillvt::spice::prepare [file join $work pool $name] "* $name\n" {}}]
    set start [clock milliseconds]
    set failure [error_of {::chillvt::spice::run $folders}]
    list $failure [expr {[clock milliseconds] - $start < 20000}] [file exists [file join $work pool later time.txt]]
} -cleanup {
    set ::chillvt::spice::simulator $simulator
    ::chillvt::set_option jobs 3
} -match glob -result {{{CHILLVT RUN FAILED} {ngspice exited with 4 in */pool/fail: run.log is empty}} 1 0}

test spice-run-refills {a run that ends frees its place in the pool while an earlier run goes on} -body {
    set stand_in [file join $work stand_in_refill.sh]
    ::chillvt::write_text $stand_in "#!/bin/sh\ncase \"\$PWD\" in\n*slow*) sleep 3 ;;\nesac\ndate +%s%N > stamp\n"
    file attributes $stand_in -permissions 0755
    set ::chillvt::spice::simulator $stand_in
    ::chillvt::set_option jobs 2
    set folders [lmap name {slow first second third} {::chillvt::spice::prepare [file join $work refill $name] "* $name\n" {}}]
    ::chillvt::spice::run $folders
    set stamps [lmap name {slow third} {string trim [::chillvt::read_text [file join $work refill $name stamp]]}]
    expr {[lindex $stamps 1] < [lindex $stamps 0]}
} -cleanup {
    set ::chillvt::spice::simulator $simulator
    ::chillvt::set_option jobs 3
} -result 1

test spice-run-no-time-stops {a finished run without its run time is the pool's failure, and one with it is none} -body {
    set saved $::chillvt::spice::finished
    set ::chillvt::spice::finished [dict create a {exit 0 user 0.1 system 0.0 wall 0.2} b {exit 0 user {} system {} wall {}}]
    set results [list [::chillvt::spice::first_failure]]
    set ::chillvt::spice::finished [dict create a {exit 0 user 0.1 system 0.0 wall 0.2}]
    lappend results [::chillvt::spice::first_failure]
} -cleanup {
    set ::chillvt::spice::finished $saved
} -result {{no run time was recorded in b/time.txt} {}}

cleanupTests
