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

cleanupTests
