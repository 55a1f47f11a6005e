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

cleanupTests
