# bin/chillvt disable_study ?PATH?: ebufn_2's disable tables over a sweep of input
# transitions at the three near-threshold supplies, by the lag and by the last fall of
# the holding current to 10% and to 50% of its on value, and on a capacitor hold at one
# point of each supply
set output [expr {[llength $argv] ? [lindex $argv 0] : [root reports disable_study.md]}]
source [root flows sample.tcl]
set_option runs [file join study disable runs]
set cell sky130_fd_sc_hd__ebufn_2
foreach name $sample_cells {
    cell::load $name
}
kit::liberty $sample_cells
foreach arc [dict get [cell::get $cell] arcs] {
    if {[dict get $arc type] eq "three_state_disable"} {
        break
    }
}
set fits [estimate::load_fits]
set supplies [estimate::check_supplies $fits $near_threshold]

# sweep points, rounds of midpoints and the settling time of each point, which
# is the build's widened once, as a retry of the build would widen it
set sweep_points 32
set study_rounds 10
set definitions {lag previous half}
set labels [dict create lag "lag, this definition" previous "last fall to 10%, the definition before" \
    half "last fall to 50%"]

set corners {}
set sweeps [dict create]
set hold_points [dict create]
foreach supply $supplies {
    set corner [corner [estimate::corner_name $supply]]
    lappend corners $corner
    char::output_capacitances [list $cell] $corner
    set index [estimate::transition_index $corner $sample_cells]
    set low [lindex $index 0]
    set high [lindex $index end]
    set transitions [estimate::geometric_index $low $high [expr {($high / $low) ** (1.0 / ($sweep_points - 1))}]]
    foreach state [dict get $arc states] {
        dict set sweeps [dict get $corner name] $state [dict create pending $transitions found [dict create]]
    }
    dict set hold_points [dict get $corner name] [lindex $transitions 2]
}

# rounds: run the pending points, then add midpoints on both sides of each point that misses
set load ""
for {set round 0} {$round <= $study_rounds} {incr round} {
    set runs {}
    foreach corner $corners {
        set load [lindex [char::grid $cell $arc $corner $sample_cells] 1 0]
        foreach state [dict get $arc states] {
            set pending [dict get $sweeps [dict get $corner name] $state pending]
            if {![llength $pending]} {
                continue
            }
            set points {}
            foreach transition $pending {
                set settle [expr {$char::widen * [char::settle_time $cell $arc $state $corner $transition $load]}]
                set ramp [char::ramp $transition [char::related_edge $arc] [dict get $corner name]]
                set step [expr {min($ramp / 50, ($ramp + $settle) / 4000)}]
                lappend points [list s[llength $points] $transition $load $settle [list $step]]
            }
            set deck [char::arc_deck $cell $arc $state $corner $points]
            set deck [string map [list "echo \"end " "[proof::level_lines [cell::driven_level $cell $arc $state]]\necho \"end "] $deck]
            set folder [build [option runs] [dict get $corner name] round$round [cell::state_name $state]]
            spice::prepare $folder $deck [dict create cell.sp [dict get [kit::subcircuit $cell] text]]
            lappend runs [list $corner $state $folder $points]
        }
    }
    if {![llength $runs]} {
        break
    }
    set results [spice::run [lmap run $runs {lindex $run 2}]]
    foreach run $runs {
        lassign $run corner state folder points
        set measured [char::run_points $folder [dict get $results $folder] [lmap point $points {lindex $point 0}] \
            [concat [char::arc_measures $arc] {input previous half}]]
        set found [dict get $sweeps [dict get $corner name] $state found]
        foreach point $points {
            lassign $point tag transition
            lassign [dict get $measured $tag] status data
            if {$status eq "values"} {
                lassign [char::point_values $arc $corner $data $cell $state] status values
            } else {
                set values $data
            }
            if {$status ne "values"} {
                fail {PROOF FAILED} "[dict get $corner name] [cell::state_name $state] at $transition ns: $values"
            }
            set input [dict get $data input]
            dict set found $transition [dict create lag [lindex $values 1] \
                previous [expr {([dict get $data previous] - $input) * 1e9}] half [expr {([dict get $data half] - $input) * 1e9}]]
        }
        dict set sweeps [dict get $corner name] $state found $found
        dict set sweeps [dict get $corner name] $state pending {}
    }
    if {$round == $study_rounds} {
        break
    }

    # midpoints around each point that misses by any definition
    dict for {name states} $sweeps {
        dict for {state sweep} $states {
            set found [dict get $sweep found]
            set transitions [lsort -real [dict keys $found]]
            set wanted {}
            foreach definition $definitions {
                set rows [proof::continuity $transitions [lmap transition $transitions {dict get $found $transition $definition}]]
                foreach row $rows k [lsearch -all $rows *] {
                    if {[lindex $row 3] > 1.0} {
                        lappend wanted [format %.6g [expr {sqrt([lindex $transitions $k] * [lindex $transitions $k+1])}]] \
                            [format %.6g [expr {sqrt([lindex $transitions $k+1] * [lindex $transitions $k+2])}]]
                    }
                }
            }
            set wanted [lmap transition [lsort -real -unique $wanted] {
                expr {[dict exists $found $transition] ? [continue] : $transition}
            }]
            dict set sweeps $name $state pending $wanted
        }
    }
}

# the capacitor hold at the third point of each sweep
set holds [dict create]
foreach corner $corners {
    set points [dict create]
    foreach state [dict get $arc states] {
        dict set points $state [dict get $hold_points [dict get $corner name]]
    }
    dict set holds [dict get $corner name] [list $points [proof::hold_delays $cell $arc $corner $points study]]
}

set lines {}
lappend lines "# Continuity of the disable time" ""
lappend lines "Generated by bin/chillvt disable_study at source revision [git_revision]. Edit the flow, not this file." ""
lappend lines [format "The study runs the three_state_disable tables of %s (TE_B to Z) at the three near-threshold supplies, %s V, at the table's load of %s pF. Each side state starts from %d input transitions in geometric steps from the first to the last value of the supply's transition index. Each point is set against the line through its two neighbours, by 5%% or 2 ps of its value, whichever is larger, and the share of that bound is given. Where a point misses by any definition, the geometric midpoints on both sides of it are added and run, for at most %d rounds. A smooth curve's distance from that line falls with the square of the spacing, and a jump's does not. The three definitions are measured in the same transients. The lag is the definition of the build (doc/manual.rst, Disable time). The last fall of the holding current to 10%% of its on value is the rule that the build used before it, and the last fall to 50%% is a level in the steep part of the fall. Every point runs at a fixed maximum step of the smaller of a fiftieth of its input ramp and a four-thousandth of its window, with the build's settling time widened %g times." \
    [char::short $cell] [join $supplies {, }] $load $sweep_points $study_rounds $char::widen] ""
lappend lines "| corner | table | state | definition | points | worst share | at input transition (ns) | value there (ns) | line there (ns) | verdict |" \
    "|---|---|---|---|---|---|---|---|---|---|"
set missed 0
dict for {name states} $sweeps {
    dict for {state sweep} $states {
        set found [dict get $sweep found]
        set transitions [lsort -real [dict keys $found]]
        foreach definition $definitions {
            set rows [proof::continuity $transitions [lmap transition $transitions {dict get $found $transition $definition}]]
            lassign [proof::continuity_worst $rows] transition value line share
            set pass [expr {$share <= 1.0}]
            if {$definition eq "lag" && !$pass} {
                set missed 1
            }
            lappend lines [format "| %s | %s | %s | %s | %d | %.2f | %.6g | %.5g | %.5g | %s |" $name \
                [char::state_tables $cell $arc $state] [cell::state_name $state] [dict get $labels $definition] \
                [llength $transitions] $share $transition $value $line [expr {$pass ? "continuous" : "jumps"}]]
        }
    }
}
lappend lines "" "## Second method at one point" ""
lappend lines "The capacitor hold leaves Z on a 0.1 pF capacitor from the start of the input edge, at reltol 1e-6, and takes the driver's charge from the move of Z (bin/chillvt check_three_state runs it on the written tables, doc/manual.rst, Verification). Here it is set against the lag at the third point of each sweep. The exchanged share is that of the other table's figure, which must pass 1 for the point to tell the tables apart." ""
lappend lines "| corner | table | input transition (ns) | lag (ns) | capacitor hold (ns) | share of bound | exchanged share |" \
    "|---|---|---|---|---|---|---|"
dict for {name hold} $holds {
    lassign $hold points delays
    foreach state [dict get $arc states] {
        set other [lsearch -inline -not -exact [dict get $arc states] $state]
        set value [dict get $sweeps $name $state found [dict get $points $state] lag]
        set second [dict get $delays $state]
        set swapped [dict get $sweeps $name $other found [dict get $points $other] lag]
        set share [expr {abs($value - $second) / [refine::bound $second]}]
        if {$share > 1.0} {
            set missed 1
        }
        lappend lines [format "| %s | %s | %.6g | %.5g | %.5g | %.2f | %.2f |" $name [char::state_tables $cell $arc $state] \
            [dict get $points $state] $value $second $share [expr {abs($swapped - $second) / [refine::bound $second]}]]
    }
}
write_text [build study disable sweeps.tcl] "$sweeps\n"
write_text $output "[join $lines \n]\n"
puts "wrote $output"
if {$missed} {
    fail {PROOF FAILED} "the lag jumps or misses its capacitor hold at a near-threshold supply"
}
