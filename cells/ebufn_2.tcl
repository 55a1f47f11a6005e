define_cell sky130_fd_sc_hd__ebufn_2 -function {Z "A"} -three_state {Z "TE_B"}
