# bin/chillvt check_three_state ?CORNER LIBRARY NAME?, check_three_state library or
# check_three_state built: ebufn_2's timing groups at off-grid points against direct
# runs, and its disable tables at one grid point against a capacitor hold, in the
# fixed sample's libraries, in the library given, in the committed library or in the
# build of make library at each of its corners, with the rows in
# build/reports/three_state_NAME_CORNER.tcl and disable_hold_NAME_CORNER.tcl. A group
# that the build left out, as its run record says, is named and not run.
source [root flows sample.tcl]
set cell sky130_fd_sc_hd__ebufn_2
if {[llength $arguments] == 3 || $arguments eq "library"} {
    set checks [lmap check [library_checks $arguments check_three_state] {concat $check [list {}]}]
} elseif {$arguments eq "built"} {
    set run [report::read_run [build library run.tcl] "bin/chillvt library"]
    set checks [lmap check [library_checks $arguments check_three_state] {
        concat $check [list [lmap part [dict get $run by_corner [lindex $check 0] left_out] {dict get $part key}]]
    }]
} elseif {![llength $arguments]} {
    set run [report::read_run [build lib run.tcl] "bin/chillvt ci"]
    set checks [lmap corner $sample_corners {
        list $corner [build lib $corner chillvt_$corner.lib] lib \
            [lmap part [dict get $run by_corner $corner left_out] {dict get $part key}]
    }]
} else {
    fail USAGE "bin/chillvt check_three_state ?CORNER LIBRARY NAME?"
}

set failed 0
foreach check $checks {
    lassign $check corner path name left_out
    foreach key $left_out {
        if {[string match [char::short $cell]/* $key]} {
            puts "left out  $key, which stands on signoff/pending"
        }
    }
    set rows [check_three_state $corner $cell $path $left_out]
    write_text [build reports three_state_${name}_$corner.tcl] "[list path $path left_out $left_out rows $rows]\n"
    foreach row $rows {
        lassign $row group tag transition load table value reference error share pass
        puts [format "%s  %s %s %s at %.4g ns, %.4g pF: table %.5g ns, direct %.5g ns, share of bound %.2f" \
            [expr {$pass ? "pass" : "FAIL"}] $corner $group $table $transition $load $value $reference $share]
        if {!$pass} {
            set failed 1
        }
    }

    # the disable time on a capacitor hold, unless the group is left out
    if {[lsearch -glob $left_out [char::short $cell]/*/three_state_disable/*] >= 0} {
        puts "left out  the disable time on a capacitor hold at $corner is not run"
        continue
    }
    set rows [check_disable_hold $corner $cell $path]
    write_text [build reports disable_hold_${name}_$corner.tcl] "[list path $path rows $rows]\n"
    foreach row $rows {
        lassign $row group state table transition value second share exchanged pass
        puts [format "%s  %s %s %s %s at %.4g ns: table %.5g ns, capacitor hold %.5g ns, share of bound %.2f, exchanged %.2f" \
            [expr {$pass ? "pass" : "FAIL"}] $corner $group $state $table $transition $value $second $share $exchanged]
        if {!$pass} {
            set failed 1
        }
    }
}
if {$failed} {
    fail {PROOF FAILED} "a three-state timing group misses its direct runs or its capacitor hold"
}
