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
value 17.741
source {ngspice driven by the written edge of edges/tt_025C_0v76.tcl, at source revision 9ee65f3, gave 17.7411 ns at a maximum step of 0.05 ns, 17.7415 ns at 0.1 ns and 17.7430 ns at 0.2 ns. With the straight ramp that the benches drove before, the value was 16.671 ns}
