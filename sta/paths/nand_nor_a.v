module nand_nor_a(in, u1_b, u2_b, u2_c, out);
  input in;
  input u1_b;
  input u2_b;
  input u2_c;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire load_y;
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(in),
    .B(u1_b),
    .Y(n1)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(n1),
    .B(u2_b),
    .C(u2_c),
    .Y(n2)
  );
  sky130_fd_sc_hd__buf_1 u3 (
    .A(n2),
    .X(n3)
  );
  sky130_fd_sc_hd__inv_1 u4 (
    .A(n3),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
