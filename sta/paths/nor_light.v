module nor_light(in, u2_b, u2_c, u4_b, u4_c, u5_a, out);
  input in;
  input u2_b;
  input u2_c;
  input u4_b;
  input u4_c;
  input u5_a;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(n1),
    .B(u2_b),
    .C(u2_c),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__nor3_4 u4 (
    .A(n3),
    .B(u4_b),
    .C(u4_c),
    .Y(n4)
  );
  sky130_fd_sc_hd__nand2_1 u5 (
    .A(u5_a),
    .B(n4),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
