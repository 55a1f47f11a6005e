module and_or_inputs(in, u1_a2, u1_b1, u1_b2, u1_c1, u2_a1, u2_b1, u2_b2, u2_c1, u3_a1, u3_a2, u3_b2, u3_c1, u4_a1, u4_a2, u4_b1, u4_c1, u5_a1, u5_a2, u5_b1, u5_b2, out);
  input in;
  input u1_a2;
  input u1_b1;
  input u1_b2;
  input u1_c1;
  input u2_a1;
  input u2_b1;
  input u2_b2;
  input u2_c1;
  input u3_a1;
  input u3_a2;
  input u3_b2;
  input u3_c1;
  input u4_a1;
  input u4_a2;
  input u4_b1;
  input u4_c1;
  input u5_a1;
  input u5_a2;
  input u5_b1;
  input u5_b2;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire load_y;
  sky130_fd_sc_hd__a221oi_1 u1 (
    .A1(in),
    .A2(u1_a2),
    .B1(u1_b1),
    .B2(u1_b2),
    .C1(u1_c1),
    .Y(n1)
  );
  sky130_fd_sc_hd__a221oi_1 u2 (
    .A1(u2_a1),
    .A2(n1),
    .B1(u2_b1),
    .B2(u2_b2),
    .C1(u2_c1),
    .Y(n2)
  );
  sky130_fd_sc_hd__a221oi_1 u3 (
    .A1(u3_a1),
    .A2(u3_a2),
    .B1(n2),
    .B2(u3_b2),
    .C1(u3_c1),
    .Y(n3)
  );
  sky130_fd_sc_hd__a221oi_1 u4 (
    .A1(u4_a1),
    .A2(u4_a2),
    .B1(u4_b1),
    .B2(n3),
    .C1(u4_c1),
    .Y(n4)
  );
  sky130_fd_sc_hd__a221oi_1 u5 (
    .A1(u5_a1),
    .A2(u5_a2),
    .B1(u5_b1),
    .B2(u5_b2),
    .C1(n4),
    .Y(n5)
  );
  sky130_fd_sc_hd__inv_1 u6 (
    .A(n5),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
