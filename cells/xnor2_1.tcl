define_cell sky130_fd_sc_hd__xnor2_1 -function {Y "(!A&!B) | (A&B)"}
