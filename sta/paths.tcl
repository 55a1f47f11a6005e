# Each path names its netlist in sta/paths, then its stages from the input
# port in to the output port out, each as instance, input pin, output pin
# and timing sense. Every other input of a stage is an input port that the
# check ties to the side state that the library's tables record as worst.
# nor_light times inv_1 and nand2_1 B after nor3_4 outputs that drive one
# input alone, the drivers whose edges the written input edge fits worst.
# In fanout_four and fanout_eight each net also drives three or seven inv_1
# inputs whose outputs are open, so that receivers switch within the edge
# that drives them.
inverters {
    {u1 A Y negative_unate} {u2 A Y negative_unate} {u3 A Y negative_unate} {u4 A Y negative_unate}
    {u5 A Y negative_unate} {u6 A Y negative_unate} {u7 A Y negative_unate} {u8 A Y negative_unate}
    {u9 A Y negative_unate} {u10 A Y negative_unate} {u11 A Y negative_unate}
}
nand_nor_a {
    {u1 A Y negative_unate} {u2 A Y negative_unate} {u3 A X positive_unate} {u4 A Y negative_unate}
}
nand_nor_b {
    {u1 B Y negative_unate} {u2 B Y negative_unate} {u3 A Y negative_unate}
}
nor_c {
    {u1 A Y negative_unate} {u2 C Y negative_unate} {u3 A Y negative_unate}
}
nor_light {
    {u1 A Y negative_unate} {u2 A Y negative_unate} {u3 A Y negative_unate} {u4 A Y negative_unate}
    {u5 B Y negative_unate}
}
xnor_a {
    {u1 A Y negative_unate} {u2 A Y positive_unate} {u3 A Y negative_unate}
}
xnor_b {
    {u1 B Y positive_unate} {u2 B Y negative_unate} {u3 A X positive_unate}
}
buffer_data {
    {u1 A Y negative_unate} {u2 A Z positive_unate} {u3 A Y negative_unate}
}
buffer_enable {
    {u1 TE_B Z negative_unate} {u2 A Y negative_unate} {u3 A X positive_unate}
}
mixed {
    {u1 A Y negative_unate} {u2 B Y negative_unate} {u3 C Y negative_unate} {u4 A Y negative_unate}
    {u5 A X positive_unate} {u6 A Z positive_unate} {u7 A Y negative_unate} {u8 A Y negative_unate}
}
and_or_inputs {
    {u1 A1 Y negative_unate} {u2 A2 Y negative_unate} {u3 B1 Y negative_unate} {u4 B2 Y negative_unate}
    {u5 C1 Y negative_unate} {u6 A Y negative_unate}
}
mux_inputs {
    {u1 A0 Y negative_unate} {u2 A1 Y negative_unate} {u3 S Y negative_unate} {u4 S Y positive_unate}
    {u5 A Y negative_unate}
}
adder_sum_a {
    {u1 A SUM negative_unate} {u2 B SUM positive_unate} {u3 CIN SUM negative_unate} {u4 A Y negative_unate}
}
adder_sum_b {
    {u1 A SUM positive_unate} {u2 B SUM negative_unate} {u3 CIN SUM positive_unate} {u4 A Y negative_unate}
}
adder_carry {
    {u1 A COUT positive_unate} {u2 B COUT positive_unate} {u3 CIN COUT positive_unate} {u4 A Y negative_unate}
}
fanout_four {
    {u1 A Y negative_unate} {u2 A Y negative_unate} {u3 A Y negative_unate} {u4 A Y negative_unate}
    {u5 A Y negative_unate} {u6 A Y negative_unate} {u7 A Y negative_unate} {u8 A Y negative_unate}
}
fanout_eight {
    {u1 A Y negative_unate} {u2 A Y negative_unate} {u3 A Y negative_unate} {u4 A Y negative_unate}
    {u5 A Y negative_unate} {u6 A Y negative_unate} {u7 A Y negative_unate} {u8 A Y negative_unate}
}
