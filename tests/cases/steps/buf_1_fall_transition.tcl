finding U1
cell sky130_fd_sc_hd__buf_1
corner tt_025C_0v76
related A
output X
sense positive_unate
state {}
table fall_transition
transition 388.2265
load 0.0514623
value 16.671
source {ngspice at a maximum step of 0.05 ns gave 16.6712 ns, at 0.1 ns 16.6715 ns and at 0.2 ns 16.6730 ns, where the window's step of 5.27 ns gave 17.5572 ns}
