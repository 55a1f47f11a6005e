module nor_c(in, u2_a, u2_b, u3_b, out);
  input in;
  input u2_a;
  input u2_b;
  input u3_b;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__nor3_4 u2 (
    .A(u2_a),
    .B(u2_b),
    .C(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__nand2_1 u3 (
    .A(n2),
    .B(u3_b),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
