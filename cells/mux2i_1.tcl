define_cell sky130_fd_sc_hd__mux2i_1 -function {Y "(!A0&!S) | (!A1&S)"}
