define_cell sky130_fd_sc_hd__nor3_4 -function {Y "(!A&!B&!C)"}
