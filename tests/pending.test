source [file join [file dirname [info script]] setup.tcl]

set script [file join $root scripts pending.tcl]

# exit status and output of the pending check on one list
proc pending {name} {
    global script cases
    set path [file join $cases pending $name]
    if {[catch {exec [info nameofexecutable] $script $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list error $code $output]
        }
        # exec adds its own line after the script's output
        return [list [lindex $code 2] [string trimright [string map {"child process exited abnormally" ""} $output]]]
    }
    return [list 0 $output]
}

# the same, with run records from tests/cases/pending/runs
proc pending_with {name args} {
    global script cases
    set records [lmap record $args {file join $cases pending runs $record}]
    if {[catch {exec [info nameofexecutable] $script [file join $cases pending $name] {*}$records 2>@1} output options]} {
        return [list 1 [string trimright [string map {"child process exited abnormally" ""} $output]]]
    }
    return [list 0 $output]
}

test pending-good {a list of keys and reasons passes and counts its rows} -body {
    pending good
} -result {0 {pending: 3 rows}}

test pending-empty {a list of comments and blank lines passes with no row} -body {
    pending empty
} -result {0 {pending: 0 rows}}

test pending-present {a presence row passes} -body {
    pending present
} -result {0 {pending: 1 rows}}

test pending-near-gates {a gate name elsewhere than the second part is no gate} -body {
    pending near_gates
} -result {0 {pending: 2 rows}}

test pending-reference {the kit median gate may not be pending} -body {
    pending gate_reference
} -result {1 {pending: accuracy gate on the pending list: chillvt:reference
pending: 1 rows}}

test pending-arcs {the unseen points gate may not be pending} -body {
    pending gate_arcs
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs:x
pending: 1 rows}}

test pending-paths {the timed paths gate may not be pending} -body {
    pending gate_paths
} -result {1 {pending: accuracy gate on the pending list: chillvt:paths
pending: 1 rows}}

test pending-gate-present {a gate row written as a presence row still fails} -body {
    pending gate_present
} -result {1 {pending: accuracy gate on the pending list: chillvt:paths:chain_a221oi/present
pending: 1 rows}}

test pending-no-reason {a key without a reason fails} -body {
    pending no_reason
} -result {1 {pending: not a row of a key and a reason: chillvt:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v80/present
pending: 0 rows}}

test pending-missing {a missing list fails} -body {
    lassign [pending absent] status output
    list $status [string match "pending: cannot read *absent" $output]
} -result {1 1}

test pending-tool-arcs {a 'tool:' row on an arcs item that names the standing check passes} -body {
    pending tool_arcs
} -result {0 {pending: 2 rows
pending: 2 of them 'tool:' rows on signoff arcs items, with bin/chillvt check_three_state standing in}}

test pending-tool-unnamed {a 'tool:' row on an arcs item that names no standing check fails} -body {
    pending tool_arcs_unnamed
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise
pending: 1 rows}}

test pending-tool-prefix {an arcs row that names the check but does not start with 'tool:' fails} -body {
    pending tool_arcs_no_prefix
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/A-Z/rise
pending: 1 rows}}

test pending-tool-whole {a 'tool:' row on the whole arcs check, not one item, fails} -body {
    pending tool_arcs_whole
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs
pending: 1 rows}}

test pending-tool-reference {a 'tool:' row on the kit median fails} -body {
    pending tool_reference
} -result {1 {pending: accuracy gate on the pending list: chillvt:reference
pending: 1 rows}}

test pending-left-out-listed {a part that the build left out passes when it stands on the list} -body {
    pending_with left_out left_out.tcl
} -result {0 {pending: 1 rows
pending: 1 parts left out in 1 run records}}

test pending-left-out-unlisted {a part that the build left out fails when it is not listed} -body {
    pending_with good left_out.tcl
} -match glob -result {1 {pending: left out by the build but not listed: sow:left_out:ebufn_2/tt_025C_0v76/TE_B-Z/three_state_disable/positive_unate
*}}

test pending-left-out-written {a part listed as left out that the build wrote fails, and one of a cell it did not build is not judged} -body {
    pending_with left_out_extra left_out.tcl
} -result {1 {pending: listed as left out but written by the build: sow:left_out:ebufn_2/tt_025C_1v80/TE_B-Z/three_state_disable/positive_unate
pending: 3 rows
pending: 1 parts left out in 1 run records}}

test pending-left-out-records {a missing or garbled run record fails} -body {
    list [pending_with left_out absent.tcl] [lindex [pending_with left_out garbled.tcl] 0]
} -match glob -result {{1 {pending: cannot read run record *absent.tcl
*}} 1}

test pending-tool-other-cell {a 'tool:' row on an arcs item of a cell that the standing check does not run fails} -body {
    pending tool_arcs_other_cell
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/A-Y/rise
pending: 1 rows}}

test pending-tool-capacitance {a 'tool:' row on a capacitance item of ebufn_2 that names the pin check passes beside one on a delay} -body {
    pending tool_capacitance
} -result {0 {pending: 2 rows
pending: 1 of them 'tool:' rows on signoff arcs items, with bin/chillvt check_pins standing in
pending: 1 of them 'tool:' rows on signoff arcs items, with bin/chillvt check_three_state standing in}}

test pending-tool-capacitance-check {a 'tool:' row on a capacitance item that names the three-state check fails} -body {
    pending tool_capacitance_wrong_check
} -result {1 {pending: accuracy gate on the pending list: chillvt:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/capacitance/TE_B
pending: 1 rows}}

cleanupTests
