define_cell sky130_fd_sc_hd__fa_2 -function {COUT "(A&B) | (A&CIN) | (B&CIN)" SUM "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}
