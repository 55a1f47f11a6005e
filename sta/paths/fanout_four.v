module fanout_four(in, out);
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
  wire l2_1_y;
  wire l2_2_y;
  wire l2_3_y;
  wire l3_1_y;
  wire l3_2_y;
  wire l3_3_y;
  wire l4_1_y;
  wire l4_2_y;
  wire l4_3_y;
  wire l5_1_y;
  wire l5_2_y;
  wire l5_3_y;
  wire l6_1_y;
  wire l6_2_y;
  wire l6_3_y;
  wire l7_1_y;
  wire l7_2_y;
  wire l7_3_y;
  wire l8_1_y;
  wire l8_2_y;
  wire l8_3_y;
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
endmodule
