source [file join [file dirname [info script]] setup.tcl]

proc arcs_of {cell} {
    ::chillvt::cell::load $cell
    lmap arc [dict get [::chillvt::cell::get $cell] arcs] {
        list [dict get $arc related] [dict get $arc output] [dict get $arc sense] [llength [dict get $arc states]]
    }
}

test cell-fa2 {fa_2 has two outputs, COUT positive in each input and SUM in both senses of each} -body {
    arcs_of sky130_fd_sc_hd__fa_2
} -result {{A COUT positive_unate 2} {B COUT positive_unate 2} {CIN COUT positive_unate 2} {A SUM negative_unate 2} {A SUM positive_unate 2} {B SUM negative_unate 2} {B SUM positive_unate 2} {CIN SUM negative_unate 2} {CIN SUM positive_unate 2}}

test cell-xnor2 {each input of xnor2_1 gives exactly two timing groups, one a sense} -body {
    arcs_of sky130_fd_sc_hd__xnor2_1
} -result {{A Y negative_unate 1} {A Y positive_unate 1} {B Y negative_unate 1} {B Y positive_unate 1}}

test cell-mux2i {mux2i_1 data inputs are negative unate and S gives one group a sense} -body {
    arcs_of sky130_fd_sc_hd__mux2i_1
} -result {{A0 Y negative_unate 2} {A1 Y negative_unate 2} {S Y negative_unate 1} {S Y positive_unate 1}}

test cell-a221oi {a221oi_1 inputs are negative unate with every sensitising side state} -body {
    arcs_of sky130_fd_sc_hd__a221oi_1
} -result {{A1 Y negative_unate 3} {A2 Y negative_unate 3} {B1 Y negative_unate 3} {B2 Y negative_unate 3} {C1 Y negative_unate 9}}

test cell-ebufn2 {ebufn_2 gives A to Z with the driver on, and TE_B enable and disable arcs over both levels of A} -body {
    ::chillvt::cell::load sky130_fd_sc_hd__ebufn_2
    lmap arc [dict get [::chillvt::cell::get sky130_fd_sc_hd__ebufn_2] arcs] {
        list [dict get $arc related] [dict get $arc type] [dict get $arc sense] [dict get $arc states]
    }
} -result {{A combinational positive_unate {{TE_B 0}}} {TE_B three_state_enable negative_unate {{A 0} {A 1}}} {TE_B three_state_disable positive_unate {{A 0} {A 1}}}}

test cell-three-state-tables {an enable state gives the edge it drives to, a disable state cell_rise from 0 and cell_fall from 1} -body {
    set cell sky130_fd_sc_hd__ebufn_2
    ::chillvt::cell::load $cell
    lassign [dict get [::chillvt::cell::get $cell] arcs] combinational enable disable
    lmap arc [list $enable $disable] {
        lmap state {{A 0} {A 1}} {::chillvt::char::state_tables $cell $arc $state}
    }
} -result {{{cell_fall fall_transition} {cell_rise rise_transition}} {cell_rise cell_fall}}

test cell-three-state-active-high {an active-high enable gives a positive enable and a negative disable sense} -body {
    set saved $::chillvt::cell::cells
    ::chillvt::define_cell sky130_fd_sc_hd__ebufn_2 -function {Z "!A"} -three_state {Z "!TE_B"}
    set result [lmap arc [dict get [::chillvt::cell::get sky130_fd_sc_hd__ebufn_2] arcs] {
        list [dict get $arc type] [dict get $arc sense] [expr {[dict exists $arc enable_level] ? [dict get $arc enable_level] : "-"}] [dict get $arc states]
    }]
    set ::chillvt::cell::cells $saved
    set result
} -result {{combinational negative_unate - {{TE_B 1}}} {three_state_enable positive_unate 1 {{A 0} {A 1}}} {three_state_disable negative_unate 1 {{A 0} {A 1}}}}

test cell-three-state-shared-pin {a pin in both the function and the three_state condition is refused} -body {
    set saved $::chillvt::cell::cells
    set code [catch {::chillvt::define_cell sky130_fd_sc_hd__ebufn_2 -function {Z "A&TE_B"} -three_state {Z "TE_B"}} message options]
    set ::chillvt::cell::cells $saved
    list $code [dict get $options -errorcode]
} -result {1 {CHILLVT CELL DEFINITION}}

# a job of one point row by two load columns, giving the tables named
proc fake_job {tables values} {
    set found [dict create]
    foreach tag {p0_0 p0_1} column {0 1} {
        foreach name $tables {
            dict set found $tag $name [lindex $values $column]
        }
    }
    dict create tables $tables index1 {0.1} index2 {0.001 0.002} \
        grid [dict create {0.1 0.001} p0_0 {0.1 0.002} p0_1] found $found
}

test cell-worst-over-states {each table is the worst of the states that give it, and the recorded state is a position among all of them, in both orders} -body {
    set both [fake_job {cell_rise cell_fall} {0.30 0.10}]
    set rise [fake_job {cell_rise} {0.20 0.40}]
    lmap jobs [list [list $both $rise] [list $rise $both]] {
        ::chillvt::char::worst_over_states $jobs
    }
} -result {{{cell_rise {{0.30 0.40}} cell_fall {{0.30 0.10}}} {cell_rise {{0 1}} cell_fall {{0 0}}}} {{cell_rise {{0.30 0.40}} cell_fall {{0.30 0.10}}} {cell_rise {{1 0}} cell_fall {{1 1}}}}}

cleanupTests
