source [file join [file dirname [info script]] setup.tcl]

set work [file join /tmp chillvt_step_[pid]_[clock clicks]]
file mkdir $work
::chillvt::set_option build $work

# two figures agree when they differ by at most 0.5% of the smaller
proc agree {first second} {
    expr {abs($first - $second) <= 0.005 * min(abs($first), abs($second))}
}

# A job of one side state of the arc from related to output, with points
# {TAG TRANSITION LOAD}, each at the settling time of the estimate.
proc step_job {cell corner_name related output sense state points folder} {
    set corner [::chillvt::corner $corner_name]
    ::chillvt::cell::load $cell
    set definition [::chillvt::cell::get $cell]
    foreach arc [dict get $definition arcs] number [lsearch -all [dict get $definition arcs] *] {
        if {[dict get $arc related] eq $related && [dict get $arc output] eq $output
                && [dict get $arc sense] eq $sense && [dict get $arc type] eq "combinational"} {
            break
        }
    }
    set pending [lmap point $points {
        lassign $point tag transition load
        list $tag $transition $load [::chillvt::char::settle_time $cell $arc $state $corner $transition $load]
    }]
    return [dict merge [dict create cell $cell arc $arc arcnumber $number state $state corner $corner] \
        [::chillvt::char::run_fields $pending $folder]]
}

# Runs jobs of one corner through run_tables, and then each point again at a
# tenth of the steps it was taken at, over the same window. Returns one line a
# table that disagrees.
proc tenth_disagreements {jobs} {
    set corner [dict get [lindex $jobs 0] corner]
    lassign [::chillvt::char::run_tables $jobs $corner] jobs
    set tenths [lmap job $jobs {
        set pending [lmap point [dict get $job pending_first] {
            lassign $point tag transition load settle
            list $tag $transition $load $settle [lmap step [dict get $job steps $tag] {expr {$step / 10}}] \
                [dict get $job stops $tag]
        }]
        dict merge $job [::chillvt::char::run_fields $pending [file join [dict get $job folder] tenth]] \
            [dict create settled [dict get $job settled]]
    }]
    lassign [::chillvt::char::run_tables $tenths $corner] tenths
    set lines {}
    foreach job $jobs tenth $tenths {
        dict for {tag values} [dict get $job found] {
            dict for {name value} $values {
                set fine [dict get $tenth found $tag $name]
                if {![agree $value $fine]} {
                    lappend lines [format "%s %s %s: %.5g ns, %.5g ns at a tenth of the step" \
                        [::chillvt::char::short [dict get $job cell]] $tag $name $value $fine]
                }
            }
        }
    }
    return $lines
}

proc first_pending {job} {
    dict set job pending_first [dict get $job pending]
    return $job
}

test step-finer-limit {a step just past a twentieth of its edge is rerun at a fortieth, and one just inside is kept} -body {
    list [::chillvt::char::finer_steps {1.001e-12} {20e-12}] [::chillvt::char::finer_steps {0.999e-12} {20e-12}] \
        [::chillvt::char::finer_steps {1.001e-12 0.999e-12} {20e-12 20e-12}] \
        [::chillvt::char::finer_steps {0.999e-12 1.001e-12} {20e-12 20e-12}]
} -result {5e-13 {} {5e-13 0.999e-12} {0.999e-12 5e-13}}

test step-finer-keeps {only the coarse transient of a point gets the finer step, in either position} -body {
    list [::chillvt::char::finer_steps {1e-9 1e-12} {4e-9 1e-9}] [::chillvt::char::finer_steps {1e-12 1e-9} {1e-9 4e-9}]
} -result {{1e-10 1e-12} {1e-12 1e-10}}

test step-finer-garbled {a missing, garbled, zero or negative step or edge fails} -body {
    list [lindex [error_of {::chillvt::char::finer_steps {1e-12} {}}] 0] \
        [lindex [error_of {::chillvt::char::finer_steps {} {}}] 0] \
        [error_of {::chillvt::char::finer_steps {1e-12} {2.0e-1x}}] \
        [lindex [error_of {::chillvt::char::finer_steps {0} {1e-9}}] 0] \
        [lindex [error_of {::chillvt::char::finer_steps {1e-12} {-1e-9}}] 0]
} -result {{CHILLVT STEP INPUT} {CHILLVT STEP INPUT} {{CHILLVT STEP INPUT} {edge "2.0e-1x" s is not a positive number}} {CHILLVT STEP INPUT} {CHILLVT STEP INPUT}}

test step-edges {the edges of a point from its slew measures in either direction, and a missing measure fails} -body {
    set measured {first1 1.0e-9 second1 1.5e-9 first2 3.0e-9 second2 2.0e-9}
    list [lmap edge [::chillvt::char::measured_edges $measured] {format %.4g $edge}] \
        [format %.4g [::chillvt::char::measured_edges {first 2e-9 second 2.25e-9} {{first second}}]] \
        [error_of {::chillvt::char::measured_edges [dict remove $measured second2]}] \
        [lindex [error_of {::chillvt::char::measured_edges [dict replace $measured first1 1.0.0]}] 0]
} -result {{5e-10 1e-09} 2.5e-10 {{CHILLVT STEP INPUT} {the point has no edge measure second2}} {CHILLVT STEP INPUT}}

test step-disable-floor {a disable point's edge is never shorter than its input's transition, and an output edge may be} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    lassign [dict get [::chillvt::cell::get sky130_fd_sc_hd__ebufn_2] arcs] combinational enable disable
    set derate [dict get [::chillvt::kit::thresholds] slew_derate_from_library]
    set held {first 1.0e-9 second 1.5e-9}
    list [format %.4g [::chillvt::char::point_edges $disable $held 0.4]] \
        [expr {[::chillvt::char::point_edges $disable $held 0.6] == 0.6e-9 * $derate}] \
        [lmap edge [::chillvt::char::point_edges $combinational {first1 1.0e-9 second1 1.5e-9 first2 2.0e-9 second2 2.1e-9} 10.0] {
            format %.4g $edge
        }]
} -result {5e-10 1 {5e-10 1e-10}}

test step-rerun-stops {a rerun ends one edge after its later crossing or its input's upper slew threshold, within the first window, and a disable point keeps its window} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    lassign [dict get [::chillvt::cell::get sky130_fd_sc_hd__ebufn_2] arcs] combinational enable disable
    # on a straight ramp a transition of 0.6 ns ramps for 1 ns, from 10 ps to 1.01 ns
    ::chillvt::edge::use tt_025C_0v90 [::chillvt::edge::ramp_record tt_025C_0v90]
    set ramp [::chillvt::char::ramp 0.6 rise tt_025C_0v90]
    set measured {first1 2.0e-9 second1 2.5e-9 first2 0.6e-9 second2 0.5e-9}
    list [format %.4g $ramp] [lmap stop [::chillvt::char::rerun_stops $combinational $measured 0.6 10e-9 tt_025C_0v90] {format %.4g $stop}] \
        [lmap stop [::chillvt::char::rerun_stops $combinational $measured 0.6 1.2e-9 tt_025C_0v90] {format %.4g $stop}] \
        [lmap stop [::chillvt::char::rerun_stops $enable {first 2.0e-9 second 2.5e-9} 0.6 10e-9 tt_025C_0v90] {format %.4g $stop}] \
        [::chillvt::char::rerun_stops $disable {first 2.0e-9 second 2.5e-9} 0.6 10e-9 tt_025C_0v90]
} -result {1e-09 {3e-09 9.1e-10} {2.21e-09 9.1e-10} 3e-09 {}}

# Finding U1. Two-stage cells regenerate a fast output edge from a slow input,
# and the window's step was coarse against it. Five points at each corner of
# the sample agree within 0.5% with runs at a tenth of the steps that the rule
# took them at: slow-input and fast-input points of buf_1 and ebufn_2 A to Z
# at the kit's heaviest load and nor3_4 A to Y in the middle of its grid at
# 0.76 V, and of fa_2 CIN to SUM at its lightest load, buf_1 at its heaviest
# and nor3_4 in the middle at 1.8 V.
test step-middle-corner {buf_1, ebufn_2 and nor3_4 at 0.76 V agree with a tenth of their step within 0.5%} -body {
    # Z capacitance at 0.76 V as the sample library at 8054d62 writes it
    ::chillvt::char::set_output_capacitance tt_025C_0v76 sky130_fd_sc_hd__ebufn_2 Z 0.002065960526
    set jobs [list \
        [first_pending [step_job sky130_fd_sc_hd__buf_1 tt_025C_0v76 A X positive_unate {} \
            {{slow 1881.245 0.130015} {fast 0.0907799 0.130015}} [file join $work buf_1]]] \
        [first_pending [step_job sky130_fd_sc_hd__ebufn_2 tt_025C_0v76 A Z positive_unate {TE_B 0} \
            {{slow 1881.245 0.128191} {fast 0.0907799 0.128191}} [file join $work ebufn_2]]] \
        [first_pending [step_job sky130_fd_sc_hd__nor3_4 tt_025C_0v76 A Y negative_unate {B 0 C 0} \
            {{middle 8.96704 0.0227857}} [file join $work nor3_4_0v76]]]]
    tenth_disagreements $jobs
} -result {}

test step-nominal {fa_2, buf_1 and nor3_4 at 1.8 V agree with a tenth of their step within 0.5%} -body {
    ::chillvt::kit::liberty sky130_fd_sc_hd__fa_2
    set jobs [list [first_pending [step_job sky130_fd_sc_hd__fa_2 tt_025C_1v80 CIN SUM negative_unate {A 0 B 1} \
            {{slow 1.5 0.0005} {fast 0.01 0.0005}} [file join $work fa_2]]] \
        [first_pending [step_job sky130_fd_sc_hd__buf_1 tt_025C_1v80 A X positive_unate {} \
            {{slow 1.5 0.130015}} [file join $work buf_1_1v80]]] \
        [first_pending [step_job sky130_fd_sc_hd__nor3_4 tt_025C_1v80 A Y negative_unate {B 0 C 0} \
            {{middle 0.1 0.02}} [file join $work nor3_4_1v80]]]]
    tenth_disagreements $jobs
} -result {}

test step-kept-lines {a point's deck leaves out the transient that a rerun keeps, first or second} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__buf_1
    set arc [lindex [dict get [::chillvt::cell::get sky130_fd_sc_hd__buf_1] arcs] 0]
    set corner [::chillvt::corner tt_025C_1v80]
    lmap kept {{} 1 2} {
        set lines [split [::chillvt::char::point_lines p $arc $corner 0.1 0.002 1e-9 {1e-12 2e-12} {3e-10 4e-10} $kept] \n]
        list [llength [lsearch -all -regexp $lines {^tran }]] [lsearch -all -inline -regexp $lines {^meas tran delay}] \
            [lsearch -all -inline -regexp $lines {^tran }]
    }
} -match glob -result {{2 {{meas tran delay1 * rise=1 *} {meas tran delay2 * fall=1 *}} {{tran 1e-12 *} {tran 2e-12 *}}} {1 {{meas tran delay2 * fall=1 *}} {{tran 2e-12 *}}} {1 {{meas tran delay1 * rise=1 *}} {{tran 1e-12 *}}}}

# buf_1's rising output at this point is fine at the first run's step and
# its falling one is not, so the rerun runs only the falling edge.
test step-kept-run {a rerun leaves out the transient whose step was fine, and its values stand from the run before} -body {
    set job [first_pending [step_job sky130_fd_sc_hd__buf_1 tt_025C_1v80 A X positive_unate {} {{p0_1 0.01 0.00126321}} \
        [file join $work kept]]]
    lassign [::chillvt::char::run_tables [list $job] [dict get $job corner]] jobs
    set job [lindex $jobs 0]
    set first [dict get [::chillvt::spice::parse_log [::chillvt::read_text [file join $work kept run.log]] p0_1 \
        $::chillvt::char::measures] p0_1]
    set rerun [split [::chillvt::read_text [file join $work kept pass1 deck.sp]] \n]
    set again [dict get [::chillvt::spice::parse_log [::chillvt::read_text [file join $work kept pass1 run.log]] p0_1 \
        {delay2 first2 second2}] p0_1]
    lassign [dict get $job steps p0_1] rise fall
    list [llength [lsearch -all -regexp $rerun {^tran }]] [llength [lsearch -all -regexp $rerun {delay1}]] \
        [expr {[dict get $job found p0_1 cell_rise] == [dict get [lindex $first 1] delay1] * 1e9}] \
        [expr {[dict get $job found p0_1 cell_fall] == [dict get [lindex $again 1] delay2] * 1e9}] \
        [expr {$rise == [lindex [::chillvt::char::window_steps [dict get $job arc] 0.01 \
            [lindex [dict get $job pending_first] 0 3]] 0]}] [expr {$fall < $rise}]
} -result {1 0 1 1 1 1}

# A refinement point of fa_2 at 1.8 V from make library at d79d0e2, at the
# steps of its step rerun and the settling time of its first retry. ngspice
# stops its falling transient at that exact step on the timestep error, and
# the retry at nine tenths of the steps runs through.
test step-retry-converges {a point that fails to converge at its own steps passes at nine tenths of them} -body {
    ::chillvt::kit::liberty sky130_fd_sc_hd__fa_2
    set job [step_job sky130_fd_sc_hd__fa_2 tt_025C_1v80 A COUT positive_unate {B 1 CIN 0} {} [file join $work converge]]
    set steps {2.01662e-12 1.9695e-12}
    dict set job pending [list [list r1_30 1.5 0.00814365 1.77963e-08 $steps {}]]
    lassign [::chillvt::char::run_tables [list $job] [dict get $job corner]] jobs
    set job [lindex $jobs 0]
    set first [::chillvt::read_text [file join $work converge run.log]]
    list [regexp {Timestep too small} $first] [lsort [dict keys [dict get $job found r1_30]]] \
        [lmap step [dict get $job steps r1_30] original $steps {expr {abs($step / $original - 0.9) < 1e-9}}]
} -result {1 {cell_fall cell_rise fall_transition rise_transition} {1 1}}

# The grid entry of finding U1, held to a value that a fine-step run gave and
# no table produced.
test step-case {buf_1 fall_transition at the U1 grid entry is within 0.5% of its fine-step value} -body {
    set case [::chillvt::read_text [file join $cases steps buf_1_fall_transition.tcl]]
    set job [step_job [dict get $case cell] [dict get $case corner] [dict get $case related] [dict get $case output] \
        [dict get $case sense] [dict get $case state] \
        [list [list u1 [dict get $case transition] [dict get $case load]]] [file join $work case]]
    lassign [::chillvt::char::run_tables [list $job] [dict get $job corner]] jobs
    set value [dict get [lindex $jobs 0] found u1 [dict get $case table]]
    list [agree $value [dict get $case value]] [format %.4f $value]
} -match glob -result {1 *}

# The deck of step_runs' tests: one RC edge a point, at the point's step. The
# edge of the point never does not reach its levels.
proc rc_deck {name points} {
    set lines ""
    foreach point $points {
        set step [::chillvt::spice::number [lindex [dict get $point steps] 0]]
        set scale [expr {[dict get $point tag] eq "never" ? 10 : 1}]
        append lines "echo \"point [dict get $point tag]\"\ntran $step 2n 0 $step\n" \
            "meas tran first when v(out)=[expr {0.2 * $scale}] rise=1\n" \
            "meas tran second when v(out)=[expr {0.8 * $scale}] rise=1\n" \
            "echo \"end [dict get $point tag]\"\n"
    }
    return [list [::chillvt::spice::fill [::chillvt::read_text [file join $::cases decks rc_edge.sp]] \
        [dict create POINTS $lines]] {}]
}

# passes a point with its edge, and asks for one retry of a point that has tries left
proc rc_judge {name point status data} {
    if {$status ne "values"} {
        return [dict create verdict failed reason $data]
    }
    if {[dict exists $point tries] && [dict get $point tries] > 0} {
        return [dict create verdict retry reason "[dict get $point tries] tries left" \
            point [dict replace $point tries [expr {[dict get $point tries] - 1}]]]
    }
    return [dict create verdict values values $data edges [list [expr {[dict get $data second] - [dict get $data first]}]] \
        rerun $point]
}

proc rc_runs {points {retries 0} {judge rc_judge}} {
    set folder [file join $::work rc_[incr ::rc_count]]
    dict get [lindex [::chillvt::char::step_runs [dict create rc [dict create folder $folder points $points \
        measures {first second} kind check later check]] rc_deck $judge $retries] 0] rc
}

test step-runs-rerun {the runner reruns a point whose step is coarser than a twentieth of its edge at a fortieth of it, and keeps a fine one} -body {
    set outcome [rc_runs {{tag coarse steps 50e-12} {tag fine steps 1e-12}}]
    set edge [dict get $outcome found coarse values second]
    set edge [expr {$edge - [dict get $outcome found coarse values first]}]
    list [format %.1f [expr {$edge * 1e12}]] \
        [expr {abs([lindex [dict get $outcome found coarse point steps] 0] * 40 / $edge - 1) < 0.05}] \
        [dict get $outcome found fine point steps] [dict size [dict get $outcome lost]] \
        [file isdirectory [file join $work rc_$::rc_count pass1]]
} -result {138.6 1 1e-12 0 1}

test step-runs-retry {a point that asks for a retry runs again while retries are left, and is lost after} -body {
    list [dict keys [dict get [rc_runs {{tag once steps 1e-12 tries 1}} 1] found]] \
        [dict get [rc_runs {{tag twice steps 1e-12 tries 2}} 1] lost]
} -result {once {twice {1 tries left}}}

test step-runs-limit {a point still coarse after its reruns is lost, naming its step} -body {
    set saved $::chillvt::char::step_reruns
    set ::chillvt::char::step_reruns 0
    set outcome [rc_runs {{tag coarse steps 50e-12}}]
    set ::chillvt::char::step_reruns $saved
    dict get $outcome lost
} -result {coarse {a step of 5e-11 s is still coarser than 1/20 of the edges it measured after 0 reruns}}

test step-runs-garbled {a failed measure is lost with its reason, and a verdict the runner does not know fails} -body {
    proc odd_judge {name point status data} {
        return [dict create verdict maybe]
    }
    list [dict get [rc_runs {{tag never steps 1e-12}}] lost] [error_of {rc_runs {{tag odd steps 1e-12}} 0 odd_judge}]
} -match glob -result {{never {*out of interval}} {{CHILLVT STEP INPUT} {odd: the judge gave no verdict that the runner knows, maybe}}}

test step-runs-retry-log {a retried point is logged as a retry with its reason and again when it passes, and only a point lost after its retries as a failure} -body {
    rename ::chillvt::log ::chillvt::log_saved
    proc ::chillvt::log {text} {
        lappend ::logged [regsub {^.*/(rc_[0-9]+)} $text {\1}]
    }
    set ::logged {}
    rc_runs {{tag once steps 1e-12 tries 1} {tag twice steps 1e-12 tries 2}} 1
    set ::logged
} -cleanup {
    rename ::chillvt::log {}
    rename ::chillvt::log_saved ::chillvt::log
} -match glob -result {{rc_*: 2 points to retry, first once: 1 tries left} {rc_*/pass1: retry passed for once} {rc_*/pass1: 1 points failed, first twice: 1 tries left}}

file delete -force $work
cleanupTests
