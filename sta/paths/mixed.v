module mixed(in, u2_a, u3_a, u3_b, u4_b, u6_te_b, u7_b, out);
  input in;
  input u2_a;
  input u3_a;
  input u3_b;
  input u4_b;
  input u6_te_b;
  input u7_b;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(u2_a),
    .B(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__nor3_4 u3 (
    .A(u3_a),
    .B(u3_b),
    .C(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__xnor2_1 u4 (
    .A(n3),
    .B(u4_b),
    .Y(n4)
  );
  sky130_fd_sc_hd__buf_1 u5 (
    .A(n4),
    .X(n5)
  );
  sky130_fd_sc_hd__ebufn_2 u6 (
    .A(n5),
    .TE_B(u6_te_b),
    .Z(n6)
  );
  sky130_fd_sc_hd__nand2_1 u7 (
    .A(n6),
    .B(u7_b),
    .Y(n7)
  );
  sky130_fd_sc_hd__inv_1 u8 (
    .A(n7),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
