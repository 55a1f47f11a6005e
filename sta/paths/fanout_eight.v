module fanout_eight(in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire l1_1_y;
  wire l1_2_y;
  wire l1_3_y;
  wire l1_4_y;
  wire l1_5_y;
  wire l1_6_y;
  wire l1_7_y;
  wire l2_1_y;
  wire l2_2_y;
  wire l2_3_y;
  wire l2_4_y;
  wire l2_5_y;
  wire l2_6_y;
  wire l2_7_y;
  wire l3_1_y;
  wire l3_2_y;
  wire l3_3_y;
  wire l3_4_y;
  wire l3_5_y;
  wire l3_6_y;
  wire l3_7_y;
  wire l4_1_y;
  wire l4_2_y;
  wire l4_3_y;
  wire l4_4_y;
  wire l4_5_y;
  wire l4_6_y;
  wire l4_7_y;
  wire l5_1_y;
  wire l5_2_y;
  wire l5_3_y;
  wire l5_4_y;
  wire l5_5_y;
  wire l5_6_y;
  wire l5_7_y;
  wire l6_1_y;
  wire l6_2_y;
  wire l6_3_y;
  wire l6_4_y;
  wire l6_5_y;
  wire l6_6_y;
  wire l6_7_y;
  wire l7_1_y;
  wire l7_2_y;
  wire l7_3_y;
  wire l7_4_y;
  wire l7_5_y;
  wire l7_6_y;
  wire l7_7_y;
  wire l8_1_y;
  wire l8_2_y;
  wire l8_3_y;
  wire l8_4_y;
  wire l8_5_y;
  wire l8_6_y;
  wire l8_7_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 l1_1 (
    .A(n1),
    .Y(l1_1_y)
  );
  sky130_fd_sc_hd__inv_1 l1_2 (
    .A(n1),
    .Y(l1_2_y)
  );
  sky130_fd_sc_hd__inv_1 l1_3 (
    .A(n1),
    .Y(l1_3_y)
  );
  sky130_fd_sc_hd__inv_1 l1_4 (
    .A(n1),
    .Y(l1_4_y)
  );
  sky130_fd_sc_hd__inv_1 l1_5 (
    .A(n1),
    .Y(l1_5_y)
  );
  sky130_fd_sc_hd__inv_1 l1_6 (
    .A(n1),
    .Y(l1_6_y)
  );
  sky130_fd_sc_hd__inv_1 l1_7 (
    .A(n1),
    .Y(l1_7_y)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 l2_1 (
    .A(n2),
    .Y(l2_1_y)
  );
  sky130_fd_sc_hd__inv_1 l2_2 (
    .A(n2),
    .Y(l2_2_y)
  );
  sky130_fd_sc_hd__inv_1 l2_3 (
    .A(n2),
    .Y(l2_3_y)
  );
  sky130_fd_sc_hd__inv_1 l2_4 (
    .A(n2),
    .Y(l2_4_y)
  );
  sky130_fd_sc_hd__inv_1 l2_5 (
    .A(n2),
    .Y(l2_5_y)
  );
  sky130_fd_sc_hd__inv_1 l2_6 (
    .A(n2),
    .Y(l2_6_y)
  );
  sky130_fd_sc_hd__inv_1 l2_7 (
    .A(n2),
    .Y(l2_7_y)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__inv_1 l3_1 (
    .A(n3),
    .Y(l3_1_y)
  );
  sky130_fd_sc_hd__inv_1 l3_2 (
    .A(n3),
    .Y(l3_2_y)
  );
  sky130_fd_sc_hd__inv_1 l3_3 (
    .A(n3),
    .Y(l3_3_y)
  );
  sky130_fd_sc_hd__inv_1 l3_4 (
    .A(n3),
    .Y(l3_4_y)
  );
  sky130_fd_sc_hd__inv_1 l3_5 (
    .A(n3),
    .Y(l3_5_y)
  );
  sky130_fd_sc_hd__inv_1 l3_6 (
    .A(n3),
    .Y(l3_6_y)
  );
  sky130_fd_sc_hd__inv_1 l3_7 (
    .A(n3),
    .Y(l3_7_y)
  );
  sky130_fd_sc_hd__inv_1 u4 (
    .A(n3),
    .Y(n4)
  );
  sky130_fd_sc_hd__inv_1 l4_1 (
    .A(n4),
    .Y(l4_1_y)
  );
  sky130_fd_sc_hd__inv_1 l4_2 (
    .A(n4),
    .Y(l4_2_y)
  );
  sky130_fd_sc_hd__inv_1 l4_3 (
    .A(n4),
    .Y(l4_3_y)
  );
  sky130_fd_sc_hd__inv_1 l4_4 (
    .A(n4),
    .Y(l4_4_y)
  );
  sky130_fd_sc_hd__inv_1 l4_5 (
    .A(n4),
    .Y(l4_5_y)
  );
  sky130_fd_sc_hd__inv_1 l4_6 (
    .A(n4),
    .Y(l4_6_y)
  );
  sky130_fd_sc_hd__inv_1 l4_7 (
    .A(n4),
    .Y(l4_7_y)
  );
  sky130_fd_sc_hd__inv_1 u5 (
    .A(n4),
    .Y(n5)
  );
  sky130_fd_sc_hd__inv_1 l5_1 (
    .A(n5),
    .Y(l5_1_y)
  );
  sky130_fd_sc_hd__inv_1 l5_2 (
    .A(n5),
    .Y(l5_2_y)
  );
  sky130_fd_sc_hd__inv_1 l5_3 (
    .A(n5),
    .Y(l5_3_y)
  );
  sky130_fd_sc_hd__inv_1 l5_4 (
    .A(n5),
    .Y(l5_4_y)
  );
  sky130_fd_sc_hd__inv_1 l5_5 (
    .A(n5),
    .Y(l5_5_y)
  );
  sky130_fd_sc_hd__inv_1 l5_6 (
    .A(n5),
    .Y(l5_6_y)
  );
  sky130_fd_sc_hd__inv_1 l5_7 (
    .A(n5),
    .Y(l5_7_y)
  );
  sky130_fd_sc_hd__inv_1 u6 (
    .A(n5),
    .Y(n6)
  );
  sky130_fd_sc_hd__inv_1 l6_1 (
    .A(n6),
    .Y(l6_1_y)
  );
  sky130_fd_sc_hd__inv_1 l6_2 (
    .A(n6),
    .Y(l6_2_y)
  );
  sky130_fd_sc_hd__inv_1 l6_3 (
    .A(n6),
    .Y(l6_3_y)
  );
  sky130_fd_sc_hd__inv_1 l6_4 (
    .A(n6),
    .Y(l6_4_y)
  );
  sky130_fd_sc_hd__inv_1 l6_5 (
    .A(n6),
    .Y(l6_5_y)
  );
  sky130_fd_sc_hd__inv_1 l6_6 (
    .A(n6),
    .Y(l6_6_y)
  );
  sky130_fd_sc_hd__inv_1 l6_7 (
    .A(n6),
    .Y(l6_7_y)
  );
  sky130_fd_sc_hd__inv_1 u7 (
    .A(n6),
    .Y(n7)
  );
  sky130_fd_sc_hd__inv_1 l7_1 (
    .A(n7),
    .Y(l7_1_y)
  );
  sky130_fd_sc_hd__inv_1 l7_2 (
    .A(n7),
    .Y(l7_2_y)
  );
  sky130_fd_sc_hd__inv_1 l7_3 (
    .A(n7),
    .Y(l7_3_y)
  );
  sky130_fd_sc_hd__inv_1 l7_4 (
    .A(n7),
    .Y(l7_4_y)
  );
  sky130_fd_sc_hd__inv_1 l7_5 (
    .A(n7),
    .Y(l7_5_y)
  );
  sky130_fd_sc_hd__inv_1 l7_6 (
    .A(n7),
    .Y(l7_6_y)
  );
  sky130_fd_sc_hd__inv_1 l7_7 (
    .A(n7),
    .Y(l7_7_y)
  );
  sky130_fd_sc_hd__inv_1 u8 (
    .A(n7),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 l8_1 (
    .A(out),
    .Y(l8_1_y)
  );
  sky130_fd_sc_hd__inv_1 l8_2 (
    .A(out),
    .Y(l8_2_y)
  );
  sky130_fd_sc_hd__inv_1 l8_3 (
    .A(out),
    .Y(l8_3_y)
  );
  sky130_fd_sc_hd__inv_1 l8_4 (
    .A(out),
    .Y(l8_4_y)
  );
  sky130_fd_sc_hd__inv_1 l8_5 (
    .A(out),
    .Y(l8_5_y)
  );
  sky130_fd_sc_hd__inv_1 l8_6 (
    .A(out),
    .Y(l8_6_y)
  );
  sky130_fd_sc_hd__inv_1 l8_7 (
    .A(out),
    .Y(l8_7_y)
  );
endmodule
