define_cell sky130_fd_sc_hd__inv_1 -function {Y "(!A)"}
