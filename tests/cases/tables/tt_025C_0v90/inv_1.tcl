# test input written for the writer test, not a characterisation result
cell sky130_fd_sc_hd__inv_1
corner tt_025C_0v90
left_out {}
groups {
    {
        output Y related A sense negative_unate type combinational states {{}}
        index1 {0.01 0.5}
        index2 {0.0005 0.05}
        tables {
            cell_rise {{0.0213 0.1837} {0.0874 0.2651}}
            cell_fall {{0.0142 0.0968} {0.0551 0.1529}}
            rise_transition {{0.0186 0.2417} {0.0935 0.2702}}
            fall_transition {{0.0079 0.1043} {0.0618 0.1386}}
        }
        worst {
            cell_rise {{0 0} {0 0}}
            cell_fall {{0 0} {0 0}}
            rise_transition {{0 0} {0 0}}
            fall_transition {{0 0} {0 0}}
        }
    }
}
capacitance {
    A {rise_capacitance 0.00231 fall_capacitance 0.00227 capacitance 0.00229 state {} transition 0.5 load 0.0005}
}
leakage {{{A 0} 0.000112} {{A 1} 0.00139}}
