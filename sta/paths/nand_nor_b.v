module nand_nor_b(in, u1_a, u2_a, u2_c, out);
  input in;
  input u1_a;
  input u2_a;
  input u2_c;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(u1_a),
    .B(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(u2_a),
    .B(n1),
    .C(u2_c),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
