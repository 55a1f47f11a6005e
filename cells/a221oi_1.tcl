define_cell sky130_fd_sc_hd__a221oi_1 -function {Y "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"}
