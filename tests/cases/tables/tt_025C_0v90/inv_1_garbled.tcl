# test input written for the writer test: the inv_1 record cut off inside its groups
cell sky130_fd_sc_hd__inv_1
corner tt_025C_0v90
groups {
    {
        output Y related A sense negative_unate type combinational states {{}}
        index1 {0.01 0.5}
        index2 {0.0005 0.05}
        tables {
            cell_rise {{0.0213 0.1837} {0.0874 0.2651}}
            cell_fall {{0.0142 0.09
